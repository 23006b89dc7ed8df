| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-mode settling to 1 mV after a kick, whole reference (buffer extracted once drawn); also the main function at every corner | at most 60 | 20.238 | ns | ss_cold_hv | 17.03 | 20.238 | met on the schematic |
| Low-power-mode settling to 1 mV after a kick, whole reference (buffer extracted once drawn) | at most 600 | 134.03 | ns | ss_cold_hv | 89.956 | 134.03 | met on the schematic |
| Buffer phase margin with the 22 pF load, fast mode | at least 45 | 67.378 | deg | ss_cold_hv | 67.378 | 68.722 | met on the schematic |
| Buffer phase margin with the 22 pF load, low-power mode | at least 45 | 66.186 | deg | ss_cold_hv | 66.186 | 68.615 | met on the schematic |
| Output voltage at 27 C before trim (trim code 0), fast mode | at least 0.98, at most 1.02 | 1.0064 | V | ss_cold_hv temp=27 | 0.99542 | 1.0064 | met on the schematic |
| Supply current in fast mode, kicks running, transistors | at most 1.1 | 1.034 | mA | ff_hot_lv | 0.59414 | 1.034 | met on the schematic |
| Supply current in low-power mode, kicks running, transistors | at most 0.3 | 0.25637 | mA | ff_hot_lv | 0.16408 | 0.25637 | met on the schematic |
| Supply rejection at 10 kHz, fast mode | at least 50 | 62.691 | dB | ff_wcs | 62.691 | 65.742 | met on the schematic (stretch) |
| Main function at typical: whole reference from the DC point, fast-mode kicks, settling to 1 mV | at most 60 | 20.238 | ns | ss_cold_hv | 17.03 | 20.238 | met on the schematic |
| Reference within 1 mV of its final value after the supply ramp ends, 1 us and 100 us ramps | at most 200 | 4.1946 | us | ff_wcs tramp=1u | 0 | 4.1946 | met on the schematic |
| Largest collector-emitter voltage of any npn13G2, through the supply ramp and after | at most 1.5 | 0.69028 | V | ss_bcs tramp=1u | 0.4578 | 0.69028 | met on the schematic |
| Level shifter output while vdd is up and dvdd has never come: low | at most 0.1 | 7.553e-08 | V | ff_wcs | 4.3543e-12 | 7.553e-08 | met on the schematic |
| Highest level shifter output during the 1 us vdd ramp with dvdd absent, below any hv NMOS threshold | at most 0.3 | 0.071134 | V | sf_hot | 0.01587 | 0.071134 | met on the schematic |
| Level shifter output after dvdd is removed with a 1 latched: low again | at most 0.1 | 7.553e-08 | V | ff_wcs | 4.447e-12 | 7.553e-08 | met on the schematic |
| Level shifter output with dvdd and a 1 at its input: at vdd | at least 2.9 | 3 | V | ff_hot_lv | 3 | 3.6 | met on the schematic |
| Static vdd current of one level shifter while dvdd is absent, the pull-down that holds its output low | at most 0.2 | 0.0041137 | uA | fs_hot | 0.00040598 | 0.0041137 | met on the schematic |
| Kicks at 10 MHz from 1 us after speed rises: every kick settles to 1 mV of the fast static vref | at most 60 | 20.83 | ns | ss_cold_hv part=1 | 17.007 | 20.83 | met on the schematic |
| Kicks at 1 MHz from 10 us after speed falls: every kick settles to 1 mV of the low-power static vref | at most 600 | 134.36 | ns | ss_cold_hv part=2 | 90.146 | 134.36 | met on the schematic |
| Worst phase margin of the buffer's loops (follower, Miller through Cm1, TCFC through Cm2), each broken with the others closed, both modes | at least 45 | 50.375 | deg | ff_hot_lv | 50.375 | 55.018 | met on the schematic |
| Worst gain margin of the same loops, both modes | at least 10 | 14.798 | dB | ss_bcs | 14.798 | 16.808 | met on the schematic |
| Supply rejection at 10 MHz, the conversion clock, fast mode | at least 20 | 1.3324 | dB | ss_cold_hv | 1.3324 | 3.5411 | missed on the schematic (stretch) |
