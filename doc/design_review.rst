Design review
=============

The plan was reviewed before any design work by reviewers who were given only
the blaref specification and the plan, and who tried to break it with concrete
cases worked by hand. The plan now carries every fix below, and no limit was
changed. A second set of cases, also found by reading the plan, was worked
later and is listed after the first.

Each row names the test or run that covers the case. "Row" means a row of the
sign-off configuration (signoff/blaref.toml and the locked limits it
includes), which ``make test`` runs at every corner it names. "Test" means one
of the project's own unit tests in tests/.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The kit draws a 10% emitter-area error for every npn13G2 instance,
       whatever its emitter count (2.6 mV of VBE). A plain 1:8 Brokaw pair has
       a gain of about 8 from that error to vbg, so sigma(vref) comes out at
       22 to 28 mV against the 6 mV limit, and the trim range covers only
       about 1.5 sigma.
     - high
     - A current-density ratio of 32 or more keeps G = (VBG - VBE)/dVBE at or
       below 4.5, and each side is built from 24 or more separate instances.
     - Row vref_sigma (40 samples at tt); rows vref_trimmed and trim_window
       (10 samples at tt, ss_cold, ff_hot).
   * - R2
     - Settling had been budgeted as 4.5 time constants of one pole. With 55
       degrees of margin a two-pole loop needs about 6.5/(2 pi f_c), which at
       20 MHz is 52 ns, and with 10 ns of slewing that is over 60 ns. The
       low-power mode misses 600 ns the same way.
     - high
     - f_c of at least 25 MHz (2.5 MHz) at the slowest corner, 65 degrees
       designed, TCFC zero at least 3 f_c.
     - Rows pm_fast, pm_lp (stab also prints f_c and the non-dominant pole)
       beside fast_settle and lp_settle, every corner.
   * - R3
     - The buffer bias is PTAT over a resistor, so gm and slew fall at
       ss_cold (0.7x with rppd, 0.5x with rhigh). Sized at typical, fast
       settling lands at 61 to 87 ns at the slow corners.
     - high
     - rppd for every bias and precision resistor, the buffer sized at the
       slow corners, replica class-AB bias holding the output quiescent
       current within 15%.
     - Rows fast_settle and pm_fast at ss_cold and ss_hot.
   * - R4
     - A bandgap stuck at zero current leaves vref near 0 V. Kicks then move
       nothing, so settling, start-up time, supply current and noise all
       pass. A failed operating point in ngspice lands in that state without
       a word.
     - high
     - Every bench checks vref, vbg and the core's PTAT current before it
       prints a figure; the start-up acts whenever the core current is low;
       a trickle keeps every npn conducting during the ramp.
     - Tests StateCheck (a dead stand-in and a missing core net, every bench)
       and ZeroState (the real reference held at zero current, every bench).
       Planted fault fault_startup (the pull-up's gate on vdd), caught by
       row startup.
   * - R5
     - A plain mirror into R_out multiplies its own dVt by 2 vset/Vov (6.7 at
       0.3 V). A 20 um2 copy gives 9.5 mV of sigma at vset, and at 20 uA its
       thermal noise alone is 9.5 uVrms.
     - high
     - A degenerated I_Z copy (0.42 V across matched rppd), 40 uA into about
       25 kOhm, copy devices of 200 um2 or more.
     - Test ResistorNoise (a lone rppd gives 4kTR), then row noise; row
       vref_sigma.
   * - R6
     - With two's-complement trim the -1 to 0 step toggles all five bits. A
       DAC sized for 1 mV of sigma leaves steps outside 2.5 +- 0.4 mV in most
       samples, and dead bands where centred samples should trim.
     - medium
     - Code 0 carries no DAC current, and the 16-LSB element is sized for the
       -1 to 0 step. The trim bench prints the largest, smallest and -1 to 0
       steps.
     - Rows vref_trimmed and trim_window, 10 samples at tt, ss_cold and
       ff_hot; tests Trim.
   * - R7
     - Noise-first sizing gives Cm1 of 0.5 to 1.4 pF, about the feed-forward
       gate's own capacitance on stage 1's output. The output pole then
       halves, and holding it needs about 870 uA in the output stage, which
       takes the fast-mode total past 1.1 mA.
     - medium
     - gm1 is raised until Cm1 is at least three times that parasitic; about
       480 uA in the output stage and 70 uA in each of stages 1 and 2.
     - stab prints the non-dominant pole; row idd_fast.
   * - R8
     - With equal clock phases at 10 MHz the sampling switch opens near 48 ns,
       inside the 60 ns window, and its turn-off charge steps vref by 1 to
       1.5 mV, so the settling figure measures the switch.
     - medium-high
     - Fixed phases of 75 ns on vref, 20 ns on ground and 2.5 ns gaps (ten
       times longer at 1 MHz), and half-size dummy switches.
     - top_fast and top_lp print turnoff_mv; test AdcLoad (a 91 +- 2 mV
       charge-sharing step with the plate at 0 V before the kick).
   * - R9
     - A 91 mV step on inn kicks vset through the input pair's gate
       capacitance. With 2 pF on vset the dip returns as a 1 to 2 mV error
       that is still there at 60 ns.
     - medium
     - About 20 pF of cap_cmim on vset, in the scaling cell.
     - top_fast and top_lp print vset_dip_mv and vset_end_mv (vset's error
       at the end of the settling window).
   * - R10
     - A loop-gain bench on the bandgap alone misses the mirror copies hung
       on vpz and vpp. Four bias-generator copies move the mirror pole from
       6 to 2 MHz and cost about 15 degrees, below the 45-degree row.
     - medium
     - bgstab runs on the whole reference, in both modes and at trim codes
       00000, 01111 and 10000; at most 4 pF on each of vpz and vpp.
     - Row bg_pm, every corner; test LoopGain (double injection against a
       known two-pole loop).
   * - R11
     - The speed pin changes the folding devices' current density 9:1, which
       shifts the input offset by about 0.5 mV sigma. A code trimmed in one
       mode then misses +-1.5 mV in the other for about 10% of samples.
     - medium
     - Parallel slices switched by the bias generator keep the densities
       fixed between modes; the mode shift is held at 0.2 mV sigma; the trim
       bench takes the worse mode.
     - Rows vref_trimmed and trim_window; tests Trim (either mode worse).
   * - R12
     - With this kit's npn13G2 model (EA = 1.056 V) the zero-tempco bandgap
       voltage is near 1.09 V, not 1.2 V, which moves the scaling ratio, the
       cascode headroom and the noise arithmetic.
     - low
     - Plan figures corrected; R_out/R_Z is taken from simulation.
     - Rows vref_untrimmed and tc at tt.
   * - R13
     - A level shifter with no static current holds its last state when dvdd
       is absent and powers up at random, so trim and speed are undefined.
     - low
     - The output is held low while dvdd is absent by a pull-down of at most
       0.2 uA.
     - Bench lvlshift: dvdd at 0 while vdd ramps, and dvdd removed after a 1
       is latched; rows lvlshift_unpowered and lvlshift_lost.
   * - R14
     - With a 1 ns maximum step the 100 us start-up run takes about 300,000
       steps, near an hour with hundreds of VBIC instances, and times out.
     - low
     - A maximum step of 50 ns in startup, ``minutes`` on every bench, and
       the CPU time of each bench printed by CI.
     - Rows startup and npn_vce at every corner with 1 us and 100 us ramps.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Settling had been measured against vref just before each kick. Take a
       buffer 18 times too slow (1.4 MHz crossover, output pole at 54 MHz):
       each kick recovers in nanoseconds, then overshoots by 2.5 mV and decays
       with 112 ns. At 10 MHz the tails pile up, so vref sits 1.8 mV high
       before a kick and 2.5 mV high 60 ns after it. Against the value before
       the kick that is 0.75 mV, so fast_settle passes at about 49 ns while
       the true error misses 1 mV.
     - high
     - Settling is measured against the static vref of the same mode and
       trim code (the DC point before any kick), over the first kick and the
       last kicks of the run. The model bench measures both traces with the
       same definition (model/settle.py, checked against top_fast's own
       figure within one maximum step).
     - Test Settling (a stand-in with a 112 ns doublet tail, 0.3 mV away from
       the value before the kick but 1.7 mV from the static value, must miss
       60 ns; both orders of a slow first kick and slow last kicks); rows
       fast_settle, lp_settle and main_typ.
   * - S2
     - The plan allowed a 2.9 mV trim step and a mode-to-mode offset shift of
       0.2 mV sigma. A part with adjacent codes at 0.99845 and 1.00135 V in
       fast mode and 0.99865 and 1.00155 V in low-power mode is 1.55 mV off
       in one mode at either code. Even ideal 2.5 mV steps leave 1.55 mV with
       a 0.6 mV shift. The failing window is about 0.1 mV wide, so ten samples
       at three corners will probably miss it.
     - medium
     - The largest step plus the absolute mode shift, systematic part
       included, must stay below 3.0 mV in every sample, wherever the
       untrimmed voltage falls; then one code always lands within 1.5 mV in
       both modes.
     - Row trim_window (the trim bench's window_mv, 10 samples at tt,
       ss_cold and ff_hot); tests Trim.

Review of the first complete reference
--------------------------------------

The first complete reference met every locked row on schematics. It was then
read as a designer reads it, with the kick waveform at tt taken point by
point, and the cases below were simulated at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - Speed rises while 10 MHz kicks run (tt). vbn_sink carries 9.5 pF of
       sink gates on a 0.5 to 4.5 uA diode and takes over 3 us, while
       vbp_tail reaches its fast value in 15 ns. The tail exceeds both sinks,
       stage 1 loses its folding current and vref falls by about 800 mV. The
       reverse switch leaves MP7 short of headroom for over a microsecond.
     - high
     - One master sets vbn_sink (a full sink copy at 41 uA fast, 4.56 uA low
       power) and every PMOS bias line is fed by a slave of it, so all of
       stage 1 follows one gate voltage. The fast slices sit on a local
       line, off vpp. A 33 fF capacitor from inp to fastb takes back the
       charge that the input pair pushes into vset when its tail steps.
     - Bench mode_switch, both directions, every corner: rows switch_fast
       (kicks from 1 us after the rise, at most 60 ns against the fast
       static vref) and switch_lp (kicks from 10 us after the fall, at most
       600 ns). It also prints the dip and the settling with kicks running
       through each edge. Tests ModeSwitch.
   * - R16
     - Supply rejection falls from 64 dB at 10 kHz to about 2 dB at 10 MHz. A
       vdd step reaches v2 through node x, held to out by Cm2, while vbp_cg
       was held to vdd.
     - medium-high
     - Each bias line is referred to the rail that its device's source sees:
       vbp_cg is now held to vss. The rejection at 10 MHz stays near 2.7
       dB: the remaining path runs through v1, which Cm1 holds to out, and
       three recorded attempts moved it by less than 0.2 dB. Reaching 20 dB
       needs an output stage driven from a vdd-referred node, which stays
       open in signoff/pending.
     - Bench psrr at 10 kHz, 1 MHz and 10 MHz in both modes, stretch row
       psrr_fast_10m; bench supply_step, recorded.
   * - R17
     - The kick at tt rings at about 70 MHz with a 34 mV overshoot, a sign of
       an inner loop damped at 0.2 to 0.35, while stab broke only the outer
       loop and gave no gain margin.
     - medium-high
     - Every loop is shown. Broken one at a time, the Miller loop has the
       least margin (51.8 deg and 16.5 dB at tt in fast mode) and the TCFC
       loop 77 deg and 33 dB, so no damping was added before drawing; the
       rows judge every corner, and the extracted buffer will be judged on
       them again.
     - Bench stab breaks the outer, TCFC and Miller loops by double
       injection with the others closed, both modes; rows loop_pm and
       loop_gm at every corner; tests LoopGain.
   * - R18
     - At ss_cold five benches reached their operating point only through
       the transient fallback. The DAC drain nodes had no DC path at code 0,
       and only trim checked the level shifters.
     - medium
     - Every node has a DC path, and every bench's state check compares the
       shifter outputs with the pins.
     - Test case with one level shifter held against its pin, refused by
       every bench; the sign-off notes on transient fallbacks, of which
       none is left since every operating point starts from a generated
       guess (runs/2026-12-25_nodeset; design notes, "Every operating
       point stepped gmin").
   * - R19
     - CI took 20 minutes, 110 of its 150 CPU minutes in trim (64 operating
       points a sample).
     - low
     - A trim search from code 0 and each element, then the predicted code
       and its neighbours (68 CPU minutes for the 30 runs instead of 123);
       the full sweep stays as a make target and chose the same code as
       the search at all ten samples at tt (runs/2026-12-25_trim_sweep_tt).
       The new benches and loops brought the whole run back to about 34
       minutes; with every operating point starting from a generated guess
       the sign-off took 99 CPU minutes instead of 210, 15 minutes on 8
       cores with the start-up fault (runs/2026-12-25_nodeset).
     - CI time and the bench times printed by CI.
   * - R20
     - The notes said three of nine vbp_casc slices stay on in low-power
       mode, the netlist kept two.
     - low
     - vbp_casc now carries a slave plus a fixed 1.0 uA, and the notes and
       the schematic footnote say the same.
     - Crossings run (``make crossings``), recorded under runs/.

Review of the mode-switch plan
------------------------------

The bias change above alters the architecture, so the plan for it was given,
with the specification alone, to a reviewer who worked the cases below by
hand and with small decks of kit devices. The first version of the plan put
every slice on vpp and fed both TCFC lines from one branch.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Switching 32 slices on vpp steps it by about 90 mV through their gate
       charge. Every PTAT current, vset included, moves until the bandgap
       loop pulls vpp back, and the first fast kick comes 1 us later.
     - high
     - Only one always-on slice stays on vpp. The eight fast slices hang on
       a local line vpl (a 5 uA diode), whose step decays in nanoseconds.
     - mode_switch (switch_fast) at every corner; bgstab with the new vpp
       load at every corner.
   * - C2
     - With vbp_cg held to vss and MP12R stacked on the MP11R diode, vbp_tcfc
       is dragged toward ground at high frequency, so MP11 becomes the supply
       path (0.33 V/V of vsg at 1 MHz).
     - medium
     - The vbp_cg stack has its own copy of MP11 (MP11G) on its own slave,
       and vbp_tcfc stays a diode to vdd.
     - psrr at 10 kHz, 1 MHz and 10 MHz in both modes; stretch row psrr.
   * - C3
     - A fixed resistor in series with Cm2 damps the inner loop in fast mode
       only. In low power the inner crossover falls to about 16 MHz and the
       zero adds about 5 degrees.
     - medium
     - The inner loops are judged in both modes at every corner.
     - Rows loop_pm and loop_gm, both modes.
   * - C4
     - More TCFC current raises the class-AB current eight times as much
       through the 1:6 mirror. Doubling it would cost about 0.5 mA.
     - medium
     - The TCFC current is not raised without changing the mirror ratio.
     - Row idd_fast.
   * - C5
     - The 1 us and 10 us gaps are not in the specification's rows, and the
       bench had no kicks during the switch, where R15 failed.
     - medium
     - mode_switch also runs kicks through both edges and prints the dip and
       the settling once the gap is over. The gaps go into the datasheet as
       an interface condition.
     - Bench mode_switch (through_settle_ns, through_down_settle_ns,
       through_low_mv, through_down_low_mv).
   * - C6
     - A level shifter that settles against its pin at DC would not flip in
       operation either.
     - medium
     - The shifter is driven differentially through its input inverter, and
       the speed shifter flips in both directions in mode_switch at every
       corner and at the crossings.
     - mode_switch; the state check on the shifter outputs in every bench.
   * - C7
     - A 20 uA master leaves vbn_sink 1 to 2% short 1 us after the switch.
     - low
     - The master is a full sink copy at 41 uA; vbn_sink is within 1 mV
       0.5 us after the edge at tt.
     - mode_switch (switch_fast) at every corner.
   * - C8
     - The vbp_casc currents did not add up, and a 6.63u slave runs 3.6%
       below its width ratio to the 10u sink fingers.
     - low
     - Master and slaves are whole MN3 fingers (10u/24u), cascoded like the
       sinks; vbp_casc carries a slave plus 1.0 uA.
     - stab and top_fast at every corner; crossings run.
   * - C9
     - A DAC pull-up gated from the 1.2 V pin bit would stay on when the bit
       is high and lose that trim step.
     - low
     - The pull-ups are gated by the 3.3 V shifter outputs.
     - Row trim_window; trim bench steps.

Review of the model plan
------------------------

The real-number model departs from the plan's two-pole loop: it is the
buffer's fitted closed-loop output admittance, split into the path through
MNO and the rest, each stopped at the quiescent current, with the two modes
blended by the bias lines' measured settling, and its planted fault is Cm2
at a tenth instead of Cm1 ten times too large. The changed plan was given,
with the specification only, to a reviewer who had no part in it. The
findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - Settling to 1 mV jumps by about half a ring period when a lobe
       crosses the band. With a 98 MHz pair damped at 0.49 an overshoot of
       29.25 mV settles at 16.0 ns and one of 29.5 mV at 18.9 ns, so a 1%
       error in amplitude can fail the 15% row and a 45% error can pass it.
     - high
     - The row stays as the specification writes it. The bench also prints
       the first four lobes of the last kick on the model and on the
       transistors, so that an agreement is read with its lobes. The fit is
       already within 0.4% in fast mode at tt over the whole band.
     - Row model_agree; figures lobeN_model_mv and lobeN_tran_mv of the
       model bench; test Settling (a lobe peaking at 0.995 and 1.005 mV,
       each against the exact answer).
   * - M2
     - The planted fault, Cm2 at a tenth, may make the loop unstable, so the
       bench would stop and the fault be caught by a missing figure, not by
       the model's figure.
     - high
     - Tried before it was planted: at every corner the fitted loop stays
       stable (least damped pair 66 to 85 MHz at 0.045 to 0.065) and the
       model settles in 75.02 ns, the whole vref phase, against 60; the
       transistors ring as well. The reviewer's alternative, the output
       stage left at its low-power bias, is a bias slip, not a compensation
       slip.
     - Fault fault_cm2 on row model_settle at every corner;
       runs/2026-12-26_fault_trials.
   * - M3
     - The bias shapes covered 2.56 us, but vref takes about 3 us to come
       back after a fall, so the replayed excursion ended with a step of a
       few tenths of a millivolt.
     - medium
     - The bias run lasts 6.4 us and the shapes 6 us, and the fit stops
       unless vref is within 50 uV and the supply current within 1% of its
       move over the shapes' last 0.5 us.
     - Test Blocks (bias shape); make record-switch.
   * - M4
     - The code-dependent kicks never exceed top_fast's full kick, depart
       from the specification's load, and the error 60 ns after a kick is
       only the slow tail; nothing showed that the eight jobs' warm-up is
       long enough.
     - medium
     - The record says that its load is not the specification's, prints
       each kick's settling to 1 mV and to half an LSB, the error in LSB and
       against the previous code, and the largest difference between the
       kicks a job replays and the job that ran them.
     - make record-kicks (runs/); tests Records.
   * - M5
     - Low-power kicks and the mode switch are never compared with the
       transistors, and in low power a full kick asks the buffer for several
       times its quiescent current, where only the clip shapes the answer.
     - medium
     - The specification compares fast settling only, so no row is added.
       record-switch runs the model on top_lp's kicks and prints the
       transistors' top_lp and mode_switch figures of the same corner beside
       it. The input pair's compression (about 19% at a 91 mV error) is not
       modelled.
     - make record-switch (runs/).
   * - M6
     - The sense source carries the buffer's whole vss current, not MNO's
       alone, so the clip acts on a path that includes stage 1 and stage 2.
     - medium-low
     - No change: MNO is inside the extracted buffer and has no terminal of
       its own. Below 10 MHz 97% of the sensed current is MNO's, and the
       limit is measured through the same sense, so the clip and the path
       agree.
     - Model bench at every corner (row model_agree).
   * - M7
     - A pole near zero, printed to a few digits, would step as an undamped
       integrator.
     - low
     - No change: poles and residues are written with eleven digits, z is
       formed in double precision in the model, and a pole with a step of
       under 1e-6 rad takes its input term as the step itself.
     - Tests Model (load step time constants in both modes).

The reviewer found sound: the slew rates against the measured quiescent
currents, the full kick's slowing by the limit, the 20 ps step (0.7 deg of
delay at 98 MHz, stable far beyond the admittance at the ring), the shared
poles, the 50 warm-up kicks, and the model bench's CPU time.

Review of the drawn and repaired reference
------------------------------------------

The drawn, extracted buffer met every locked row at every corner. It was
then read again as a designer reads it, with small kicks, extra load on
vref, mismatch in the transients and every kick of the settling benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R21
     - The kick rings in small signal. A kick of a tenth of the charge (plate
       reset to 0.9 V) overshoots 64% of its dip at tt, and the ratio grows
       with extra load on vref. vref's closed-loop output impedance
       resonates with the 22 pF near 90 to 125 MHz, while every broken loop
       shows 49 degrees or more.
     - high
     - The ringing pair is the local loop through Cm1, MP9, the 1:6 mirror,
       the TCFC node v2 and MNO. A snubber on v2 (4 pF in series with an
       NMOS diode fed from vbp_tcfc, so its resistance follows the mode) and
       Cm2 at 0.98 pF damp it (see the design notes, "Kick ring in small
       signal").
     - Row kick_overshoot (bench kick_small, at most 0.25 in both modes,
       every corner). ``make load-range`` (0, 10 and 20 pF more on vref,
       five corners, runs/).
   * - R22
     - Stage 1's sinks carry 41 uA against a 40 uA tail, so a fully steered
       pair cuts a fold cascode off, and the tail's replica is not at MP0's
       source-drain voltage. No transient runs with mismatch.
     - medium-high
     - Tail 30 uA against 42 uA sinks (1.36), MP0 cascoded by MP0C, and its
       replica MP0R under its own cascode MP0CR. vbn_casc from its own
       fixed stack, so it does not step with the mode.
     - Row sink_tail (bench stab, at least 1.3, every corner); rows noise
       and switch_fast. ``make fold-mismatch`` (mode switch through both
       edges and the supply step, 10 samples at tt, least MN5A/B current
       above 20% of rest, runs/): met through both edges (30.1% and
       43.1%), missed through the supply step (2.6%), which stays in
       signoff/pending with R23.
   * - R23
     - A 300 mV, 20 ns drop of vdd moves vref by over 230 mV, and supply
       rejection at 10 MHz is 2.4 dB, because Cm1 holds the output PMOS's
       gate to out.
     - medium
     - An output stage whose gate drive is referred to vdd; an architecture
       change, left until the specification is built.
     - psrr_fast_10m stays in signoff/pending with its figure.
   * - R24
     - Over 48 samples at tt the trim window (largest step plus the mode
       shift) reaches 2.92 mV against the own row's 3.0 mV.
     - medium
     - The DAC's units sized for the kit's width error. The window's spread
       is the buffer's offset shift between modes, so this alone does not
       reach 2.8 mV.
     - ``make trim-200`` (200 samples at tt, runs/): worst 2.991 mV, twelve
       samples above 2.8 mV, in signoff/pending; row trim_window.
   * - R25
     - The settling benches judge the first kick and the last eight only.
       CQ sits far from the pair (inp 126 fF of wiring, inn 89 fF). The
       bias master copies a whole sink.
     - low
     - Every kick judged. CQ drawn beside the pair with inp and inn routed
       alike. The master is half a sink.
     - Rows fast_settle, lp_settle, switch_fast and switch_lp; tests
       Settling and Model; doc/wiring.txt (written by scripts/wiring.py
       from the extracted netlist).
   * - T1
     - With a trim code set, vref settled 130 to 250 us after power-up or
       dvdd's return.
     - high
     - A follower loop drives the DAC's line, biased at every code.
     - Rows startup_trimmed, trim_edge, dac_pm, dac_gm.
   * - T2
     - With a trim code set, supply rejection at 10 kHz falls below 50 dB
       at most codes: CL0 returns pds to vss, so ripple moves the line
       current.
     - medium
     - None yet.
     - psrr runs at code 00000 only; runs/2026-12-26_psrr_trimmed.

Review of the buffer repair plan
--------------------------------

The plan for R21, R22 and R25 was given, with the specification alone, to
a reviewer who worked the cases below by hand and with small decks of kit
devices. The plan then had a fixed resistor in the snubber, Cm2 doubled and
a master of a quarter sink.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A fixed snubber resistor puts its zero near the low-power crossover,
       and the low-power loop loses margin.
     - high
     - The resistor is an NMOS diode fed from vbp_tcfc, so it scales with
       the mode.
     - Rows pm_lp and loop_pm, every corner; kick_small in low power.
   * - P2
     - A small kick's ratio can pass while the full kick settles slowly
       through the snubber's own time constant.
     - high
     - The snubber's current and capacitor were chosen with full kicks in
       both modes beside the small one (design notes, "Kick ring in small
       signal").
     - Rows fast_settle and lp_settle, every corner; ``make load-range``.
   * - P3
     - Cm2 doubled lets MP12 cut off on a full kick, in low power most.
     - medium
     - Cm2 goes up by 1.4 times only (0.98 pF).
     - Row lp_settle, every corner.
   * - P4
     - A master of a quarter sink slows the vbn_sink line about threefold
       on a mode change.
     - medium
     - The master is half a sink. A third gave 75 ns on switch_fast at tt.
     - Rows switch_fast and switch_lp, every corner.
   * - P5
     - The trim window alone does not prove that one code lands within
       1.5 mV.
     - low-medium
     - No change: the locked row vref_trimmed judges the trimmed error
       directly.
     - Rows vref_trimmed and trim_window.
   * - P6
     - CQ was sized for the 40 uA tail.
     - low
     - CQ at 25 fF was tried and gave switch_fast 75 ns at ss_hot, so it
       stays at 33 fF.
     - Row switch_fast, every corner; runs/2026-12-26_fold_attempts.

The reviewer found sound: MP0C's headroom at ss_cold, the fold margin with a
30 uA tail, noise (at most about 18.7 uVrms estimated) and the supply
current.

Review of the fixed cascode line
--------------------------------

vbn_casc taken from its own fixed stack changes the bias generator, so the
changed plan (the buffer as repaired above, the half master and the new
stack) was given, with the specification alone, to a second reviewer, who
built the parts as small decks of kit devices, with sizes of its own where
the plan gave none.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - With vbn_casc at 2.0 V the low-power pair loses its drain-source
       voltage as the chip warms: 0.34 V at 27 C, 0.18 V at 85 C and
       0.07 V at 125 C (tt), because vbn_casc and the fold nodes rise with
       temperature while the tail node falls. Stage 1's gain drops and its
       offset grows.
     - high
     - MNC3 four fingers (40u/24u) instead of one, so vbn_casc sits near
       1.7 V; the reviewer's decks then give the pair at least 0.36 V at
       125 C and the sinks at least 0.175 V over saturation in fast mode.
     - Rows at ss_hot and ff_hot (85 C), vref_trimmed and trim_window;
       ``make crossings``.
   * - Q2
     - The half master brings the sinks within 1% only 1.03 to 1.08 us
       after speed rises, so the first kick can still see 1.4 to 2.7 mV of
       stage-1 imbalance. A full master would cut that to a quarter.
     - high
     - No change: a full master cut both fold cascodes off for about
       20 ns at the rise (least current 0.3% of rest with the fixed
       cascode line, runs/2026-12-26_fold_attempts), and the half master
       meets switch_fast at every corner.
     - Row switch_fast at every corner; ``make fold-mismatch``.
   * - Q3
     - If vpl were switched onto vpp, the slice gates would share charge
       with vpp at the edge and move the stack's current.
     - low
     - No change: the fast slices hang on their own line vpl and are
       switched in their drains, and the stack's copy sits on vpp.
     - Bench mode_switch.
   * - Q4
     - The snubber's diode cuts off when v2 steps down by 100 mV or more,
       so it damps small swings better than large ones; its resistance is
       9.7 to 10.6 kOhm fast and 48 to 50 kOhm in low power (4.9:1).
     - low
     - No change: the full kicks in both modes are judged by their own
       rows, and a resistor pair switched by the speed pin is the
       alternative if they tighten.
     - Rows fast_settle and lp_settle; ``make load-range``.
   * - Q5
     - With the reviewer's replica sizes the vbp_cg slave's cascode leaves
       saturation at 3.0 V and 125 C in fast mode; its current stays right.
     - low
     - The lower vbn_casc of Q1 gives it back most of the margin.
     - ``make crossings``.

The reviewer found sound: the stack's PMOS copy in saturation at every
corner at 3.0 V, vbn_casc within 2 mV from 3.0 to 3.6 V, start-up with the
100 us ramp, the fold current through a 0.6 V supply step (at least 60% of
rest), the fall from fast to low power, and the snubber's current.
