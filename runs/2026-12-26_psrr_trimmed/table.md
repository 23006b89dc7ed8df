| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply rejection at 10 kHz, fast mode | at least 50 | 34.729 | dB | tt trimcode=29.0 | 34.729 | 63.225 | missed on the schematic (stretch) |
| Supply rejection at 10 MHz, the conversion clock, fast mode | at least 20 | 0.32479 | dB | tt trimcode=31.0 | 0.32479 | 0.34488 | missed on the schematic (stretch) |
