Design notes
============

Each entry is a design failure met on the way to the first complete
reference, with its cause and the fix that went in. Figures are from the
schematic netlists at the corner named, in the development decks of each
block unless a project bench is named.

Bandgap
-------

Load flicker
  With plain P units as the pair's loads, .noise at vbg gave 31.6 uVrms over
  10 Hz to 20 kHz at tt, nearly all of it flicker of the loads. The loads are
  now 20u/8u devices, each over 0.41 V of rppd degeneration, which brought
  vbg to 8.1 uVrms. The vpp line then needed a P-unit reference of its own.

Follower headroom
  An NMOS follower in front of vpz left the loads 0.3 to 0.6 V, too little to
  degenerate them. The error amplifier is now a single stage, and vpz is
  taken from the drive gate through a 1.3 kOhm rppd so that the loop probe
  sits on internal nets.

Start-up pull-up too strong
  A 1.8 uA pull-up in the start-up left its pull-down device half on in
  normal operation and moved vbg by 30 mV. A pull-up of 0.3 to 0.5 uA against
  a 4x sense mirror removed the shift (under 4 uV at ff_hot).

Cascode headroom
  With the collectors near vbg, the cascode on the low-density side had only
  0.25 V at ss_cold and 3.0 V. The cascode gates are now referred to a 0.92 V
  tap of the vbg divider, which leaves 0.37 V there.

Margin with no extra load
  With 5.4 pF of compensation the loop had 46 degrees at ff_cold. 15 pF
  gives 73 to 77 degrees with no extra load and 77 to 80 with the worst load
  at every corner.

I_Z mismatch
  A 1 um wide load resistor and 32/48 npn instances gave 3.73 mV of sigma at
  vbg for I_Z. Four-micron resistors, 48 and 108 instances and three Z units
  on the vbg node brought it to 2.67 mV (40 samples at tt).

Flat point
  I_Z times an rppd is flattest with vbg near 1.035 V, not the 1.09 V the
  plan expected from the npn model. R2 is set for the flat I_Z x R, since
  that is what reaches vref (5.6 ppm/C box at tt; vbg itself 22.6).

Noise seen at the Z copies
  The loop holds vbg, so the flicker of the Z units, R_Z and the load
  resistors' noise turn up on vpz, where every copy carries them. The
  bandgap's share at a Z copy is 10.8 uVrms against 8.1 at vbg. Budgets that
  scale the noise at vbg by the scaling ratio read low, so the bandgap's
  noise is judged at vref with the scaling stage attached (bench noise).

Scaling stage and trim DAC
--------------------------

Matched groups written with m
  The first prototype wrote matched groups with m > 1, which gives one
  mismatch draw for the whole group and hides the 3 nm width error. The step
  spread looked better than it was. Matched groups are vector instances now.

DAC noise
  Small NMOS units (2u x 20u) and a 1/8-scale reference took the stage's own
  noise to 7.9 uVrms at code -16. A 1/4-scale reference and long,
  high-overdrive units brought it to 7.1 uVrms there and 6.74 at code 0.

Floating DAC gates at code 0
  At code 00000 the DAC's internal gate lines were left at leakage-defined
  voltages. The operating point inside .noise failed and fell back to a
  transient operating point, which gave a false 2.06 uVrms. Idle clamps
  held both lines at their rails whenever no bit was set, until the lines
  came to be biased at every code (below).

Series clamps stalled the operating point
  The first clamps were series stacks of t and tb switches. The node between
  two off devices floated, and the operating point stalled at codes with two
  or more bits set, leaving vset at its DAC-off value. A ratioed NOR (a weak
  PMOS and parallel NMOS) replaced the stacks, and went with the clamps.

Floating DAC drains at code 0
  At code 00000 every element's unit and its switch are both off, so the
  drains dp[0] to dp[4] were held only by leakage. At ss_cold the operating
  point of the whole reference failed Newton, gmin and source stepping, and
  ngspice fell back to its transient operating point, which left the drains
  between 1.5 and 2.9 V. MHOLD, a 1u x 1u PMOS from each drain to vdd gated
  by t[k], held an idle element's drain at vdd while the element was off.
  The psrr operating point at ss_cold then converged by gmin stepping, in a
  third of the time. Once the lines stayed biased at every code, an element
  parked at vdd dumped its drain charge into vset when switched in (about
  0.8 pF a unit at 2.3 V), and ngspice stopped on a time step too small at
  some code changes. Off elements now park on vref (MPARK). With NMOS
  switches alone the parked drains floated while vref ran up near vdd at
  power-up, and startup at ss_hot with the 1 us ramp stopped on a time step
  too small at 3.16 us, where vref falls back. The switches have PMOS halves
  now (MPARKP), and the drains carry their estimated wire loads.

Sign element dominated the -1 to 0 step
  Without degeneration the 16-LSB sink set the -1 to 0 step with about
  0.08 mV of sigma. 0.3 V of rppd degeneration brought it to about 0.05 mV.

