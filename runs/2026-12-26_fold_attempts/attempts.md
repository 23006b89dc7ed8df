# Fold cascodes through the mode edges: the attempts

Bench mode_switch, parts 1 (speed rises, 10 MHz kicks from 1 us after the
edge) and 2 (speed falls, 1 MHz kicks from 10 us after it), schematic
netlists, run with `signoff sim` on a copy of signoff/blaref.toml whose
schematic path pointed at a copy of the netlists with the change below. The
buffer in every variant is the repaired one (tail 30 uA with MP0C, snubber
8 uA and 4 pF, Cm2 0.98 pF); only the bias generator, or CQ, differs.
up_fold_pct and down_fold_pct are the least current in MN5A and MN5B as a
share of its rest value (benches/fold.inc); switch_fast_ns is the own row's
figure (at most 60 ns); up_high_mv is how far vref rises above its static
value after the rising edge. The extracted buffer before the repair gave
up_fold_pct 0.63 and down_fold_pct 26.7 at tt, with switch_fast 18.2 ns.

| variant | bias generator | corner | switch_fast (ns) | up_fold (%) | down_fold (%) | up_high (mV) |
|---|---|---|---|---|---|---|
| full master | master a full sink (41 uA) | tt | 34.8 | 0.91 | 35.2 | 195 |
| full master | | ss_hot | 45.9 | 3.25 | 48.1 | 213 |
| half master | master half a sink (20.5 uA) | tt | 41.5 | 20.4 | 35.9 | 137 |
| half master | | ss_hot | 68.7 | 28.3 | 48.6 | 155 |
| half master | | ff_cold | 29.9 | 10.4 | 18.1 | 112 |
| third master | master a third of a sink | tt | 75.2 | 37.4 | 36.7 | 107 |
| half, CQ 25 fF | CQ 4.1u instead of 4.7u | tt | 43.4 | 21.0 | | 138 |
| half, CQ 25 fF | | ss_hot | 75.2 | 28.8 | | 156 |
| half, vbn_casc RC 100k, 2 pF | filter between the master's cascode diode and vbn_casc | tt | 75.2 | 22.4 | 35.6 | 128 |
| half, vbn_casc RC 50k, 1 pF | | tt | 47.2 | 28.0 | 35.7 | 129 |
| half, vbn_casc RC 50k, 1 pF | | ss_cold | 51.9 | 29.1 | 17.5 | 87 |
| half, vbn_casc RC 50k, 1 pF | | ss_hot | 75.2 | 36.3 | 48.5 | 146 |
| half, vbn_casc RC 50k, 1 pF | | ff_cold | 31.6 | 17.7 | 17.8 | 105 |
| half, vbn_casc RC 50k, 1 pF | | ff_hot | 45.3 | 26.7 | 47.8 | 175 |
| full, vbn_casc RC 50k, 1 pF | | tt | 35.4 | 0.89 | | 187 |
| full, vbn_casc RC 50k, 1 pF | | ss_hot | 47.0 | 3.08 | | 204 |
| full, vbn_casc RC 100k, 1 pF | | tt | 35.8 | 0.53 | | 189 |
| full, vbn_casc RC 100k, 1 pF | | ss_hot | 48.0 | 1.99 | | 206 |
| half, 2 pF from fast to vbn_sink | feed-forward of the edge into the sink line | tt | 34.1 | 0.00 | 0.00 | 335 |
| half, 1 pF from fast to vbn_sink | | tt | 36.3 | 0.00 | 0.00 | 206 |
| full, fixed vbn_casc | vbn_casc from its own 5 uA stack | tt | 34.2 | 0.28 | 36.3 | 198 |
| full, fixed vbn_casc | | ss_hot | 42.8 | 1.37 | 49.1 | 217 |
| half, fixed vbn_casc (kept) | | tt | 38.2 | 18.9 | 36.3 | 139 |
| half, fixed vbn_casc (kept) | | ss_hot | 56.5 | 25.7 | 49.1 | 158 |

Empty cells: that part was not run. A figure of 75.2 ns is a kick that did
not settle within its 75 ns window.

With the fixed cascode line vbn_casc stays within 10 mV through the rising
edge at tt, and both fold nodes still rise by 0.15 V within 10 ns while
MN5A carries under 0.1 uA for about 20 ns; the dip follows the slope of
vbn_sink (a full master doubles it), not the cascode gate.

## The supply step

supply_step at tt with no mismatch, schematic netlists, the kept bias
generator: the least fold current from the drop on (the worse mode) is
3.8% of rest; with 1 pF from vbp_tail to vdd it is 1.6%, and with 1 pF from
each of vbp_tail, vbp_tcfc and vbp_casc to vdd 0.5%. vref moves by 244 to
251 mV in fast mode in all three. The capacitors are not kept.
