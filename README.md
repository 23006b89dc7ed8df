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
CI on a clean clone, recorded in runs/2026-12-26_trim_dac/signoff
(table.md, values.csv, and each run's figures in figures.txt). It ended
`SIGNOFF PASS`: every row met at every corner, and the start-up fault, the
Cm1 fault and the Cm2 fault caught. The datasheet (doc/datasheet.rst) holds
every row at every corner. The figure in brackets is the run before the
trim DAC's repair (runs/2026-12-26_buffer_repair/signoff, and for the rows
with a trim code runs/2026-12-26_startup_codes_before); 250 us means that
vref was still moving at the end of the run. `make test` repeats both
sign-off runs; only a last line `SIGNOFF PASS` is a sign-off.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| fast_settle, settling to 1 mV, fast mode (ns) | <= 60 | 33.4 | 39.3 | 42.5 | 26.4 | 28.4 |
| lp_settle, settling to 1 mV, low-power mode (ns) | <= 600 | 165 | 198 | 209 | 132 | 139 |
| pm_fast, phase margin with 22 pF (deg) | >= 45 | 62.6 | 61.3 | 62.3 | 62.4 | 63.4 |
| pm_lp (deg) | >= 45 | 61.9 | 60.5 | 61.1 | 62.7 | 63.3 |
| loop_pm, own: worst loop, both modes (deg) | >= 45 | 61.9 | 60.5 | 61.1 | 62.4 | 63.3 |
| loop_gm, own: worst loop, both modes (dB) | >= 10 | 17.9 | 18.1 | 18.4 | 16.9 | 17.4 |
| kick_overshoot, own: small kick's overshoot over its dip, worse mode | <= 0.25 | 0.201 | 0.193 | 0.196 | 0.228 | 0.225 |
| sink_tail, own: weaker sink over the tail | >= 1.3 | 1.361 | 1.361 | 1.361 | 1.362 | 1.361 |
| switch_fast, own: kicks from 1 us after speed rises (ns) | <= 60 | 37.8 | 43.0 | 57.6 | 27.7 | 33.4 |
| switch_lp, own: kicks from 10 us after speed falls (ns) | <= 600 | 165 | 198 | 210 | 131 | 139 |
| bg_pm, bandgap loop (deg) | >= 45 | 76.1 | 76.9 | 77.5 | 74.1 | 74.9 |
| dac_pm, own: trim DAC's line loop (deg) | >= 45 | 71.7 | 74.2 | 73.6 | 69.4 | 68.7 |
| dac_gm, own: the same loop (dB) | >= 10 | 13.9 | 15.0 | 15.2 | 12.6 | 12.7 |
| startup, code 00000, worse ramp (us) | <= 200 | 3.1 (3.1) | 4.2 (4.2) | 4.8 (4.8) | 2.9 (2.9) | 2.9 (2.9) |
| startup_trimmed, own: codes 10000, 01111, 11101, worst (us) | <= 200 | 57.7 (250) | 73.9 (250) | 81.5 (250) | 44.2 (199.7) | 61.0 (250) |
| trim_edge, own: code arriving with vdd up, worst (us) | <= 200 | 1.7 (250) | 2.1 (250) | 2.3 (250) | 1.3 (199.9) | 1.5 (250) |
| trim_edge_excursion, own: code change at the pins (mV) | <= 5 | 0.47 | 0.38 | 0.28 | 0.66 | 0.57 |
| idd_fast (mA) | <= 1.1 | 0.811 (0.802) | | | | |
| idd_lp (mA) | <= 0.3 | 0.221 (0.212) | | | | |
| vref_untrimmed at 27 C (V) | 0.98 to 1.02 | 0.9996 | 1.0064 | 1.0064 | 0.9954 | 0.9954 |
| model_agree, model against transistors on fast settling (%) | <= 15 | 6.6 | 13.5 | 4.2 | 10.0 | 3.7 |
| model_settle, own: the model's fast settling (ns) | <= 60 | 35.6 | 44.6 | 44.2 | 29.1 | 29.4 |

