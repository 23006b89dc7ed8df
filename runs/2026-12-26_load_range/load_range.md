| corner | extra load on vref | fast settling (ns) | overshoot ratio |
|---|---|---|---|
| tt | 0 pF | 33.4 | 0.20 |
| tt | 10 pF | 34.6 | 0.22 |
| tt | 20 pF | 36.0 | 0.26 |
| ss_cold | 0 pF | 39.1 | 0.19 |
| ss_cold | 10 pF | 40.9 | 0.19 |
| ss_cold | 20 pF | 42.9 | 0.23 |
| ss_hot | 0 pF | 42.5 | 0.20 |
| ss_hot | 10 pF | 43.6 | 0.22 |
| ss_hot | 20 pF | 45.0 | 0.27 |
| ff_cold | 0 pF | 26.4 | 0.23 |
| ff_cold | 10 pF | 27.5 | 0.23 |
| ff_cold | 20 pF | 28.9 | 0.26 |
| ff_hot | 0 pF | 28.3 | 0.23 |
| ff_hot | 10 pF | 29.2 | 0.25 |
| ff_hot | 20 pF | 30.2 | 0.29 |
