| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reference within 1 mV of its final value after the supply ramp ends, 1 us and 100 us ramps | at most 200 | 250 | us | tt tramp=1u trimcode=16.0 | 0 | 250 | missed on the schematic |
| Largest collector-emitter voltage of any npn13G2, through the supply ramp and after | at most 1.5 |  | V |  |  |  | not measured |
| Reference within 1 mV of its final value after the supply ramp ends, with a trim code (10000, 01111, 11101) on the pins from the start | at most 200 | 250 | us | tt tramp=1u trimcode=16.0 | 0 | 250 | missed on the schematic |