Start-up with a code set
  With the idle clamps, vpd sat at vdd after every power-up and every code
  00000, and only MNO's 1 uA pulled the line's 100 pF down, so vref took
  130 to 250 us to come within 1 mV at codes other than 00000 (startup at
  tt and ss_hot). The line is now driven by the follower MF inside the loop
  of MPD and MNO, and every line is biased at every code (design,
  "Scaling stage and trim").

Level shifter
-------------

Detector current
  A 0.5u x 100u detector pull-up drew 0.25 uA at ff_cold. Doubling its
  length slowed the detector node so much that the inverter after it drew
  crowbar current for microseconds. The set path is now gated by dvdd and
  that inverter is gone.

Glitch during the vdd ramp
  The detector node lagged a 1 us ramp, and y rose by up to 0.8 V before the
  reset took hold. A 96 fF cap_cmim from vdd lifts the node with the ramp,
  and the latch's reset-side load is four times the other, which holds the
  glitch under 29 mV.

Pin on the latch's source
  The first level shifter pulled its latch low through an NMOS whose source
  was the input pin itself, to avoid an inverter on dvdd, and its detector
  pull-up was two weak PMOS in series. In the whole reference the operating
  point failed at ss_cold in bgstab (nominal) and at three trim codes of one
  mismatch sample, with ngspice reporting trouble at the speed pin or at
  the node between the two pull-ups. A static inverter on dvdd now drives
  that NMOS's gate, its source is at vss, so the pin drives gates only, and
  the pull-up is one 0.5u x 200u device. The failing bgstab run at ss_cold
  then converged and ran three times faster.

Latch-free shifter tried and dropped
  A shifter with no latch (a weak PMOS pull-up with its gate on dvdd, a
  series pull-down gated by the pin and dvdd, then two inverters) was tried
  to give every node one DC state. With the pin low its only hold on the
  internal node was that weak pull-up, and in low-power mode the operating
  point of the whole reference then failed at every trim code at ss_cold,
  keeper or not. The latch with the input inverter stayed.

Buffer and bias generator
-------------------------

Mirror pole at the crossover
  A 400 um2 stage-1 mirror put its pole near 8.6 MHz, right at the loop's
  crossover, which gave 46 degrees and a 2 mV tail at 38 ns. The mirror is
  now 2800 um2, chosen for flicker and offset, with its pole near 1.1 MHz.
  Above that pole only half of gm1 drives v1, so the loop crosses near
  gm1/(4 pi Cm1), at 9.5 to 15 MHz in fast mode. This is below the plan's
  25 MHz; see "Open deviations" below.

MP11 headroom
  With a fixed vbp_cg, MP11 had 0.1 V of margin. Stacked replicas
  (MP11R over MP12R) now make its source-drain voltage equal its own
  source-gate voltage.

MP8B out of saturation at ff_hot
  At ff_hot, where v1 sits highest, MP8B had 0.02 V of margin. MP8 is twice
  as wide, the output units went from 8u to 6u, and the vbp_casc diode runs
  denser in low-power mode than the other lines. The notes said three of
  nine slices stayed on while the netlist kept two. Since the mode-switch
  repair the diode carries a slave of vbn_sink plus a fixed 1.0 uA, 7.8 uA
  fast and 1.8 uA low power (4.4:1), and the schematic footnote says so.
  At the crossings MP7B keeps 0.094 V above its saturation voltage (vdss
  of the model) in low-power mode at ss_cold_hv and 0.11 V in fast mode;
  MP8B keeps 0.099 V at ff_hot_lv in low-power mode (operating points of
  the crossings run's psrr decks, schematic).

Mode shift
  With 720 um2 sinks the offset shift between modes was 0.16 mV sigma,
  because gm3/gm1 goes from 0.51 in fast mode to 0.93 in low-power mode.
  60u/24u sinks brought it to 0.10 mV.

Slices over current
  The narrow-width effect made each bias slice 0.55 to 0.58 uA instead of
  0.5 uA. The P slices are trimmed to 0.91 um and the NMOS reference diode to
  4.64 um.

vbp_cg disturbed by the kick
  The vbp_cg line follows node x through MP12's gate capacitance, which
  doubled the low-power kick tail (281 ns instead of 105 ns at tt). A 2 pF
  cap_cmim holds vbp_cg. It sat on vdd at first; it now sits on vss, the
  rail that MP12's source x follows through Cm2 (see the supply entry
  below).

Bias lines that moved apart on a mode change
  With every line fed by its own switched slices, vbp_tail reached its fast
  value in about 15 ns while vbn_sink, with 9.5 pF of sink gates and a
  4.5 uA diode, took over 3 us. The tail then exceeded both sinks, stage 1
  lost its folding current, and vref fell by about 800 mV under running
  kicks. Now one master sets vbn_sink and every PMOS line is fed by a slave
  of it, one MN3 finger cascoded like the sinks, so every current of stage 1
  follows one gate voltage. The master is a full sink copy at 41 uA, which
  brings the line (about 17 pF) within 1 mV in 0.5 us at tt. Its eight
  fast-only slices hang on a local line vpl, so their drain switching never
  steps vpp. With 10 MHz kicks from the moment speed rises, vref now dips by
  73 mV at most and kicks settle in 20 ns from 2 us on (mode_switch, tt).
  At the five sign-off corners (``make records``, runs/2026-12-25_records,
  schematic) kicks running through the rise dip vref by 70 to 76 mV and
  settle in 18.1 to 24.2 ns from 2 us on, and through the fall by 82 to
  83 mV and in 80 to 140 ns from 10 us on.

