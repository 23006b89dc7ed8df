| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-mode settling to 1 mV after a kick, whole reference (buffer extracted once drawn); also the main function at every corner | at most 60 | 42.45 | ns | ss_hot | 26.418 | 42.45 | met on the schematic |
| Low-power-mode settling to 1 mV after a kick, whole reference (buffer extracted once drawn) | at most 600 | 208.04 | ns | ss_hot | 131.96 | 208.04 | met on the schematic |
| Buffer phase margin with the 22 pF load, fast mode | at least 45 | 61.313 | deg | ss_cold | 61.313 | 63.449 | met on the schematic |
| Buffer phase margin with the 22 pF load, low-power mode | at least 45 | 60.483 | deg | ss_cold | 60.483 | 63.376 | met on the schematic |
| Output voltage at 27 C before trim (trim code 0), fast mode | at least 0.98, at most 1.02 | 1.0064 | V | ss_cold temp=27 | 0.99542 | 1.0064 | met on the schematic |
| Mismatch sigma of the untrimmed output at 27 C, fast mode | at most 0.006 | 0.0018468 | V | tt temp=27, sigma of 40 samples | 0.0018468 | 0.0018468 | met on the schematic |
| Output error from 1.000 V at the best single trim code, the worse of the two modes, 27 C, every sample | at least -1.5, at most 1.5 | 1.267 | mV | ss_cold temp=27 sample 4 | -1.0923 | 1.267 | met on the schematic |
| Temperature coefficient before trim, box method, -40 to 85 C, fast mode | at most 50 | 6.0204 | ppm/C | tt | 6.0204 | 6.0204 | met on the schematic |
| Output noise 10 Hz to 20 kHz, fast mode, estimated from .noise | at most 20 | 13.339 | uVrms | tt | 13.339 | 13.339 | met on the schematic |
| Supply current in fast mode, kicks running, transistors | at most 1.1 | 0.80164 | mA | tt | 0.80164 | 0.80164 | met on the schematic |
| Supply current in low-power mode, kicks running, transistors | at most 0.3 | 0.21193 | mA | tt | 0.21193 | 0.21193 | met on the schematic |
| Supply rejection at 10 kHz, fast mode | at least 50 | 61.275 | dB | ss_hot | 61.275 | 65.163 | met on the schematic (stretch) |
| Temperature coefficient before trim under mismatch, fast mode, every sample | at most 90 | 18.55 | ppm/C | tt sample 18 | 5.615 | 18.55 | met on the schematic (stretch) |
| Main function at typical: whole reference from the DC point, fast-mode kicks, settling to 1 mV | at most 60 | 33.422 | ns | tt | 33.422 | 33.422 | met on the schematic |
| Bandgap loop phase margin | at least 45 | 74.072 | deg | ff_cold | 74.072 | 77.494 | met on the schematic |
| Reference within 1 mV of its final value after the supply ramp ends, 1 us and 100 us ramps | at most 200 | 4.8382 | us | ss_hot tramp=1u | 0 | 4.8382 | met on the schematic |
| Largest collector-emitter voltage of any npn13G2, through the supply ramp and after | at most 1.5 | 0.69442 | V | ss_cold tramp=1u | 0.45542 | 0.69442 | met on the schematic |
| Real-number model against the transistors on fast-mode settling time, same corner | at most 15 | 14.088 | % | ss_cold | 4.0717 | 14.088 | met on the schematic |
| Largest trim step plus the absolute offset shift between modes, every sample: below 3.0 mV one code always lands within 1.5 mV in both modes | at most 3 | 2.8057 | mV | ss_cold temp=27 sample 6 | 2.5183 | 2.8057 | met on the schematic |
| Level shifter output while vdd is up and dvdd has never come: low | at most 0.1 | 7.553e-08 | V | ff_hot | 4.3553e-12 | 7.553e-08 | met on the schematic |
| Highest level shifter output during the 1 us vdd ramp with dvdd absent, below any hv NMOS threshold | at most 0.3 | 0.032401 | V | ff_hot | 0.014941 | 0.032401 | met on the schematic |
| Level shifter output after dvdd is removed with a 1 latched: low again | at most 0.1 | 7.553e-08 | V | ff_hot | 4.4505e-12 | 7.553e-08 | met on the schematic |
| Level shifter output with dvdd and a 1 at its input: at vdd | at least 2.9 | 3 | V | ss_cold | 3 | 3.6 | met on the schematic |
| Static vdd current of one level shifter while dvdd is absent, the pull-down that holds its output low | at most 0.2 | 0.00435 | uA | ss_hot | 0.00028337 | 0.00435 | met on the schematic |
| Kicks at 10 MHz from 1 us after speed rises: every kick settles to 1 mV of the fast static vref | at most 60 | 57.564 | ns | ss_hot part=1 | 27.677 | 57.564 | met on the schematic |
| Kicks at 1 MHz from 10 us after speed falls: every kick settles to 1 mV of the low-power static vref | at most 600 | 209.56 | ns | ss_hot part=2 | 131.57 | 209.56 | met on the schematic |
| Worst phase margin of the buffer's loops (follower, Miller through Cm1, TCFC through Cm2), each broken with the others closed, both modes | at least 45 | 60.483 | deg | ss_cold | 60.483 | 63.376 | met on the schematic |
| Worst gain margin of the same loops, both modes | at least 10 | 16.989 | dB | ff_cold | 16.989 | 18.521 | met on the schematic |
| The real-number model's own fast-mode settling to 1 mV after a kick, from its parameters fitted at the corner | at most 60 | 44.58 | ns | ss_cold | 29.1 | 44.58 | met on the schematic |
| A kick of a tenth of the charge (plate reset to 0.9 V) overshoots by at most a quarter of its dip, the worse of the two modes | at most 0.25 | 0.22791 |  | ff_cold | 0.19456 | 0.22791 | met on the schematic |
| Stage 1's weaker sink over the tail current at the operating point, the lower of the two modes: a steered pair leaves both fold cascodes conducting | at least 1.3 | 1.3607 |  | ss_hot | 1.3607 | 1.3617 | met on the schematic |
| Supply rejection at 10 MHz, the conversion clock, fast mode | at least 20 | -0.57854 | dB | ss_hot | -0.57854 | 1.7028 | missed on the schematic (stretch) |
