| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-mode settling to 1 mV after a kick, whole reference (buffer extracted once drawn); also the main function at every corner | at most 60 | 20.632 | ns | ss_cold | 16.632 | 20.632 | met on the schematic |
| Low-power-mode settling to 1 mV after a kick, whole reference (buffer extracted once drawn) | at most 600 | 136.42 | ns | ss_cold | 89.279 | 136.42 | met on the schematic |
| Buffer phase margin with the 22 pF load, fast mode | at least 45 | 67.349 | deg | ss_cold | 67.349 | 68.733 | met on the schematic |
| Buffer phase margin with the 22 pF load, low-power mode | at least 45 | 66.125 | deg | ss_cold | 66.125 | 68.657 | met on the schematic |
| Output voltage at 27 C before trim (trim code 0), fast mode | at least 0.98, at most 1.02 | 1.0064 | V | ss_cold temp=27 | 0.99541 | 1.0064 | met on the schematic |
| Mismatch sigma of the untrimmed output at 27 C, fast mode | at most 0.006 | 0.0019667 | V | tt temp=27, sigma of 40 samples | 0.0019667 | 0.0019667 | met on the schematic |
| Output error from 1.000 V at the best single trim code, the worse of the two modes, 27 C, every sample | at least -1.5, at most 1.5 | 1.2348 | mV | ff_hot temp=27 sample 7 | -1.1784 | 1.2348 | met on the schematic |
| Temperature coefficient before trim, box method, -40 to 85 C, fast mode | at most 50 | 6.0132 | ppm/C | tt | 6.0132 | 6.0132 | met on the schematic |
| Output noise 10 Hz to 20 kHz, fast mode, estimated from .noise | at most 20 | 13.281 | uVrms | tt | 13.281 | 13.281 | met on the schematic |
| Supply current in fast mode, kicks running, transistors | at most 1.1 | 0.804 | mA | tt | 0.804 | 0.804 | met on the schematic |
| Supply current in low-power mode, kicks running, transistors | at most 0.3 | 0.20772 | mA | tt | 0.20772 | 0.20772 | met on the schematic |
| Supply rejection at 10 kHz, fast mode | at least 50 | 62.361 | dB | ss_hot | 62.361 | 66.164 | met on the schematic (stretch) |
| Temperature coefficient before trim under mismatch, fast mode, every sample | at most 90 | 19.436 | ppm/C | tt sample 18 | 5.6217 | 19.436 | met on the schematic (stretch) |
| Main function at typical: whole reference from the DC point, fast-mode kicks, settling to 1 mV | at most 60 | 18.097 | ns | tt | 18.097 | 18.097 | met on the schematic |
| Bandgap loop phase margin | at least 45 | 74.072 | deg | ff_cold | 74.072 | 77.494 | met on the schematic |
| Reference within 1 mV of its final value after the supply ramp ends, 1 us and 100 us ramps | at most 200 | 4.8348 | us | ss_hot tramp=1u | 0 | 4.8348 | met on the schematic |
| Largest collector-emitter voltage of any npn13G2, through the supply ramp and after | at most 1.5 | 0.69449 | V | ss_cold tramp=1u | 0.45569 | 0.69449 | met on the schematic |
| Real-number model against the transistors on fast-mode settling time, same corner | at most 15 | 7.1132 | % | ss_cold | 0.15995 | 7.1132 | met on the schematic |
| Largest trim step plus the absolute offset shift between modes, every sample: below 3.0 mV one code always lands within 1.5 mV in both modes | at most 3 | 2.7065 | mV | ss_cold temp=27 sample 5 | 2.4904 | 2.7065 | met on the schematic |
| Level shifter output while vdd is up and dvdd has never come: low | at most 0.1 | 7.553e-08 | V | ff_hot | 4.3553e-12 | 7.553e-08 | met on the schematic |
| Highest level shifter output during the 1 us vdd ramp with dvdd absent, below any hv NMOS threshold | at most 0.3 | 0.032401 | V | ff_hot | 0.014941 | 0.032401 | met on the schematic |
| Level shifter output after dvdd is removed with a 1 latched: low again | at most 0.1 | 7.553e-08 | V | ff_hot | 4.4505e-12 | 7.553e-08 | met on the schematic |
| Level shifter output with dvdd and a 1 at its input: at vdd | at least 2.9 | 3 | V | ss_cold | 3 | 3.6 | met on the schematic |
| Static vdd current of one level shifter while dvdd is absent, the pull-down that holds its output low | at most 0.2 | 0.00435 | uA | ss_hot | 0.00028337 | 0.00435 | met on the schematic |
| Kicks at 10 MHz from 1 us after speed rises: every kick settles to 1 mV of the fast static vref | at most 60 | 21.022 | ns | ss_cold part=1 | 16.505 | 21.022 | met on the schematic |
| Kicks at 1 MHz from 10 us after speed falls: every kick settles to 1 mV of the low-power static vref | at most 600 | 136.63 | ns | ss_cold part=2 | 88.984 | 136.63 | met on the schematic |
| Worst phase margin of the buffer's loops (follower, Miller through Cm1, TCFC through Cm2), each broken with the others closed, both modes | at least 45 | 49.176 | deg | ff_cold | 49.176 | 56.3 | met on the schematic |
| Worst gain margin of the same loops, both modes | at least 10 | 14.653 | dB | ff_cold | 14.653 | 16.943 | met on the schematic |
| The real-number model's own fast-mode settling to 1 mV after a kick, from its parameters fitted at the corner | at most 60 | 22.1 | ns | ss_cold | 15.82 | 22.1 | met on the schematic |
| Supply rejection at 10 MHz, the conversion clock, fast mode | at least 20 | 1.1246 | dB | ss_hot | 1.1246 | 3.8912 | missed on the schematic (stretch) |
