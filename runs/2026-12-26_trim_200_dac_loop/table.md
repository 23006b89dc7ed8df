| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output error from 1.000 V at the best single trim code, the worse of the two modes, 27 C, every sample | at least -1.5, at most 1.5 | 1.3886 | mV | tt temp=27 sample 146 | -1.3334 | 1.3886 | met on the schematic |
| Largest trim step plus the absolute offset shift between modes, every sample: below 3.0 mV one code always lands within 1.5 mV in both modes | at most 3 | 2.9911 | mV | tt temp=27 sample 199 | 2.5019 | 2.9911 | met on the schematic |