vset pushed by the input pair on a mode change
  A master at 20.5 uA left vref 3 mV high 1 us after speed rose, with vset
  1.1 mV high. When the tail current rises ninefold, the channel charge of
  the 400 um2 input pair and the fold nodes' swing through its gate-drain
  capacitance push about 90 fC into vset, which holds it only with 25 kOhm
  and 20 pF (0.5 us). The faster master moves that charge within 0.3 us of
  the edge, so vset is within 0.8 mV when the first kick comes 1 us later.
  At ss_hot that was not enough: the charge still left vset 1.3 mV high
  1.2 us after the edge and the first fast kicks took 75.2 ns
  (mode_switch, schematic). CQ, a 33 fF cap_cmim from inp to fastb, now
  takes the same charge back: fastb falls by 3.3 V as the tail rises, and
  rises as it falls. vset moves -4.7 mV at the edge, is within 0.3 mV 0.8 us
  later at tt, and switch_fast is 20.3, 21.8 and 18.0 ns at tt, ss_hot and
  ff_hot (build/w_ms, schematic). The output still leaves its static value
  by up to 104 to 142 mV about 170 ns after speed rises, while the bias
  lines move, and is back within 1 mV 0.8 us after the edge; the kicks
  start 1 us after it.

vbp_tcfc taken to ground with vbp_cg
  With MP12R stacked on the MP11R diode, moving the vbp_cg capacitor to vss
  would have dragged vbp_tcfc with it and turned MP11 into a supply path.
  The vbp_cg stack now has its own copy of MP11 (MP11G) on its own slave, so
  vbp_tcfc stays referred to vdd.

Supply ripple at the conversion clock
  Supply rejection in fast mode is 64.3 dB at 10 kHz, 27.1 dB at 1 MHz
  and 2.7 dB at 10 MHz; in low-power mode 51.5, 6.4 and -1.9 dB (psrr, tt,
  schematic). Splitting the supply into one source per device group and
  adding their answers at 10 MHz gives the paths: vref moves 0.96 V per
  volt on MP9's source, 0.82 on MP11's, 0.85 on the bias generator's, 0.62
  on the tail's and 0.15 on the output PMOS, and these cancel down to 0.73.
  The bias lines and the tail and MP11 cancel to 0.09; what is left comes
  through v1, which Cm1 holds to out above the crossover, so MP9 and the
  output PMOS see the ripple between gate and source. Three changes were
  tried on the netlist at tt (runs/2026-12-25_psrr_attempts): CCG on vss
  instead of vdd (2.72 dB fast, -0.37 dB low power), 0.5 pF from v1 to vdd
  (2.55 dB) and 0.3 pF from a to vss (2.63 dB). A fourth, Cm1 taken to the
  cascode source mb instead of v1, gave 5.2 dB. At 10 MHz the loop gain is
  about 1.2, so 20 dB needs the open-loop path from vdd to vref about 12 dB
  smaller: an output stage whose gate drive is referred to vdd at 10 MHz,
  which is a change of the architecture. CCG stays on vss, which gains
  1.5 dB in low-power mode; the stretch row psrr_fast_10m stays open in
  signoff/pending with 2.7 dB. In the supply_step bench at tt a 300 mV,
  20 ns drop of vdd moves vref by 263 mV in fast mode, back within 1 mV
  144 ns after vdd returns, and by 190 mV in low power (480 ns); with CCG
  on vdd the same drop moved it by 367 and 440 mV (schematic, build/w_tt
  and the same deck with CCG on vdd). At the five sign-off corners
  (``make records``, runs/2026-12-25_records, schematic) the drop moves
  vref by 254 to 272 mV in fast mode, back within 1 mV after 128 to
  161 ns, and by 165 to 220 mV in low power, back after 260 to 586 ns.

