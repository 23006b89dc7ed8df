# Snubber on v2: current and capacitor

`signoff sim` of kick_small, top_fast and top_lp at tt on the schematic
netlists (`--schematic`), each variant a copy of the netlists with MPSN and
MNSN widths scaled for the diode current and CSN of one or two plates
(36.5u square, 2 pF each, or 25.8u for 1 pF). The buffer otherwise as kept
(30 uA tail with MP0C, Cm2 0.98 pF), the bias generator with the half
master before the fixed cascode line. The figures were copied from each
run's printed line; the run folders were not kept.

| diode current, CSN | small-kick ratio, worse mode | fast settling (ns) | low-power settling (ns) |
|---|---|---|---|
| 4 uA, 2 pF | 0.294 | 28.4 | 149.1 |
| 4 uA, 4 pF | 0.284 | 28.8 | 150.9 |
| 8 uA, 1 pF | 0.234 | 48.6 | 135.8 |
| 8 uA, 2 pF | 0.183 | 31.4 | 158.6 |
| 8 uA, 4 pF (kept) | 0.160 | 34.4 | 174.3 |
| 16 uA, 1 pF | 0.321 | 51.4 | 261.1 |
| 16 uA, 2 pF | 0.270 | 63.8 | 326.9 |

8 uA and 4 pF at the other corners, same netlists: small-kick ratio 0.159
(ss_cold), 0.170 (ss_hot), 0.185 (ff_cold), 0.181 (ff_hot); fast settling
40.7, 43.5, 27.4, 29.3 ns; low-power settling 211, 219, 140, 145 ns. The
extracted figures of the kept design are in runs/2026-12-26_buffer_repair.
