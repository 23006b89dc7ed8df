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

All figures below come from the schematics (no layout is drawn yet), from
the whole sign-off run recorded in runs/2026-12-25_nodeset (table.md,
values.csv, and each run's figures in figures.txt). It ended `SIGNOFF
OPEN`: every row met at every corner but model_agree, whose real-number
model is not built yet (signoff/pending), and the start-up fault caught.
`make test` repeats the run; only its last line `SIGNOFF PASS` would be a
sign-off, and with model_agree open the best it can end is `SIGNOFF OPEN`.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| fast_settle, settling to 1 mV, fast mode (ns) | <= 60 | 20.3 | 24.1 | 21.9 | 19.2 | 18.1 |
| lp_settle, settling to 1 mV, low-power mode (ns) | <= 600 | 96 | 118 | 101 | 140 | 80 |
| pm_fast, phase margin with 22 pF (deg) | >= 45 | 69.0 | 67.9 | 68.7 | 68.7 | 69.6 |
| pm_lp (deg) | >= 45 | 67.9 | 66.5 | 67.1 | 68.7 | 69.3 |
| loop_pm, own: worst loop, both modes (deg) | >= 45 | 51.8 | 53.9 | 54.8 | 48.3 | 49.0 |
| loop_gm, own: worst loop, both modes (dB) | >= 10 | 16.5 | 17.1 | 17.4 | 15.1 | 15.5 |
| switch_fast, own: kicks from 1 us after speed rises (ns) | <= 60 | 20.3 | 24.3 | 21.7 | 19.2 | 18.1 |
| switch_lp, own: kicks from 10 us after speed falls (ns) | <= 600 | 96 | 118 | 100 | 139 | 81 |
| bg_pm, bandgap loop (deg) | >= 45 | 76.0 | 76.8 | 77.5 | 74.1 | 74.8 |
| idd_fast (mA) | <= 1.1 | 0.804 | | | | |
| idd_lp (mA) | <= 0.3 | 0.208 | | | | |
| vref_untrimmed at 27 C (V) | 0.98 to 1.02 | 0.9996 | 1.0064 | 1.0064 | 0.9954 | 0.9954 |

At tt: vref_sigma 2.16 mV over 40 samples, vref_trimmed within -1.17 to
+1.22 mV and trim_window at most 2.74 mV (tt, ss_cold and ff_hot, ten
samples each), tc 6.0 ppm/C (5.7 to 19.3 ppm/C over 20 samples), noise
13.3 uVrms, startup within 4.9 us of the ramp's end, npn_vce at most
0.69 V. Each loop broken alone (stab): the Miller loop has the least
margin, 48.3 to 54.8 deg and 15.1 to 17.4 dB in fast mode, 51.3 to 56.7
deg in low power; the TCFC loop 72.0 to 79.6 deg and 32.7 to 35.9 dB.
Supply rejection at 10 kHz, 1 MHz and 10 MHz is 64.3, 27.0 and 2.7 dB in
fast mode and 51.3, 6.3 and -0.4 dB in low power at tt (psrr); at 10 MHz
in fast mode it stays far from the own stretch row's 20 dB (1.5 to 4.2 dB
over the corners), with three recorded attempts in
runs/2026-12-25_psrr_attempts and the reason in the design notes ("Supply
ripple at the conversion clock"). The planted start-up fault (the
pull-up's gate on vdd, tests/faults/startup.patch) is caught by the
startup row.

Against the first complete reference (runs/2026-12-25_first_reference):
idd_fast rose from 0.73 to 0.80 mA at tt and to 1.05 mA at ff_hot (limit
1.1), because the bias generator's master copies the whole 41 uA sink in
fast mode and feeds four slaves, 81 uA in all (design notes, "Bias lines
that moved apart on a mode change"); lp_settle at ff_cold rose from 85 to
140 ns and fell from 110 to 96 ns at tt. Every operating point now starts
from a generated guess (design notes, "Every operating point stepped
gmin"): no run reaches ngspice's transient fallback, and the sign-off
took 99 CPU minutes instead of 210 (bench_times.txt in the record; the
longest are mode_switch, 22, trim, 17, and top_fast, 13), 15 minutes on 8
cores with the start-up fault; the own tests take under 2 minutes. The trim
search chose the full sweep's code at all ten samples at tt
(runs/2026-12-25_trim_sweep_tt, compare.txt).

Crossings (runs/2026-12-25_crossings, schematic, eight corners: ss at
3.6 V and -40 C, ff at 3.0 V and 85 C, sf and fs at both temperature ends,
ss with bcs passives and bipolars, ff with wcs): every row met.
fast_settle 18.6 to 23.5 ns, lp_settle 81 to 155 ns, pm_fast 67.9 to 69.6
deg, pm_lp 66.6 to 69.3 deg, loop_pm 49.5 to 53.5 deg, loop_gm 15.3 to
17.3 dB, switch_fast 18.5 to 24.1 ns, switch_lp 82 to 155 ns, idd_fast up
to 1.034 mA (ff at 3.0 V and 85 C), startup within 4.3 us of the ramp's
end, npn_vce at most 0.69 V, psrr at 10 kHz 62.7 to 65.8 dB. At the first
try stab and mode_switch ran past their minutes with more ngspice runs
than cores; they were repeated with more time and in parts (the record's
command.txt).

## Use

| command | what it does |
|---|---|
| `make` | the main job: the whole reference at typical, fast mode with 10 MHz kicks (settling and supply current), then its untrimmed vref |
| `make test` | builds the netlists from the schematics and the buffer's layout, measures LU.b and the wide-metal spacing on it, runs the project's own tests (one class per process), then `signoff run` on every configuration in signoff/ (blaref.toml, the whole reference; buffer.toml, the drawn buffer alone) |
| `make layout` | draws the buffer (layout/buffer.py, build/gds/buffer.gds) and runs our own rule checks on it (layout/rules.py) |
| `make plots` | the picture of the drawn buffer, doc/buffer_layout.png |
| `make nodeset` | the starting guess of every operating point (spice/nodeset.inc, nodeset_open.inc) from cold starts at tt, ss_cold and ff_cold; run it after a change to a cell |
| `make trim-sweep` | the trim bench over all 32 codes in both modes, with the rows' mismatch samples at tt (`TRIM_CORNER=...` for another corner), recorded in a dated folder under runs/ |
| `make crossings` | each block's shortest bench once at eight crossings of the specification's ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, sf and fs at both temperature ends, transistors against the passives' and bipolars' opposite corner), recorded under runs/ |
| `make records` | the benches with no row at the five sign-off corners (the supply step, the mode switch with kicks running through each edge), recorded under runs/ |

The sign-off tool `signoff` is needed: it is installed on the project's
machines (`signoff help` describes it), and this project does not contain or
change it. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, signoff/pending,
which `make test` prints. Other tools: ngspice 45, xschem, KLayout with its
Python module (named by `PYTHON_EXE`), Magic and netgen (which signoff
runs), Python 3.11 and the IHP SG13G2 kit under `PDK_ROOT`.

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
| scripts/ | bench_times.py, which prints each bench's time after a sign-off run; nodeset.py, which writes the starting guess; plot_layout.py, the layout picture |
| runs/ | recorded sign-off runs |
| doc/ | the design description, the design review, the design notes and the layout picture |