Kick ring in small signal
  The drawn buffer answered a kick of a tenth of the charge (plate reset to
  0.9 V) with an overshoot of 64% of its dip at tt, and 70% with 20 pF
  more on vref (runs/2026-12-26_load_range_tt_before, extracted). The ring
  is not the follower loop. It is the local loop from vref through Cm1 to
  v1, MP9, the MN10/MN13 mirror and v2 back to vref through MNO. v2 is the
  high-impedance TCFC node, so it integrates MN13's current, and seen from
  vref the loop is an inductance of about 155 nH. With the 22 pF on vref
  that resonates near 85 to 125 MHz in fast mode and near 30 MHz in low
  power, and only Cm2's path and the output PMOS damp it. A fixed 10 kOhm
  and 5 pF from v2 to ground damped it (0.14 to 0.22) but slowed the full
  kick to 37 to 42 ns in fast mode and 400 to 470 ns in low power, because
  one resistor cannot suit both modes. The damping resistor is now the
  1/gm of an NMOS diode MNSN fed from vbp_tcfc (MPSN, 8 uA fast, 0.9 uA
  low power), behind 4 pF (CSN), so it follows the mode, and Cm2 went from
  0.70 to 0.98 pF. At tt on the schematic (kick_small, top_fast, top_lp,
  runs/2026-12-26_snubber_sweep) the diode current and capacitor gave:

  ==========  =====  ================  ================
  bias, C     ratio  fast settle (ns)  low power (ns)
  ==========  =====  ================  ================
  4 uA, 2 pF  0.29   28.4              149
  4 uA, 4 pF  0.28   28.8              151
  8 uA, 1 pF  0.23   48.6              136
  8 uA, 2 pF  0.18   31.4              159
  8 uA, 4 pF  0.16   34.4              174
  16 uA, 1 pF 0.32   51.4              261
  16 uA, 2 pF 0.27   63.8              327
  ==========  =====  ================  ================

  8 uA and 4 pF is kept. The full kick's own overshoot fell from 34 mV to
  about 14 mV, which the follower then removes at its own bandwidth, so
  fast settling went from 18 to 33 ns at tt. On the extracted buffer the
  small kick's ratio is 0.195 to 0.228 over the five corners, the worst at
  ff_cold, and fast settling 26.4 to 42.5 ns (runs/2026-12-26_buffer_repair).

Folding current on a steered pair
  The sinks carried 41 uA against a 40 uA tail, so a fully steered pair
  cut one fold cascode off. The tail is now 30 uA (MP0R 9.07u against
  MP0's 40u at the same slave current), the sinks 42 uA, a ratio of 1.36
  at every corner (stab, extracted, runs/2026-12-26_buffer_repair). MP0
  sits under a cascode MP0C on vbp_casc, and its replica MP0R under
  MP0CR, with MP0R's gate on MP0CR's drain, so the replica works at MP0's
  source-drain voltage (0.33 V at tt, 0.09 V above its saturation
  voltage, from an operating point of the schematic). The total current of stage 1 is
  twice the sink current whatever the tail, so the smaller tail saves
  nothing on the supply. Noise stays at 13.3 uVrms at tt (same run).

Fold cascodes cut at the rising edge
  The ratio alone does not keep the fold cascodes on through a mode change.
  When speed rises, both fold nodes jump by about 0.15 V within 10 ns of
  the edge and MN5A and MN5B carry under 0.1 uA for about 20 ns, before
  the sinks have moved. The jump follows the slope of vbn_sink, and a full
  sink as master doubles that slope, so the least fold current was 0.6%
  of its rest before the repair and 0.9% with the new tail and a full
  master. A master of half a sink gives 20.4% at tt, a third 37%, but the
  slower line then leaves vref 2.4 mV high 1 us after the edge at ss_hot
  and switch_fast went to 68.7 ns (third: 75 ns at tt). A filter on
  vbn_casc, a smaller CQ and a feed-forward capacitor from fast to vbn_sink
  were tried (runs/2026-12-26_fold_attempts). vbn_casc now comes from its
  own stack at a fixed 5 uA, so the cascode gates no longer step with the
  master's current. With the half master that gives switch_fast 38.2 ns at
  tt and 56.5 ns at ss_hot and a least fold current of 18.9% at the rise
  and 36.3% at the fall on the schematic. The extracted buffer does better:
  at least 30.1% at the rise and 43.1% at the fall over 10 mismatch
  samples at tt (``make fold-mismatch``, runs/2026-12-26_fold_mismatch),
  and 24.1 to 36.8% and 26.3 to 54.8% over the five corners with no
  mismatch (sign-off run). The supply step still cuts a fold cascode to
  2.6 to 3.5% of its rest, because the 300 mV drop moves vref by about
  250 mV; capacitors from the PMOS bias lines to vdd made that worse.

Bias master at half a sink
  The master copied a whole sink, so its 41 uA flowed only to set a gate.
  It is now half a sink (20.5 uA fast). The supply current in fast mode is
  0.802 mA at tt against 0.804 mA (runs/2026-12-26_buffer_repair and
  runs/2026-12-26_model, extracted), because the snubber takes 8 uA and
  the cascode line 5 uA of the 20.5 uA saved.

Layout
------

The first drawn buffer
  The first cut of layout/buffer.py placed every row from the left edge,
  with the second stage's rows far from the output stage and the tracks
  0.6 um apart in the order of the nets' spines, where a lay beside v2. It
  passed DRC and LVS, but its tracks ran up to 200 um to the spines on the
  right: the extraction put 98 fF on a (10 fF estimated), 120 fF on v2,
  241 fF on v1 and 190 fF on each fold node, and a, which MN13 amplifies
  into v2, was coupled to v2 along the whole run. In stab at tt with the
  extracted buffer the Miller loop's margin fell from 51.8 to 33.0 deg in
  fast mode (gain margin 9.5 dB, against 10 asked by loop_gm) and the
  follower's gain margin from 17.0 to 10.8 dB, and top_fast settled in
  48.1 ns instead of 20.3. The rows are now right-aligned on the spines,
  the second stage sits at the right end of two adjacent rows between the
  mirror and the output stage, the nets of the second stage have the
  nearest spines, a rail track lies between a and v2, and tracks are 1 um
  apart. The extraction then gives 22 fF on a, 42 fF on v2, 127 fF on v1
  and 140 fF on the fold nodes, and at tt the Miller loop's margin is
  52.4 deg, loop_gm 15.7 dB and fast settling 18.1 ns
  (runs/2026-12-25_layout, first_cut.txt and second_cut_tt.txt).

Every finger a transistor
  Magic's netlist of the drawn buffer has a transistor for every finger,
  298 in all against 18 devices in the schematic. With it the whole
  sign-off took 171 CPU minutes instead of 99 on the schematics (1,393 s
  for the rows on 8 cores, runs/2026-12-25_layout/signoff_magic_netlist),
  which would have put CI near 29 minutes. Every operating point is slower
  too, since the matrix is larger: trim took 33 CPU minutes instead of 17.
  scripts/merge_fingers.py now joins parallel fingers of the same size
  before the whole reference simulates the buffer; signoff matches the
  joined netlist against the schematic again and checks that it keeps
  Magic's capacitance. The same layout then took 103 CPU minutes (838 s,
  signoff_joined_netlist), and at tt the two netlists differ by at most
  0.3 deg in stab and 0.1 ns in fast settling (merged_tt.txt).