A trimmed part powers up with its code on the pins, and a code can also
arrive with the supply up, when dvdd returns (the level shifters read 00000
while it is absent) or when a tester writes it. The trim DAC's PMOS line
used to start from vdd in every such case and slew on 1 uA, so vref came
within 1 mV only 108 to 250 us after the ramp at codes 10000, 01111 and
11101, and 159 to 250 us after the edge when the code arrived later
(runs/2026-12-26_startup_codes_before, design notes "Start-up with a code
set"). A follower loop now drives the line, and every line of the DAC is
biased at every code (design, "Scaling stage and trim"). startup_trimmed
and trim_edge hold both cases at the startup row's 200 us, and the start-up
curve in the datasheet shows vref approaching its final value at each code.
A code change at the pins moves vref by less than 1 mV beyond the step
itself. Where dvdd returns, the speed pin rises with it, and that edge lifts
vref by 65 to 184 mV over the corners for about a microsecond (trim_edge
part 1, runs/2026-12-26_trim_dac/signoff, extracted buffer), as any rise of
the speed pin does (the datasheet's mode-switch curve); no row bounds it yet.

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

At tt: vref_sigma 1.86 mV over 40 samples, vref_trimmed within -1.25 to
+1.24 mV and trim_window at most 2.74 mV (tt, ss_cold and ff_hot, ten
samples each), tc 6.0 ppm/C (5.7 to 19.2 ppm/C over 20 samples), noise
13.3 uVrms at code 00000, startup within 4.8 us of the ramp's end at code
00000 and 81.5 us with a code set (ss_hot), npn_vce at most 0.69 V. The
mismatch rows draw other samples than before, because the scaling stage is
now expanded last (spice/blaref.spice). Supply rejection at 10 MHz in fast
mode stays far from the own stretch row's 20 dB (-0.6 to 1.7 dB over the
corners), with three recorded attempts in runs/2026-12-25_psrr_attempts
and the reason in the design notes ("Supply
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
(``make trim-200``, runs/2026-12-26_trim_200_dac_loop, extracted buffer)
the trim window is 2.636 mV on average with 0.095 mV of sigma and 2.991 mV
at worst, and twelve samples lie above the 2.8 mV aimed at, all set by the
buffer's offset shift between modes. The same 200 draws with the DAC
before its repair give 2.635, 0.095 and 2.994 mV
(runs/2026-12-26_trim_200_before_same_draws), so the repair leaves the
window as it was. The own row's 3.0 mV holds at every sample, and the item
stays in signoff/pending.

The real-number model (model/, doc/design.rst "Real-number model") is
fitted at every corner by the sign-off bench ``model`` from block
simulations of the transistors and held to them on fast settling: model
against transistors 35.6 against 33.4 ns at tt, 44.6 against 39.3 at
ss_cold, 44.2 against 42.5 at ss_hot, 29.1 against 26.4 at ff_cold and 29.4
against 28.4 at ff_hot. Its fitted parameters at tt (ss_cold in brackets):
decap 20.0 pF (22.0), sampling plate 2.01 pF (2.21), vset0 0.99958 V
(1.00369), trim LSB 2.504 mV (2.510) and sign bit -40.01 mV (-40.17), the
least damped closed-loop pair with 22 pF at 123.5 MHz, damping 0.62 (108.0
MHz, 0.60) in fast mode and 28.6 MHz, 0.57 (25.2 MHz, 0.55) in low power,
against 0.49 and 0.43 before the snubber, output quiescent current 459 uA
(323) in fast mode and 49 uA (34) in low power, so a slew of 20.1 V/us
(12.9) and 2.2 V/us (1.4), 9 (10) sections in fast mode, and the bias
lines 63% of their way 350 ns (385) after the speed pin rises and 260 ns
(285) after it falls, where the full-sink master gave 190 ns. The model's
overshoot after the full kick is 9.0 mV against the transistors' 15.6 mV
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

CI on a clean clone of b7edd40 with an empty HOME took 1,895 s on 8 cores
(runs/2026-12-26_trim_dac/ci_b7edd40.txt), 95 s over the 30 minutes aimed
at: the whole-reference rows 1,029 s and 131.2 CPU minutes of benches (the
longest are startup, 36.4, with its 30 runs at a trim code, the model
bench, 20.0, and mode_switch, 17.8), its three faults 687 s, and the drawn
buffer's own sign-off ended `SIGNOFF PASS` with its layout fault caught.
Every operating point starts from a generated guess (design notes, "Every
operating point stepped gmin"), regenerated for this circuit (``make
nodeset``).

The crossings (``make crossings``) and the records of the supply step and
of kicks through the mode edges (``make records``) were last run before the
buffer's repairs (runs/2026-12-25_layout/crossings, runs/2026-12-25_records)
and have not been run on the repaired buffer or trim DAC; the supply step
with mismatch is in runs/2026-12-26_fold_mismatch, a draw of the buffer's
devices taken before the scaling stage was expanded last. idd_fast is
0.811 mA at tt against 0.802 mA before the DAC's repair, which now draws
10.7 uA at every code (design, "Scaling stage and trim"); at ff_hot top_fast
draws 1.057 mA (limit 1.1, held at tt). In the start-up curve with the 1 us
ramp vref reaches the supply, 3.30 V, before the reference is up; no row
bounds it (doc/datasheet.rst, "Typical curves").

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

Every target that records under runs/ writes a folder named for the day;
`RECORD_SUFFIX=_name` keeps a second record of the same day beside the first.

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
