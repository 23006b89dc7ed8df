| event | runs | least current, % of rest | where |
|---|---|---|---|
| up_fold_pct | 10 | 30.1 | tt_part_1.0_sample_4 |
| down_fold_pct | 10 | 43.1 | tt_part_2.0_sample_7 |
| step_fold_pct | 10 | 2.6 | tt_sample_8 |

least 2.6% (step_fold_pct, tt_sample_8), above 20% wanted: missed
