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
the sign-off run recorded in runs/2026-12-25_first_reference, which `make
test` repeats. Its last line is `SIGNOFF OPEN`: every row is met at every
corner it names except model_agree, whose real-number model is not built
yet and stands in signoff/pending. A range is the spread over mismatch
samples or supply ramps.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| fast_settle, settling to 1 mV, fast mode (ns) | <= 60 | 20.2 | 23.0 | 22.0 | 18.4 | 18.4 |
| lp_settle, settling to 1 mV, low-power mode (ns) | <= 600 | 110 | 132 | 125 | 85 | 96 |
| pm_fast, phase margin with 22 pF (deg) | >= 45 | 68.9 | 68.0 | 68.6 | 68.8 | 69.6 |
| pm_lp (deg) | >= 45 | 67.6 | 66.8 | 66.6 | 68.8 | 68.7 |
| vref_untrimmed at 27 C (V) | 0.98 to 1.02 | 0.9996 | 1.0064 | 1.0064 | 0.9954 | 0.9954 |
| vref_sigma, 40 samples (mV) | <= 6 | 1.99 | | | | |
| vref_trimmed, 10 samples (mV) | +-1.5 | -1.20 to 1.09 | -1.26 to 1.21 | | | -0.87 to 1.23 |
| trim_window, step plus mode shift (mV) | <= 3.0 | 2.52 to 2.75 | 2.53 to 2.77 | | | 2.51 to 2.75 |
| tc, box, -40 to 85 C (ppm/C) | <= 50 | 6.0 | | | | |
| noise, 10 Hz to 20 kHz, .noise estimate (uVrms) | <= 20 | 13.3 | | | | |
| idd_fast (mA) | <= 1.1 | 0.729 | | | | |
| idd_lp (mA) | <= 0.3 | 0.197 | | | | |
| main_typ (ns) | <= 60 | 20.2 | | | | |
| bg_pm, bandgap loop (deg) | >= 45 | 76.0 | 76.8 | 77.5 | 74.1 | 74.8 |
| startup, after the ramp ends (us) | <= 200 | 0 to 4.8 | 0 to 4.8 | 0 to 6.1 | 0 to 3.5 | 0 to 4.4 |
| npn_vce, largest (V) | <= 1.5 | 0.59 | 0.69 | 0.51 | 0.66 | 0.51 |
| psrr at 10 kHz, stretch (dB) | >= 50 | 64.4 | 63.2 | 62.3 | 66.6 | 65.8 |
| tc_mismatch, 20 samples, stretch (ppm/C) | <= 90 | 5.7 to 19.0 | | | | |
| model_agree (%) | <= 15 | not built | | | | |

The level shifter rows (output low without dvdd, during the ramp and after
dvdd is lost, high with a 1, and its static current) are met at every
corner; runs/2026-12-25_first_reference/table.md lists them. The run took
20.6 minutes on 8 cores (164 CPU minutes, 123 of them in the trim bench).
Some operating points at ss_cold converged only through ngspice's transient
fallback, which signoff notes; their state checks passed.

## Use

| command | what it does |
|---|---|
| `make` | the main job: the whole reference at typical, fast mode with 10 MHz kicks (settling and supply current), then its untrimmed vref |
| `make test` | builds the netlists from the schematics, runs the project's own tests (one class per process), then `signoff run` on every configuration in signoff/ |
| `make trim-sweep` | the trim bench over all 32 codes in both modes, with the rows' mismatch samples at tt (`TRIM_CORNER=...` for another corner), recorded in a dated folder under runs/ |
| `make crossings` | each block's shortest bench once at eight crossings of the specification's ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, sf and fs at both temperature ends, transistors against the passives' and bipolars' opposite corner), recorded under runs/ |
| `make records` | the benches with no row at the five sign-off corners (the supply step, the mode switch with kicks running through each edge), recorded under runs/ |

The sign-off tool `signoff` is needed: it is installed on the project's
machines (`signoff help` describes it), and this project does not contain or
change it. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list, signoff/pending,
which `make test` prints. Other tools: ngspice 45, xschem, Python 3.11 and
the IHP SG13G2 kit under `PDK_ROOT`.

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
| benches/ | one ngspice deck per bench, the ADC load and the shared control includes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests; tests/cases holds their inputs |
| scripts/ | bench_times.py, which prints each bench's time after a sign-off run |
| runs/ | recorded sign-off runs |
| doc/ | the design description, the design review and the design notes |
