| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-mode settling to 1 mV after a kick, whole reference (buffer extracted once drawn); also the main function at every corner | at most 60 | 42.45 | ns | ss_hot | 26.444 | 42.45 | met on the schematic |
| Low-power-mode settling to 1 mV after a kick, whole reference (buffer extracted once drawn) | at most 600 | 208.56 | ns | ss_hot | 132.16 | 208.56 | met on the schematic |
| Buffer phase margin with the 22 pF load, fast mode | at least 45 | 61.276 | deg | ss_cold | 61.276 | 63.397 | met on the schematic |
| Buffer phase margin with the 22 pF load, low-power mode | at least 45 | 60.459 | deg | ss_cold | 60.459 | 63.347 | met on the schematic |
| Output voltage at 27 C before trim (trim code 0), fast mode | at least 0.98, at most 1.02 | 1.0064 | V | ss_cold temp=27 | 0.99542 | 1.0064 | met on the schematic |
| Mismatch sigma of the untrimmed output at 27 C, fast mode | at most 0.006 | 0.0018569 | V | tt temp=27, sigma of 40 samples | 0.0018569 | 0.0018569 | met on the schematic |
| Output error from 1.000 V at the best single trim code, the worse of the two modes, 27 C, every sample | at least -1.5, at most 1.5 | -1.2507 | mV | ss_cold temp=27 sample 8 | -1.2507 | 1.2389 | met on the schematic |
| Temperature coefficient before trim, box method, -40 to 85 C, fast mode | at most 50 | 6.0203 | ppm/C | tt | 6.0203 | 6.0203 | met on the schematic |
| Output noise 10 Hz to 20 kHz, fast mode, estimated from .noise | at most 20 | 13.339 | uVrms | tt | 13.339 | 13.339 | met on the schematic |
| Supply current in fast mode, kicks running, transistors | at most 1.1 | 0.81075 | mA | tt | 0.81075 | 0.81075 | met on the schematic |
| Supply current in low-power mode, kicks running, transistors | at most 0.3 | 0.22105 | mA | tt | 0.22105 | 0.22105 | met on the schematic |
| Supply rejection at 10 kHz, fast mode | at least 50 | 61.249 | dB | ss_hot | 61.249 | 65.136 | met on the schematic (stretch) |
| Temperature coefficient before trim under mismatch, fast mode, every sample | at most 90 | 19.228 | ppm/C | tt sample 18 | 5.6538 | 19.228 | met on the schematic (stretch) |
| Main function at typical: whole reference from the DC point, fast-mode kicks, settling to 1 mV | at most 60 | 33.422 | ns | tt | 33.422 | 33.422 | met on the schematic |
| Bandgap loop phase margin | at least 45 | 74.113 | deg | ff_cold | 74.113 | 77.52 | met on the schematic |
| Reference within 1 mV of its final value after the supply ramp ends, 1 us and 100 us ramps | at most 200 | 4.8382 | us | ss_hot tramp=1u | 0 | 4.8382 | met on the schematic |
| Largest collector-emitter voltage of any npn13G2, through the supply ramp and after | at most 1.5 | 0.69439 | V | ss_cold tramp=1u | 0.45651 | 0.69439 | met on the schematic |
| Real-number model against the transistors on fast-mode settling time, same corner | at most 15 | 13.508 | % | ss_cold | 3.7228 | 13.508 | met on the schematic |
| Largest trim step plus the absolute offset shift between modes, every sample: below 3.0 mV one code always lands within 1.5 mV in both modes | at most 3 | 2.738 | mV | ss_cold temp=27 sample 4 | 2.5163 | 2.738 | met on the schematic |
| Level shifter output while vdd is up and dvdd has never come: low | at most 0.1 | 7.553e-08 | V | ff_hot | 4.3553e-12 | 7.553e-08 | met on the schematic |
| Highest level shifter output during the 1 us vdd ramp with dvdd absent, below any hv NMOS threshold | at most 0.3 | 0.032401 | V | ff_hot | 0.014941 | 0.032401 | met on the schematic |
| Level shifter output after dvdd is removed with a 1 latched: low again | at most 0.1 | 7.553e-08 | V | ff_hot | 4.4505e-12 | 7.553e-08 | met on the schematic |
| Level shifter output with dvdd and a 1 at its input: at vdd | at least 2.9 | 3 | V | ss_cold | 3 | 3.6 | met on the schematic |
| Static vdd current of one level shifter while dvdd is absent, the pull-down that holds its output low | at most 0.2 | 0.00435 | uA | ss_hot | 0.00028337 | 0.00435 | met on the schematic |
| Reference within 1 mV of its final value after the supply ramp ends, with a trim code (10000, 01111, 11101) on the pins from the start | at most 200 | 81.496 | us | ss_hot tramp=1u trimcode=16 | 20.704 | 81.496 | met on the schematic |
| Reference within 1 mV of its final value after a code arrives with vdd up: with dvdd's return (part 1) or at the pins alone (part 2) | at most 200 | 2.2858 | us | ss_hot part=1 trimcode=15 | 0.71227 | 2.2858 | met on the schematic |
| vref's largest excursion outside the span from its value before a code change at the pins (dvdd up, from 00000) to its final value | at most 5 | 0.6583 | mV | ff_cold part=2 trimcode=15 | 0.082 | 0.6583 | met on the schematic |
| Kicks at 10 MHz from 1 us after speed rises: every kick settles to 1 mV of the fast static vref | at most 60 | 57.564 | ns | ss_hot part=1 | 27.676 | 57.564 | met on the schematic |
| Kicks at 1 MHz from 10 us after speed falls: every kick settles to 1 mV of the low-power static vref | at most 600 | 209.61 | ns | ss_hot part=2 | 130.72 | 209.61 | met on the schematic |
| Worst phase margin of the buffer's loops (follower, Miller through Cm1, TCFC through Cm2), each broken with the others closed, both modes | at least 45 | 60.459 | deg | ss_cold | 60.459 | 63.347 | met on the schematic |
| Worst gain margin of the same loops, both modes | at least 10 | 16.942 | dB | ff_cold | 16.942 | 18.445 | met on the schematic |
| The real-number model's own fast-mode settling to 1 mV after a kick, from its parameters fitted at the corner | at most 60 | 44.58 | ns | ss_cold | 29.1 | 44.58 | met on the schematic |
| A kick of a tenth of the charge (plate reset to 0.9 V) overshoots by at most a quarter of its dip, the worse of the two modes | at most 0.25 | 0.22759 |  | ff_cold | 0.19313 | 0.22759 | met on the schematic |
| Stage 1's weaker sink over the tail current at the operating point, the lower of the two modes: a steered pair leaves both fold cascodes conducting | at least 1.3 | 1.3607 |  | ss_hot | 1.3607 | 1.3617 | met on the schematic |
| Supply rejection at 10 MHz, the conversion clock, fast mode | at least 20 | -0.58387 | dB | ss_hot | -0.58387 | 1.7001 | missed on the schematic (stretch) |
| Phase margin of the trim DAC's line loop (MPD sensed against MNO, MF driving the unit gates), the least over codes 00000, 01111 and 10000 | at least 45 | 68.685 | deg | ff_hot | 68.685 | 74.152 | met on the schematic |
| Gain margin of the same loop, the least over the same codes | at least 10 | 12.562 | dB | ff_cold | 12.562 | 15.155 | met on the schematic |
