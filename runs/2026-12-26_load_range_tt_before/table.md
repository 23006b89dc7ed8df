| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast-mode settling to 1 mV after a kick, whole reference (buffer extracted once drawn); also the main function at every corner | at most 60 | 30.442 | ns | tt extra_load=20p | 18.085 | 30.442 | met on the schematic |
| Supply current in fast mode, kicks running, transistors | at most 1.1 | 0.804 | mA | tt extra_load=0p | 0.80374 | 0.804 | met on the schematic |
| Main function at typical: whole reference from the DC point, fast-mode kicks, settling to 1 mV | at most 60 | 30.442 | ns | tt extra_load=20p | 18.085 | 30.442 | met on the schematic |
| A kick of a tenth of the charge (plate reset to 0.9 V) overshoots by at most a quarter of its dip, the worse of the two modes | at most 0.25 | 0.70194 |  | tt extra_load=20p | 0.63756 | 0.70194 | missed on the schematic |