Benches
-------

Loop gain by division
  The first double-injection formula divided by the current into the
  driven side, which is exactly zero at low frequency when that side is a
  gate. T is now written out without any division by v(b) or that current.

Loop check at 1 kHz
  The first loop check asked for a real, positive T at 1 kHz. The buffer's
  dominant pole lies below 1 kHz, so T there was mostly imaginary, and in
  low-power mode its real part was negative; stab printed nothing. The
  sweep now starts at 10 mHz, below every dominant pole, and the check asks
  for |T| above 1 with a phase within 30 degrees of zero there.

Failed control lines keep old values
  In ngspice's control language a line that fails on a missing vector is
  skipped, so a flag set to 1 first and cleared on a failed check stays 1
  when the check itself cannot run. Every check now sets its flag only on
  success, and loops count the cases that passed.

Vectors do not survive an analysis
  Each analysis opens a new plot, and a vector made with let in one plot is
  not seen from the next. Results that span analyses are made in the const
  plot before the first analysis and written with the const. prefix; loop
  counters are shell variables.

Trim codes as a sweep or a transient
  Two ways to save the 64 operating points of the trim bench were tried. A
  DC sweep over the codes, each point starting from the one before, fell
  back to gmin stepping at nearly every code change and failed mid-sweep
  at ss_cold. A transient stepping through the codes in Gray order stopped
  with a time step too small at a bandgap npn as a DAC element switched in,
  with 50 ns and with 1 us pin edges, and with trap, looser abstol or gmin.
  The trim bench computes a fresh operating point for every code.

Transient operating point too short
  When Newton, gmin and source stepping all fail, ngspice falls back to a
  transient operating point of 10 us. That ends before the bandgap and the
  trim DAC have settled: top_lp at ss_cold once started from vref at 2.2 V
  and printed nothing. The fallback now runs 300 us ([spice] init in the
  sign-off configuration), which gave vref 1.0037 V in that case.

Kick seen by the dip
  The kick analysis first asked for a 50 mV dip to count a kick. The buffer
  answers within the switch's edge, so the dip is 42 to 50 mV, not the 91 mV
  of bare charge sharing, and top_fast printed nothing at tt, ss_hot and
  ff_hot. A kick now counts when the sampling plate went from ground to
  vref and vref dipped by at least 10 mV.

A stalled reference takes minutes to sweep
  With the bandgap held at zero current, each of the trim bench's 64
  operating points needed gmin stepping, and the run passed 17 minutes.
  trim, bgstab and stab now check the state at their first operating point
  and do not sweep a reference that is not running.

Benches over their time
  In the first crossings run, with eight ngspice runs on eight cores,
  stab (10 operating points and AC sweeps since the loops are broken one
  at a time) ran past its 5 minutes at four crossings, and mode_switch
  (two operating points and four transients, 14 CPU minutes) past its 15
  at six. stab now has 10 minutes. mode_switch runs in parts: part 1 the
  rise with its 1 us gap (row switch_fast), part 2 the fall with its
  10 us gap (row switch_lp), side by side, and parts 3 and 4 the kicks
  running through each edge, which carry no row and are recorded by
  ``make records`` with the supply step, outside CI.

Latches not compared with their pins
  Only the trim bench compared the shifters' outputs with its code, and
  only t[4:0]. A transient operating point can leave a latch against its
  pin, which moves vref by a few trim steps at most and passes the window on
  vref. Every bench now compares fast, fastb, t[4:0] and tb[4:0] with the
  pins (benches/shifters.inc), over the measured window in top_fast, top_lp
  and startup and over the whole temperature sweep in tc. The trim[0] latch
  held against its pin (tests/cases/shifter_stuck.spice) is refused by
  every bench.

