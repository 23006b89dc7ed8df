| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-mode settling to 1 mV after a kick, whole reference (buffer extracted once drawn); also the main function at every corner | at most 60 | 45.048 | ns | ss_hot extra_load=20p | 26.418 | 45.048 | met on the schematic |
| Supply current in fast mode, kicks running, transistors | at most 1.1 | 1.0475 | mA | ff_hot extra_load=0p | 0.57945 | 1.0475 | met on the schematic |
| Main function at typical: whole reference from the DC point, fast-mode kicks, settling to 1 mV | at most 60 | 45.048 | ns | ss_hot extra_load=20p | 26.418 | 45.048 | met on the schematic |
| A kick of a tenth of the charge (plate reset to 0.9 V) overshoots by at most a quarter of its dip, the worse of the two modes | at most 0.25 | 0.28844 |  | ff_hot extra_load=20p | 0.19081 | 0.28844 | missed on the schematic |
