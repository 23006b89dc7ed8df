| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling, at the limit at tt | at most 60 | 60 | ns | tt | 40 | 60 | met on the schematic |
| Just above a max | at most 60 | 60.001 | ns | tt | 60.001 | 60.001 | missed on the schematic |
| Just below a max | at most 60 | 59.999 | ns | tt | 59.999 | 59.999 | met on the schematic |
| At a min | at least 45 | 45 | deg | tt | 45 | 45 | met on the schematic |
| Just below a min | at least 45 | 44.999 | deg | tt | 44.999 | 44.999 | missed on the schematic |
| Just above a min | at least 45 | 45.001 | deg | tt | 45.001 | 45.001 | met on the schematic |
| Mismatch sigma | at most 0.006 | 0.002 | V | tt, sigma of 40 samples | 0.002 | 0.002 | met on the schematic |
| Trimmed error, every sample | at least -1.5, at most 1.5 | -1.45 | mV | ss_cold sample 3 | -1.45 | 1.4 | met on the schematic |
| Ready after the ramp, two ramps | at most 200 | 3.5 | us | tt tramp=1u | 0 | 3.5 | met on the schematic |
| Model against the transistors | at most 15 |  | % |  |  |  | not measured |
| Rejection at 10 MHz | at least 20 | 1.1 | dB | ss_cold | 1.1 | 3.9 | missed on the schematic (stretch) |