64 operating points a sample
  With one operating point per code in both modes, the trim bench took 4.1
  to 4.2 minutes a sample at tt and 123 of the 164 CPU minutes of the first
  sign-off run. The elements' currents add on R_out, so code 0 and the five
  single bits in both modes predict every code. The bench now simulates
  those 12 points, then the predicted code, then the neighbours of the best
  code so far until the best code has both neighbours simulated: 12 to 16
  points. Each of the 31 steps is one of five sums of element steps (0 to
  1, 1 to 2, 3 to 4, 7 to 8 and -1 to 0), so the steps and the window come
  from the element runs. In the sign-off run of runs/2026-12-25_repairs the
  30 trim runs took 68 CPU minutes (at most 4.2 minutes each, eight runs
  sharing eight cores), against 123 before; with the generated starting
  guess (below) they took 17 in runs/2026-12-25_nodeset. The full 32-code
  sweep (``make trim-sweep``, runs/2026-12-25_trim_sweep_tt, tt, the same
  ten samples) chose the same code with the same error at every sample;
  the search's window came out at most 0.036 mV below the sweep's, since
  it takes the steps from the five elements. The first sweep run had timed
  out at 10 minutes a sample beside the crossings run
  (runs/2026-12-25_trim_sweep_tt_timed_out); with the guess the sweep took
  31 CPU minutes for the ten samples.

Cold starts that did not converge
  The trim bench starts every code from nothing. In the first sign-off run
  after the bias repairs three of its 30 runs were void: at one code (8 or
  31, fast mode) Newton, gmin and source stepping stalled and the transient
  fallback stopped on a time step too small, once at node speed and once in
  a bandgap npn. Elsewhere the fallback ended on a wrong state (at tt
  sample 1, code 16, vref at 1.000 V instead of 0.960 V, a trim latch
  against its pin), which the state check refused. Two causes: the speed
  pin's source carried both the step of mode_switch and the DC value that
  trim sets with alter, and the fallback stepped every supply at once. The
  pin is now a DC source with the step in series (benches/pins.spice), and
  a 100 us supply ramp in the fallback, as the startup bench has, took the
  failing case (tt sample 10, code 8, fast mode) to 1.0197 V. With the ramp
  one case still failed (tt sample 1, code 1, fast mode,
  in a bandgap npn). The trim bench now gives Newton the running state as
  a nodeset (vbg, ve, vset, vref near nominal), and both cases converge by
  gmin stepping (1.0025 V and 1.0197 V). The same nodeset in vref and tc
  made vref's tt sample 23 fail in the fallback (a bandgap npn again), where
  the plain cold start had converged, so those two benches start cold. The
  supply ramp in the fallback then made vref at ff_cold and ff_hot fail in
  the same npn; without the ramp (and with rshunt) all 45 vref runs
  converge, so the fallback steps the supplies again.
  rshunt=1e13 in the sign-off's spice options (0.1 pA per volt from every
  node, below a junction's leakage) lets gmin stepping converge at most of
  the cold corners' operating points, which reached the fallback before.
  The generated guess (below, "Every operating point stepped gmin") has
  since replaced the four-node nodeset in trim.

Transient fallbacks left
  In the sign-off run of commit 396d199 (runs/2026-12-25_repairs) signoff
  noted the transient fallback in vref (the four outer corners and tt
  sample 40),
  trim (ss_cold samples and one at ff_hot), tc (three tt samples) and
  bgstab (ss_cold); tc's sample 19, which only the stretch row tc_mismatch
  uses, did not converge at all. Each of the others passed its state
  check after the fallback, the level shifters against their pins
  included, so its figures come from the running state. The cause was the
  cold start of the whole reference; the generated starting guess below
  removed every one of them.

