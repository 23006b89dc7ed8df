# blaref

blaref is a 1.000 V buffered voltage reference for an audio and
precision-measurement ADC, in IHP SG13G2 at 3.0 to 3.6 V and -40 to 85 C. An
npn13G2 bandgap sets the voltage, a current-mode stage scales it to 1.000 V
with a 5-bit trim, and a three-stage buffer with transconductance-with-
capacitive-feedback (TCFC) compensation drives the 20 pF decoupling
capacitor and the ADC's 2 pF sampling capacitor. The speed pin selects fast
mode (10 MHz conversions, settling to 1 mV within 60 ns) or low-power mode
(1 MHz conversions, within 600 ns).

```
  dvdd, speed, trim[4:0] (1.2 V logic)
        |
   [lvlshift x6] --fast/fastb--> biasgen      --t/tb--> scaling

  vdd --+-------------+------------------+-------------------+
        |             |                  |                   |
    [bandgap] --vpp--> [biasgen] ==bias==> [buffer]           |
    npn pair input,    one master, 9:1    TCFC, three stages |
    start-up           with speed; slaves inp     out ------+-----> vref (to the ADC)
        |                                  ^      inn <-----+
        +---vpz---> [scaling] ---vset------+                 |
                    I_Z into R_out,                       [decap]
                    trim DAC, 20 pF on vset                20 pF
  vss ------------------------------------------------------+
```

## Results

