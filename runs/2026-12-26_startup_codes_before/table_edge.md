| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reference within 1 mV of its final value after a code arrives with vdd up: with dvdd's return (part 1) or at the pins alone (part 2) | at most 200 | 250 | us | tt part=1.0 trimcode=16.0 | 180.63 | 250 | missed on the schematic |