Every operating point stepped gmin
  Every operating point of the whole reference started from zero, and
  Newton alone never converged: ngspice stepped gmin at each one, about
  2,400 iterations and 6 s at tt, 8 s at ss_cold, and the cold corners
  and some mismatch draws went on to the transient fallback. trim needs
  12 to 19 operating points a sample, stab 20 (each AC sweep computes its
  own), bgstab 7; these ops were half of the sign-off's 210 CPU minutes.
  A guess for a few nodes (vbg, ve, vset, vref) did not help, nor one for
  every node but the level shifters, nor one for the level shifters
  alone: Newton converged in about 20 iterations only from a guess for
  every node. The guess is now generated. ``make nodeset`` runs the bench
  nodeset (fast mode at code 0 and with each bit alone, low power at code
  0, cold starts) at tt, ss_cold and ff_cold, and scripts/nodeset.py writes
  each node's guess as a quadratic in vdd plus terms in speed and the five
  trim bits (spice/nodeset.inc, and nodeset_open.inc for stab, both
  committed). The params of benches/pins.spice set it, so trim now sets
  each code with alterparam and reset instead of alter. The hot corners
  take the cold corner's guess at the same supply, from which they
  converged; at the five DAC nodes where the bits do not add (the idle
  detector drives them to a rail) the guess stays within the range of the
  simulated states. Two guesses broke what they should have helped. With
  a guess on both ends of a voltage source (stab's injection sources),
  gmin stepping and the transient fallback failed at ff_cold, where the
  cold start had converged; the guess goes on one end only, and the
  bandgap's loop probe Vloop keeps none on lp_a. A guess on the sampling
  plate (xadc.top) was needed in the benches where the hold keeps it on
  vref (ss_cold), and made stab fail at tt while both ends of its
  sources still had guesses; stab has none there. In the
  sign-off run of runs/2026-12-25_nodeset (schematic) no operating point
  reached the transient fallback. Every one converged by Newton alone
  except three points of each of tc's temperature sweeps and the
  zero-supply start of startup at ff_hot (a bench that takes no guess),
  which stepped gmin. All 20 of tc's mismatch samples converged (5.7 to
  19.3 ppm/C), and the sign-off took 99 CPU minutes instead of 210: trim
  17 instead of 68, stab 6 instead of 18, bgstab 6 instead of 19, vref 1.6
  instead of 9.3. Figures moved by the operating point's tolerance at most
  (stab at tt: pm_fast 68.96 and 68.98 deg in two runs). A poor guess
  costs time, not figures: Newton fails from it and ngspice steps gmin,
  and where that fails as well the run gives no figure, which fails its
  row. The zero-state and stuck-shifter cases are still refused by every
  bench. A change to a cell calls for ``make nodeset`` again.

A reset drops the device currents from the save list
  After alterparam and reset, a transient saves no device current that
  was on the save list, and ngspice then evaluates @n...[ids] as the single
  operating-point value, so the least fold current read 100% throughout.
  A save after the reset starts a new list, so mode_switch and supply_step
  give the whole list after each reset, and fold.inc refuses a current
  that is not a trace of the run.

Every kick judged
  The settling benches judged the first kick and the last eight of twenty,
  so a tail that peaked in kicks 2 to 12 went unseen. kick_loop.inc and the
  model's settle.py now judge every kick; the tests plant a slow follower
  around the fifth kick.

Real-number model
-----------------

A linear model that settled early
  The first model was the buffer's closed-loop output admittance alone,
  fitted from AC. On a kick a tenth the size (the plate reset to 0.9 V) it
  followed the transistors within a few percent, but on a full kick it
  recovered about 2 ns early at tt and overshot 28 mV against 34 mV. A
  current pulse out of vref showed why: the buffer's vss current fell from
  598 to 148 uA within 3 ns, so MNO had turned off, and only the slow v1
  path could add more current. The admittance is now split into the path
  through MNO, which stops at its quiescent current, and the rest. At tt
  the model then settles in 17.6 ns against the transistors' 18.1 ns. A
  limit on the input pair's drive instead (a tanh of the error through the
  forward transadmittance) moved the response by less than 1 mV.

A model too slow for its records
  With a path each of its own, four filter sets of 8 to 10 sections,
  Icarus spent about 170 us on each 10 ps step, so 10,000 kicks would have
  taken hours. The two paths of a mode now share their poles (one vector
  fit of both), a mode that has handed over rests with its sections at
  zero, and the step is 20 ps, which moves fast settling by 0.1 ns against
  10 ps at tt. The records run in eight jobs with 50 warm-up kicks each.

Unknown pins in Icarus
  Icarus 13 reports $isunknown({speed, trim}) as true for known values, so
  the model stopped at its first step. It tests the reduction XOR of the
  pins against x instead, which an x or a z on any pin makes unknown.

A fault that moved no row
  The planned circuit fault, Cm1 ten times too large, leaves fast settling
  at 16.9 to 24.8 ns on the model and 17.9 to 24.8 ns on the transistors
  over the five corners, so the model's row would not catch it. The kick
  is taken up by the output stage's local loops, which a larger Cm1 only
  makes stronger, while the follower's crossover falls from 12 to 1.9 MHz.
  Cm2 ten times too large still settles within 60 ns (31.8 to 53.3 ns on
  the model). The planted fault is Cm2 at a tenth of its value, after
  which every kick rings through its vref phase on the model and on the
  transistors (runs/2026-12-26_fault_trials).

A fault that the snubber absorbed
  With the snubber on v2, Cm2 at a tenth of its value no longer rings
  through the vref phase: the transistors settle in 36 ns and the model in
  38.7 ns at tt, so model_settle no longer caught it. That slip now shows
  in the small kick, 0.48 to 0.55 of the dip over the corners, and
  fault_cm2 is judged by kick_overshoot. The model's planted fault is Cm1
  at a tenth, after which the transistors and the model ring through the
  whole vref phase (75.2 and 75.0 ns) at every corner
  (runs/2026-12-26_buffer_repair, ci_c514651.txt).

Open deviations from the plan
-----------------------------

These are departures of the first complete reference from the plan's design
targets. None of them is a limit of the specification, and every row is
still judged as the specification writes it.