The buffer is drawn (layout/buffer.py, picture in doc/buffer_layout.png),
and every figure below comes from the whole reference with the buffer's
extracted layout (capacitance only, its parallel fingers joined) and every
other cell as a schematic, except the model's rows, which come from the
real-number model fitted at each corner. They are from the sign-off run of
CI on a clean clone, recorded in runs/2026-12-26_buffer_repair/signoff
(table.md, values.csv, and each run's figures in figures.txt). It ended
`SIGNOFF PASS`: every row met at every corner, and the start-up fault, the
Cm1 fault and the Cm2 fault caught. The datasheet (doc/datasheet.rst) holds
every row at every corner. The figure in brackets is the drawn buffer's
before the ring was damped and the fold repaired
(runs/2026-12-26_model/signoff). `make test` repeats both sign-off runs;
only a last line `SIGNOFF PASS` is a sign-off.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| fast_settle, settling to 1 mV, fast mode (ns) | <= 60 | 33.4 (18.1) | 39.1 (20.6) | 42.5 (18.5) | 26.4 (17.7) | 28.3 (16.6) |
| lp_settle, settling to 1 mV, low-power mode (ns) | <= 600 | 165 (107) | 197 (136) | 208 (119) | 132 (100) | 139 (89) |
| pm_fast, phase margin with 22 pF (deg) | >= 45 | 62.7 (68.3) | 61.3 (67.4) | 62.3 (68.2) | 62.4 (67.9) | 63.4 (68.7) |
| pm_lp (deg) | >= 45 | 61.9 (67.4) | 60.5 (66.1) | 61.2 (66.7) | 62.7 (68.1) | 63.4 (68.7) |
| loop_pm, own: worst loop, both modes (deg) | >= 45 | 61.9 (53.0) | 60.5 (55.4) | 61.2 (56.3) | 62.4 (49.2) | 63.4 (49.9) |
| loop_gm, own: worst loop, both modes (dB) | >= 10 | 17.9 (16.0) | 18.1 (16.6) | 18.5 (16.9) | 17.0 (14.7) | 17.4 (14.9) |
| kick_overshoot, own: small kick's overshoot over its dip, worse mode | <= 0.25 | 0.201 | 0.195 | 0.197 | 0.228 | 0.225 |
| sink_tail, own: weaker sink over the tail | >= 1.3 | 1.361 | 1.361 | 1.361 | 1.362 | 1.361 |
| switch_fast, own: kicks from 1 us after speed rises (ns) | <= 60 | 37.6 (18.2) | 43.0 (21.0) | 57.6 (18.5) | 27.7 (17.8) | 33.4 (16.5) |
| switch_lp, own: kicks from 10 us after speed falls (ns) | <= 600 | 165 (108) | 197 (137) | 210 (119) | 132 (99) | 138 (89) |
| bg_pm, bandgap loop (deg) | >= 45 | 76.0 | 76.8 | 77.5 | 74.1 | 74.8 |
| idd_fast (mA) | <= 1.1 | 0.802 (0.804) | | | | |
| idd_lp (mA) | <= 0.3 | 0.212 (0.208) | | | | |
| vref_untrimmed at 27 C (V) | 0.98 to 1.02 | 0.9996 | 1.0064 | 1.0064 | 0.9954 | 0.9954 |
| model_agree, model against transistors on fast settling (%) | <= 15 | 6.6 (3.1) | 14.1 (7.1) | 4.2 (2.2) | 10.2 (0.2) | 4.1 (4.9) |
| model_settle, own: the model's fast settling (ns) | <= 60 | 35.6 (17.5) | 44.6 (22.1) | 44.2 (18.1) | 29.1 (17.7) | 29.5 (15.8) |

Every kick of top_fast, top_lp and mode_switch is judged now, not the first
and the last eight. Fast settling is about twice what it was: the snubber
that damps the ring (design notes, "Kick ring in small signal") takes the
full kick's overshoot from 34 mV to about 14 mV at tt, and the follower
removes the rest at its own bandwidth. The small kick's overshoot was 0.64
of its dip at tt before (runs/2026-12-26_load_range_tt_before).
Each loop broken alone (stab): the Miller loop has the least margin, 69.9
to 72.8 deg and 17.0 to 18.5 dB in fast mode and 65.5 to 68.5 deg and 20.2
to 20.9 dB in low power, the follower 21.7 to 25.4 dB of gain margin fast
and 29.1 to 32.9 dB low power, the TCFC loop 121 deg or more and 35.6 dB or
more.

With more load on vref (``make load-range``, runs/2026-12-26_load_range,
extracted buffer) the reference settles within 60 ns with up to 20 pF more
on vref at every corner: 36.0 ns at tt and 45.0 ns at worst (ss_hot) with
20 pF more. The small kick's overshoot stays within a quarter of its dip
with no extra load at every corner, and grows with the load to 0.22 to 0.25
with 10 pF more (0.251 at ff_hot) and 0.23 to 0.29 with 20 pF more.

The drawn buffer alone, with the tail cascode MP0C, the snubber on v2 and
the 0.98 pF Cm2 (signoff/buffer.toml, runs/2026-12-26_layout_snubber,
buffer.txt), ends `SIGNOFF PASS`: DRC clean, LVS matched, and buffer_pm
60.4 deg at ss_cold to 63.3 deg with Magic's own extracted netlist; the
planted layout fault (a pair unit with the other input on its gate,
tests/faults/pair_gate.patch) is caught by LVS. The core is 247.9 um by
353.6 um (87,672 um2) with 2,228 fF of extracted wiring capacitance, its
worst distance from N+ to a substrate tie is 11.4 um (LU.b, at most 20)
and no space beside a wide line is below 0.8 um (layout/rules.py,
rules.txt). CQ sits beside the input pair and both inputs are routed
alike, so inp carries 96.8 fF of wiring and inn 93.7 fF (doc/wiring.txt).

At tt: vref_sigma 1.85 mV over 40 samples, vref_trimmed within -1.09 to
+1.27 mV and trim_window at most 2.81 mV (tt, ss_cold and ff_hot, ten
samples each), tc 6.0 ppm/C (5.6 to 18.6 ppm/C over 20 samples), noise
13.3 uVrms, startup within 4.8 us of the ramp's end, npn_vce at most
0.69 V. Supply rejection at 10 MHz in fast mode stays far from the own
stretch row's 20 dB (-0.6 to 1.7 dB over the corners, 1.1 to 3.9 dB
before the snubber), with three recorded attempts in
runs/2026-12-25_psrr_attempts and the reason in the design notes ("Supply
ripple at the conversion clock"). The planted start-up fault (the
pull-up's gate on vdd, tests/faults/startup.patch) is caught by the
startup row.

Through the mode edges and the supply step with 10 mismatch samples at tt
(``make fold-mismatch``, runs/2026-12-26_fold_mismatch, extracted buffer),
the fold cascodes MN5A and MN5B keep at least 30.1% of their rest current
through the rise of the speed pin and 43.1% through its fall, against 0.6%
at the rise before the repair (design notes, "Fold cascodes cut at the
rising edge"). Through the 300 mV drop of vdd, which still moves vref by
about 250 mV (R23), one of them falls to 2.6% to 3.5% of it in every
sample, short of the 20% asked; that item stays in signoff/pending. Over 200 mismatch samples at tt
(``make trim-200``, runs/2026-12-26_trim_200, extracted buffer) the trim
window is 2.617 mV on average with 0.071 mV of sigma and 2.863 mV at worst.
Five samples lie above the 2.8 mV aimed at, all set by the buffer's offset
shift between modes, which the smaller tail made larger; the own row's
3.0 mV holds at every sample, and the item stays in signoff/pending.

The real-number model (model/, doc/design.rst "Real-number model") is
fitted at every corner by the sign-off bench ``model`` from block
simulations of the transistors and held to them on fast settling: model
against transistors 35.6 against 33.4 ns at tt, 44.6 against 39.1 at
ss_cold, 44.2 against 42.5 at ss_hot, 29.1 against 26.4 at ff_cold and 29.5
against 28.3 at ff_hot. Its fitted parameters at tt (ss_cold in brackets):
decap 20.0 pF (22.0), sampling plate 2.01 pF (2.21), vset0 0.99958 V
(1.00369), trim LSB 2.504 mV (2.510) and sign bit -40.02 mV (-40.19), the
least damped closed-loop pair with 22 pF at 123.2 MHz, damping 0.62 (107.9
MHz, 0.60) in fast mode and 28.7 MHz, 0.57 (25.3 MHz, 0.55) in low power,
against 0.49 and 0.43 before the snubber, output quiescent current 459 uA
(323) in fast mode and 49 uA (35) in low power, so a slew of 20.2 V/us
(12.9) and 2.2 V/us (1.4), 10 (10) sections in fast mode, and the bias
lines 63% of their way 350 ns (385) after the speed pin rises and 260 ns
(285) after it falls, where the full-sink master gave 190 ns. The model's
overshoot after the full kick is 9.0 mV against the transistors' 15.7 mV
at tt, because the snubber's diode damps less on a large swing than the
model's linear fit. The planted fault for the model is Cm1 at a tenth of
its value (tests/faults/cm1.patch), after which model and transistors ring
through the whole vref phase (75.0 and 75.2 ns) at every corner; Cm2 at a
tenth, the model's fault before the snubber, now settles within 60 ns and
is caught by kick_overshoot, 0.48 to 0.55 over the corners
(tests/faults/cm2.patch, design notes "A fault that the snubber
absorbed").

The model's long records were made with the buffer before its snubber and
fold repair and have not been run again: at tt (``make record-kicks``,
runs/2026-12-26_record_kicks) over 10,000 fast-mode kicks whose charge
follows a fixed-seed sequence of 12-bit codes, the worst error 60 ns after
a kick was -64 uV (0.26 LSB of 244 uV), and every kick settled to 1 mV
within 17.5 ns; ``make record-switch`` (runs/2026-12-26_record_switch)
held the model to the transistors' mode_switch and top_lp.

CI on a clean clone of c514651 with an empty HOME took 1,212 s on 8 cores
(runs/2026-12-26_buffer_repair/ci_c514651.txt): the whole-reference rows
589 s and 75.6 CPU minutes of benches (the longest are the model bench,
14.5, mode_switch, 12.3, and trim, 10.0), its three faults 480 s, and the
drawn buffer's own sign-off ended `SIGNOFF PASS` with its layout fault
caught. Every operating point starts from a generated guess (design notes,
"Every operating point stepped gmin"), regenerated for this buffer
(``make nodeset``).

The crossings (``make crossings``) and the records of the supply step and
of kicks through the mode edges (``make records``) were last run on the
buffer before these repairs (runs/2026-12-25_layout/crossings,
runs/2026-12-25_records) and have not been run on this one; the supply
step with mismatch is in runs/2026-12-26_fold_mismatch. Against the drawn
buffer before the repairs, idd_fast is 0.802 mA at tt against 0.804 mA:
the half-sink master saves 20.5 uA, and the snubber (8 uA) and the fixed
cascode line (5 uA) take most of that back; at ff_hot it is 1.048 mA
(limit 1.1). In the start-up curve with the 1 us ramp vref now reaches the
supply, 3.30 V, before the reference is up (2.87 V before); no row bounds
it (doc/datasheet.rst, "Typical curves").

## Use

| command | what it does |
|---|---|
| `make` | the main job: the whole reference at typical, fast mode with 10 MHz kicks (settling and supply current), then its untrimmed vref |
| `make test` | builds the netlists from the schematics and the buffer's layout, measures LU.b and the wide-metal spacing on it, runs the project's own tests (one class per process), then `signoff run` on every configuration in signoff/ (blaref.toml, the whole reference; buffer.toml, the drawn buffer alone) |
| `make layout` | draws the buffer (layout/buffer.py, build/gds/buffer.gds) and runs our own rule checks on it (layout/rules.py) |
| `make plots` | the picture of the drawn buffer, doc/buffer_layout.png, and its extracted wiring capacitance per net, doc/wiring.txt |
| `make nodeset` | the starting guess of every operating point (spice/nodeset.inc, nodeset_open.inc) from cold starts at tt, ss_cold and ff_cold; run it after a change to a cell |
| `make load-range` | top_fast and kick_small with 0, 10 and 20 pF more on vref at the five sign-off corners: fast settling and the small kick's overshoot ratio per corner and load, recorded under runs/ |
| `make fold-mismatch` | the mode switch through both edges and the supply step with 10 mismatch samples at tt (`FOLD_SAMPLES=...`): the least current in the fold cascodes MN5A and MN5B as a share of its rest value, recorded under runs/ |
| `make trim-200` | the trim bench over 200 mismatch samples at tt (`TRIM_SAMPLES=...`): the trim window's mean, sigma, worst sample and histogram (scripts/trim_window.py), recorded under runs/ |
| `make trim-sweep` | the trim bench over all 32 codes in both modes, with the rows' mismatch samples at tt (`TRIM_CORNER=...` for another corner), recorded in a dated folder under runs/ |
| `make crossings` | each block's shortest bench once at eight crossings of the specification's ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, sf and fs at both temperature ends, transistors against the passives' and bipolars' opposite corner), recorded under runs/ |
| `make records` | the benches with no row at the five sign-off corners (the supply step, the mode switch with kicks running through each edge), recorded under runs/ |
| `make record-kicks` | fits the real-number model at tt (`MODEL_CORNER=...` for another corner) and runs it on 10,000 fast-mode kicks whose charge follows a fixed-seed code sequence, recorded under runs/ |
| `make record-switch` | fits the model, runs it through the speed pin going from low power to fast and back with kicks running, beside the transistors' mode_switch and top_lp at the same corner, recorded under runs/ |
| `make curves` | the datasheet's typical curves: the benches at tt into build/curves, then the plots in doc/ (scripts/plot_curves.py, which installs matplotlib into a venv under build/ if needed), recorded under runs/ |
| `make datasheet` | the datasheet's table of electrical characteristics, doc/datasheet_table.rst, from a sign-off run recorded under runs/ (`RUN=...`) |

The sign-off tool `signoff` is needed: it is installed on the project's
machines (`signoff help` describes it), and this project does not contain or
change it. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, signoff/pending,
which `make test` prints. Other tools: ngspice 45, xschem, KLayout with its
Python module (named by `PYTHON_EXE`), Magic and netgen (which signoff
runs), Icarus Verilog (iverilog -g2012 and vvp, for the real-number model),
Python 3.11 with NumPy, and the IHP SG13G2 kit under `PDK_ROOT`.

## Pins

| pin | domain | function |
|---|---|---|
| vdd | 3.0 to 3.6 V | analog supply |
| vss | | ground |
| dvdd | 1.08 to 1.32 V | logic supply of the pin level shifters only |
| speed | dvdd | 1 selects fast mode, 0 low-power mode |
| trim[4:0] | dvdd | two's complement, 2.5 mV per LSB, 00000 untrimmed; -40.0 to +37.5 mV |
| vref | vdd | 1.000 V output, with the 20 pF decap inside the IP |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | the leaf cells as xschem schematics, typed out by the scripts in xschem/gen/ (decap.sch by hand) |
| spice/blaref.spice | the top level, hand-written SPICE that only wires leaf cells |
| layout/ | buffer.py, which draws the buffer from the kit's PCells, and rules.py, our own LU.b and wide-metal checks |
| benches/ | one ngspice deck per bench, the ADC load and the shared control includes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests; tests/cases holds their inputs |
| scripts/ | bench_times.py, which prints each bench's time after a sign-off run; nodeset.py, which writes the starting guess; plot_layout.py, the layout picture; fold_least.py and trim_window.py, which summarise the fold-mismatch and trim-200 records; wiring.py, the wiring capacitance per net of the extracted buffer; plot_curves.py and datasheet_table.py, the datasheet's curves and table |
| model/ | the real-number SystemVerilog model (blaref.sv, adc_load.sv, the bench blaref_tb.sv), its block decks, the fit (fit.py), the settling measurement (settle.py), the command bench (bench.py) and the long records (records.py) |
| runs/ | recorded sign-off runs and records |
| doc/ | the datasheet, the design description, the design review, the design notes, the typical curves, the layout picture and the wiring per net |
