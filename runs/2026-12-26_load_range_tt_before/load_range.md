| corner | extra load on vref | fast settling (ns) | overshoot ratio |
|---|---|---|---|
| tt | 0 pF | 18.1 | 0.64 |
| tt | 10 pF | 22.0 | 0.67 |
| tt | 20 pF | 30.4 | 0.70 |