Buffer crossover below 25 MHz
  The plan asks for a loop crossover of at least 25 MHz in fast mode (2.5
  MHz in low-power mode) at the slowest corner. The buffer crosses at 9.5 to
  15 MHz (1.5 to 2.5 MHz), with 67 to 70 degrees. The flicker budget sets a
  large stage-1 mirror whose pole sits near 1 MHz, and above it only half of
  gm1 drives v1. Settling still lands at 19 ns at tt in the whole reference
  (top_fast), because Cm1 and Cm2 pass the kick charge to the output stage
  within a few nanoseconds. Reaching 25 MHz would take about twice the
  stage-1 current.

Buffer devices are not sliced
  Only the bias generator switches slices, so its own devices keep their
  current density in both modes. The buffer's devices keep their sizes, and
  their density changes 9:1 with the bias, as the replica diodes' does.
  Switching off slices of a matched device would change which transistors
  set the offset. The mode shift measured on the buffer alone is 0.07 to
  0.10 mV sigma, inside the plan's 0.2 mV.

Output quiescent current
  The replica holds the output current within 1% of its ratio to the
  TCFC branch, but the absolute current follows the PTAT bias and the rppd
  corner (-25% to +28% over corners), so the plan's +-15% is not met.

Scaling noise at the extreme codes
  The scaling stage's own noise is 6.74 uVrms at code 00000 and 7.00 to
  7.10 uVrms at the extreme codes, just over its 7 uVrms share.

Trim window over mismatch samples
---------------------------------

The window is mostly the mode shift
  Over 200 mismatch samples at tt the trim window (largest step plus the
  absolute mode shift) was 2.609 mV on average with 0.071 mV of sigma, and
  2.917 mV at worst, at sample 16 (runs/2026-12-26_trim_attempts, before,
  buffer extracted, other cells schematic). The samples point to the mode
  shift, not to the DAC's elements. The absolute mode shift had 0.067 mV
  of sigma and reached 0.41 mV, while the largest step had 0.019 mV
  (2.524 mV on average, at most 2.589 mV), and the shift carried 88% of
  the window's variance. The shift is read at code 00000, where no DAC
  current flows. With sample 16's draw in a development deck, vset moved
  by less than 1 nV between the modes and vref by 0.41 mV, so the shift is
  the buffer's offset changing with its bias, and sample 16 would be at
  2.91 mV even with ideal 2.50 mV steps. Among the steps, the -1 to 0
  step, where every bit toggles, varied most (0.051 mV of sigma about the
  LSB, and 0.017 mV low on average), then the 7 to 8 step (0.022 mV). The
  LSB itself varied by 0.35% and moved every step together. It correlates
  with the untrimmed vref at 0.55, because each unit is a fixed share of
  I_Z. The step figures come from development decks on 35 of the samples
  with the same netlists, in fast mode (attempts.txt in the same run).

DAC units sized for the width error
  For a 1.5u x 120u unit the kit's mismatch figures give 0.20% of its
  current from the 3 nm width error and about 0.09% from the threshold,
  and a unit measured 0.18%. The line and element units are now 3u x 240u,
  at the same W/L and overdrive, the 5:2 NMOS mirror 4u x 240u, and the
  sign element's sink 20u x 200u on 2u x 1440u rppd at the same 187 kOhm.
  No count changed, so every sample keeps its draw and the runs compare
  sample by sample. In the development deck a single unit's spread halved
  (0.0046 to 0.0023 mV), the -1 to 0 step's went to 0.025 mV and the LSB's
  to 0.30%. A larger MR (10u x 8u) took the LSB's sigma to 0.27%, but at
  l = 8u against the Z copies' 4u it also took the LSB 0.9% low, which
  would shrink the trim range, so MR stays at 5u x 4u. Over the same 200
  samples (``make trim-200``, runs/2026-12-26_trim_200_drawn_buffer) the largest step
  is now 2.512 mV on average with 0.011 mV of sigma and at most 2.545 mV,
  and the window 2.597 mV on average with 0.069 mV of sigma. Two samples
  stay above 2.8 mV: sample 16 at 2.920 mV (mode shift +0.411 mV) and
  sample 115 at 2.804 mV (mode shift -0.284 mV, and every step between
  2.506 and 2.520 mV because its untrimmed vref is 6.3 mV high). Both are
  set by the mode shift, which only the buffer can make smaller. With
  steps near 2.52 mV a window within 2.8 mV needs a shift within about
  0.28 mV at every sample, against a sigma of 0.107 mV now.

Operating points too loose for the steps
  The trim bench takes every step as a difference of operating points
  2.5 mV apart. At the reltol of 1e-4 in the sign-off configuration,
  Newton may stop up to 100 uV from the solution at 1 V. Against the same
  development decks at reltol 1e-7, single steps were off by up to
  0.032 mV with the old sizes and by up to 0.164 mV with the new ones,
  which put one sample's largest step at 2.638 mV instead of 2.514 mV. The
  trim bench now sets reltol=1e-6 for itself, which gave that sample's
  steps to every printed digit of the 1e-7 run. Its 200 runs took 60.0 CPU
  minutes, against 64.4 before.
