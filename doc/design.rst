blaref design
=============

blaref makes 1.000 V for an ADC reference from an npn13G2 bandgap. The
bandgap's zero-tempco current I_Z (of the form VBG/R_Z) is copied into a
resistor of the same kind, which sets vset = 1.000 V with the resistor's
tempco cancelled. A unity-gain TCFC buffer copies vset onto vref, where the
20 pF decap and the ADC's sampling capacitor hang. The speed pin scales the
buffer's bias about 9:1 between fast and low-power mode.

Interfaces between blocks
-------------------------

The bandgap hands its currents to the other blocks as PMOS mirror gates.
Every copy is built from the same unit as the bandgap's own reference
devices, as separate instances:

.. list-table::
   :header-rows: 1

   * - line
     - unit
     - current at tt
   * - vpz
     - sg13_hv_pmos w=20u l=4u ng=2, source to vdd through rppd w=1u l=160u
       (41.7 kOhm, 0.42 V at 10 uA)
     - I_Z = 10.0 uA, VBG/R_Z with R_Z in rppd, so I_Z times an rppd is flat
   * - vpp
     - sg13_hv_pmos w=10u l=2u, source at vdd
     - I_P = 5.0 uA, PTAT

Both lines are part of the bandgap loop, so the other blocks keep their load
on each under 4 pF (scaling puts about 0.8 pF on vpz, biasgen 0.1 pF on vpp).
The buffer's bias nets come from biasgen and are named for the devices they
bias: vbp_tail, vbn_sink, vbn_casc, vbp_casc, vbp_tcfc and vbp_cg.

Bandgap
-------

A Brokaw pair is the error amplifier's input: 48 npn13G2 of one emitter at
30 uA against 108 of ten emitters at 15 uA, a current-density ratio of 45,
so G = (VBG - VBE)/dVBE is 3.8. The kit draws a 10% emitter-area error for
each instance, which is why each side has that many separate instances.
The loads are degenerated PMOS units at a 2:1 ratio, behind NMOS cascodes
whose gates are referred to a 0.92 V tap of the output divider, so every npn
sees well under 1 V collector-emitter whatever the supply does (0.59 V is
the most seen in a start-up at tt).

The mirror output drives three Z units onto vbg through a 0 V loop probe
(Vloop, lp_a to lp_b), where the bgstab bench breaks the loop. vbg sits at
1.035 V, the flat point of I_Z times an rppd with this kit's npn model. The
start-up pulls the drive gate low whenever the PTAT copy is missing, not
only at power-up, and a trickle feeds the bases during the ramp. The npn
instances run with selft=0: at 15 to 30 uA a device heats by millikelvins,
and with self-heating on the model stalls at zero current when cold. The
common-emitter net ve carries the core current times R2 and is what every
bench's state check reads (0.383 V at tt).

Scaling stage and trim
----------------------

Four Z units drive 40 uA into R_out = 25.0 kOhm of rppd, so vset =
4 I_Z R_out. Their 0.42 V of degeneration divides their own threshold
mismatch down before it reaches vset. The trim DAC is two's complement at
2.5 mV per LSB (0.1 uA, I_Z/100): bits 0 to 3 switch PMOS units into vset,
and the sign bit sinks 16 units out of it through a degenerated NMOS
mirror sized for the -1 to 0 step. At code 00000 no DAC current reaches
vset. Four 5.0 pF cap_cmim plates on vset hold it against the kickback of
the buffer's input pair.

Every line of the DAC is biased at every code, so a code that arrives with
the supply up (dvdd returning, or a tester's first write) only moves
switches. Each element is steered rather than switched off: into vset when
its bit is set, and otherwise onto vref through MPARK, a switch with an
NMOS and a PMOS half so that the drain follows vref even while vref runs
up near vdd at power-up. The buffer holds vref
within millivolts of vset, so the element's drain hardly moves when its bit
changes and dumps no charge into vset. The sign mirror is always fed by its
16 units, and its sink MSS draws from vset for negative codes and from vref
otherwise. At code 00000 no DAC current reaches vset, and the microamps
that the DAC moves on vref are nothing to the buffer's output stage. The
DAC draws 10.7 uA at every code (MR's 2.5 uA, the line's 1.0 uA, MF's
2.5 uA, the 31 elements' 3.1 uA and the sign sink's 1.6 uA), so the stage
draws 50.7 uA, 0.7 uA over its share of the supply budget in the plan.

The PMOS line vpd carries the gates of 41 units of 3u x 240u, about
100 pF. A unit at 0.1 uA has 0.25 uS of gm against 2.4 pF, so the line
cannot be fast on its own: as a plain diode fed with 1 uA it slewed for
about 100 us after power-up and then settled with a time constant near
40 us. Instead, MPD senses the line's current against MNO's 1.0 uA at
pds, and the follower MF drives vpd from pds. MF pulls the line down with
whatever current it takes, and the loop settles at its own crossover near
10 kHz. The crossover has to stay below the right-half-plane zero of the
long units (their drain charge follows the gate, gm over Cdg near 50 kHz),
which is what CL0 and CL1 (40 pF on pds together) are for. The pair also
divides vdd as it ramps, so pds starts close to its final value and vpd
comes to the line from above, where MF is strong. CL0 returns to vss, so
supply ripple moves the line current, and with a trim code set supply
rejection at 10 kHz falls below 50 dB at most codes. MF has its well on its
source, which keeps pds above MNO's saturation at 3.0 V. The loop's
margins are held by dacstab, at the probe Vdloop.

Buffer and bias generator
-------------------------

The buffer follows "Design procedure for optimizing CMOS low noise
operational amplifiers" (section 3.2), sized noise first. Stage 1 is a
folded cascode with a 400u/1u PMOS pair, whose area sets the flicker, on a
large PMOS mirror. Its tail is 30 uA in fast mode against 42 uA in each
sink, so a pair steered fully still leaves both fold cascodes conducting,
and the tail MP0 sits under a cascode MP0C. Stage 2 carries the TCFC
feedback: the common-gate device MP12 passes the current of Cm2 (0.98 pF)
from the output into v2. The push-pull output stage is 48 PMOS units driven
from v1 (the feed-forward) and an NMOS driven from v2, with Cm1 (2.0 pF,
about four times the gate load on v1) from the output to v1. A replica of
one output unit and a 1:6 mirror set the output current to eight times the
TCFC branch (450 uA at tt in fast mode).

The loop from vref through Cm1, v1, the replica and mirror to v2 and back
through the output NMOS looks inductive from vref and rings with the 22 pF.
A snubber damps it: 4 pF (CSN) from v2 into an NMOS diode (MNSN) fed from
vbp_tcfc, so its resistance, about 8 kOhm in fast mode, follows the mode
with the rest of the bias.

The bias generator has one master, half a sink. An always-on slice on vpp
and eight fast-only slices on a local line vpl (so their switching does
not step vpp) set vbn_sink with 20.5 uA in fast mode and 2.3 uA in low
power. Every PMOS bias line (vbp_tail, vbp_tcfc, vbp_cg, vbp_casc) is fed
by a slave on vbn_sink, one MN3 finger cascoded like the sinks, so every
current of stage 1 follows one gate voltage when the speed pin changes.
Each bias net ends in a replica diode of the device it biases. The tail's
replica MP0R has its own cascode, with its gate on the cascode's drain, so
it works at MP0's source-drain voltage. vbp_cg has its own copy of MP11, so
that its 2 pF (CCG) can sit on vss, the rail that MP12's source x follows
through Cm2, while vbp_tcfc stays a diode to vdd. vbn_casc comes from its
own stack at a fixed 5 uA and does not move with the mode. A 33 fF
cap_cmim (CQ) from inp to fastb takes back the charge that the input pair
pushes into vset when its tail steps 9:1.

Layout of the buffer
--------------------

The buffer is the drawn core (layout/buffer.py, ``make layout``). The
script places the kit's PCells one at a time and writes
build/gds/buffer.gds, which is not committed. Each line of transistors is a
row with a contacted poly bar under every device, a tap strip below it (an
ntap above it too for PMOS, whose 25 um mirror fingers would otherwise sit
more than 20 um from a well tie, and a ptap above NMOS fingers that reach
more than 18 um from the strip below), a gate channel below and a
source/drain channel above. A channel is a set of Metal3 tracks, one a
net. Metal2 drops join every source/drain stripe and every gate bar to its
track, and each net has one Metal4 spine at the right edge that joins its
tracks across the rows. No two drops share an x in a channel, so no net can
short another.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - rows, bottom up
     - placement
   * - sinks MN3A/B, two rows
     - six 10u/24u units a side, ABABAB over BABABA (common centroid), a
       dummy at each row end
   * - pair MP1A/B, two rows, own NWell on tail
     - four units of ten 10u/1u fingers a side, ABBA over BAAB, dummies on
       tail at the row ends; every unit's gate bar drops at its centre to
       the inn or inp track of the gate channel below, and the second row
       has inn's track below inp's
   * - mirror MP7A/B, two rows
     - four units of two 25u/14u fingers a side, ABBA over BAAB, dummies
   * - MP0, MP0C, MP8A/B, MP9, MP11, MP12, MPSN
     - MP0C beside MP0, joined on tc; the cascodes MP8 interdigitated ABAB
       BABA; MPSN at the right end, nearest the v2d spine
   * - MN5A/B, MN10, MN13
     - the cascodes MN5 interdigitated ABABAB BABABA
   * - MNSN, MNO, then the 48 output units in two rows
     - beside the out, vdd and vss spines, whose tracks and spines are 2 um
       wide for the kicks
   * - CQ
     - left of the first pair row, on its inp track; the bottom plate drops
       past the pair's gate channel to a fastb track in the channel below
   * - CCG, Cm2, Cm1
     - left of the second stage, on tracks of the channel above the mirror
   * - CSN
     - left of MNO and the output PMOS, on the v2 and v2d tracks of MNO's
       gate channel

The rows are right-aligned on the spines. The second stage (MP9, MP11,
MP12, MN10, MN13) sits at the right end of two adjacent rows between the
mirror and the output stage, its nets' spines are the nearest, and a rail
track lies between a and v2. The first cut ran every row from the left
edge, and the extra load on a, v2 and v1 cut the Miller loop's margin to
33 deg (design notes, "The first drawn buffer").

Every capacitor has its top plate on the schematic's first net, joined
through TopMetal1 and TopVia1, and no wire runs across a plate. A line of
capacitors ends 3 um left of the rows beside it, so the last one in the
list has the shortest tracks. The script stops if a line does not fit
beside its rows or if a plate is under 4 um, where the top plate's Metal5
island would run into the bottom plate's tab. The capacitors' sizes, the
number of CSN plates and the snubber transistors' sizes are each set on one
line of the script.

The inputs are drawn alike. In each pair channel the inp and inn tracks
start at the same x, and the second row swaps their order, so over the two
rows inp and inn have tracks of the same length, the same neighbours and as
many drops crossing the other's track. CQ sits beside the pair and takes
its fastb track from the channel below the pair, so fastb runs beside no
input track. In the first drawn buffer CQ sat among the other capacitors,
and its long track gave inp 126 fF of wiring against 89 fF on inn.

signoff checks the layout in signoff/buffer.toml: the kit's DRC, LVS with
Magic and netgen, and capacitance extraction, after which the extracted
netlist replaces the schematic in every whole-reference bench. Magic writes
every finger as a transistor of its own (305 of them, against 21
transistors in the schematic), which made the whole sign-off 1.7 times
slower.
scripts/merge_fingers.py joins the fingers that share model, terminals,
length and width into one device with ng fingers and the summed junction
areas, drops the dummies and keeps every capacitor; signoff/blaref.toml
simulates that netlist, which signoff matches against the schematic
again. At tt it moves stab's margins by at most 0.3 deg and fast settling
from 18.08 to 18.17 ns against Magic's own netlist
(runs/2026-12-25_layout, merged_tt.txt); signoff/buffer.toml keeps
Magic's.

The bench bufstab runs the buffer alone as a follower with 22 pF, its bias
from the biasgen and bandgap cells and vset through two rppd that stand for
the scaling stage's 25 kOhm, and prints the worse mode's phase margin. Our
own script layout/rules.py measures LU.b (largest distance from N+ outside a
well to a substrate tie, at most 20 um) and the spacing beside wide metal
(M1.e, Mn.e, M1.f, Mn.f, and the TopMetal2 rule), and prints the worst of
each.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - figure (runs/2026-12-26_layout_snubber, extracted layout)
     - value
   * - size
     - 247.9 um x 353.6 um, 87,672 um2 (buffer.txt)
   * - extracted wiring capacitance
     - 2,228 fF in all; v1 133 fF, v2 69 fF, v2d 67 fF, a 23 fF, x 23 fF,
       fa 143 fF, fb 140 fF, tail 228 fF, tc 26 fF, out 230 fF, inp 96.8 fF,
       inn 93.7 fF (doc/wiring.txt, written by ``make plots``)
   * - LU.b, worst distance to a substrate tie
     - 11.4 um, at most 20 (rules.txt)
   * - space beside wide metal
     - Metal1 0.97 um, Metal3 1.00 um, Metal4 0.80 um, Metal5 1.40 um;
       no wide Metal2, and no line wider than 10 um within 2 um of another
       (rules.txt)
   * - buffer_pm, extracted, worse mode
     - 60.4 deg at ss_cold to 63.3 deg at ff_hot, at least 45 (buffer.txt)

The schematic carries no estimated wire loads any more: the extraction has
the real ones.

Real-number model
-----------------

model/blaref.sv models the reference as the transistors show it at one
corner, with the IP's pins (speed, trim[4:0], vref as a real) and a kick
port, i_load, the current that the ADC's sampling network draws from vref.
Every parameter comes from block simulations at the same corner, which the
model bench runs and model/fit.py reduces to model/blaref_params.svh. The
model steps every 20 ps.

vref is the decap node. The buffer is its closed-loop output admittance
Y(s), the current it returns per volt of error e = vtarget - vref, with
vtarget the static vref of the pins' mode and code::

    C dvref/dt = min(Y_N(s) e, I_q) + max(Y_P(s) e, -I_q) - i_load
    vtarget    = vset0 + sum of the trim bits' steps + offset(mode)

Y_N is the part that flows through the sink device MNO and Y_P the rest, so
that Y_N + Y_P is the whole admittance. Below the loop bandwidth about 97%
of the output current flows through MNO. A kick asks the buffer to source,
which MNO can do only down to zero current, so Y_N stops at its quiescent
current I_q. Beyond that only the output PMOS can add current, and it
follows v1, which is slow. This limit is what slows a full kick: at tt a
small kick (the plate reset to 0.9 V) recovers as the linear Y(s) predicts,
while a full one takes 2 ns longer and overshoots more, and with the limit
the model follows the full kick within 3 mV. The limit also sets the slew
rate, I_q over the 22 pF (20 V/us in fast mode at tt, 2.1 V/us in low
power). The path states keep integrating while a path is held at its limit,
as v2 does in the circuit, so the overshoot after a large kick grows.

Each admittance is a sum of pole-residue sections, one shared pole set for
the two paths of a mode, and each section is stepped exactly for an error
held over a step. The closed loop's poles with the 22 pF on vref are printed
by the bench; at tt the least damped pair is at 123 MHz with a damping of
0.62 in fast mode and at 29 MHz with 0.57 in low power (0.49 and 0.43
before the snubber on v2; runs/2026-12-26_buffer_repair).

The speed pin moves the buffer between the two modes' admittances. Both
modes' paths run on the same error and their currents are weighted by the
bias lines' progress, which is the supply current's share of its way after
an edge in the block simulation. The same simulation gives vref's excursion
after the edge (101 mV up on a rise and 51 mV down on a fall at tt), which
the model adds to vtarget. Once a mode has handed over fully, its sections
rest at zero, which is their state in a loop in balance.

model/adc_load.sv is the ADC's sampling network of benches/adc_load.spice:
the plate (Cs) through an NMOS switch to vref and a second one to its reset
voltage, each a square law with mobility reduction (beta, Vt, theta), and
gates that ramp in 1 ns as the bench clock's do.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - block simulation
     - what it gives
     - deck
   * - static
     - vset and vref at code 0 in both modes and at each single trim bit in
       fast mode: vset0, the five steps and each mode's offset
     - model/static.spice
   * - admittance
     - AC from 10 Hz to 3 GHz with vref driven through 1 F (free at DC), the
       buffer's vss brought out through a sense source: Y = Y_N + Y_P in
       both modes, and the decap's capacitance
     - model/admittance.spice, model/sense.inc
   * - limit
     - a current pulse out of vref of 2.5 times the buffer's vss current:
       MNO turns off, and the drop of the vss current is I_q
     - model/limit.spice
   * - switch
     - the plate charging from 0 V on a stiff 1.0 V: Cs from the charge, and
       beta, Vt and theta by least squares on the current
     - model/switch.spice
   * - bias
     - the speed pin rising and falling with the plate held: the supply
       current's progress and vref's excursion on a 5 ns grid for 6 us, both
       settled at its end
     - model/bias.spice

The vector fit (model/fit.py) relocates the poles by least squares with
each response weighted for relative error, and takes the fewest pole pairs
that bring both paths within 1% from 10 Hz to 3 GHz (8 to 10 sections a
mode). A fit that never gets there, an unstable closed loop, a switch fit
more than 10% off the peak current and a block whose state check fails all
stop the bench.

The model bench (model/bench.py, the command bench ``model``) runs the
block simulations through the sign-off's header and netlist, fits, runs the
model under Icarus on top_fast's kicks (20 kicks at 10 MHz from 0.5 us, the
plate from 0 V, read from benches/top_fast.spice itself) and then runs
top_fast on the transistors. model/settle.py measures both as top_fast does:
against the static vref before the first kick, the worst of every kick.
Its reading of the transistors must agree with
top_fast's own within one maximum step. It prints settle_ns (the model's
own settling, held by the row model_settle), tran_settle_ns and
settle_err_pct (row model_agree), the first four lobes of the last kick on
both (lobeN_model_mv, lobeN_tran_mv), since settling to 1 mV jumps by about
half a ring period when a lobe crosses the band, and the fitted
parameters. Where top_fast
judges no settling, there is no comparison and model_agree fails for want of
its figure, while the model's own figures stand. Unlike kicks.inc, which
asks the filled plate to be within 2 mV of the static vref, settle.py asks
for 10%, so a model that rings through the whole vref phase is still judged.

The long records (``make record-kicks``, ``make record-switch``) fit the
model at tt and run it on 10,000 fast-mode kicks whose charge follows a
fixed-seed code sequence (model/records.py: 12-bit codes, the plate left at
vref (1 - code/4096) by each conversion), and on the speed pin going from
low power to fast and back while kicks run. The code-dependent charge is
not the specification's load, whose plate is discharged to 0 V before every
kick: no kick of the record is larger than top_fast's, and the record shows
how the error 60 ns after a kick and each kick's settling (to 1 mV and to
half an LSB, 122 uV) spread with the code. Each of the eight jobs replays
the 50 kicks before its own, and the last ten of them must match the job
that ran them. record-switch also runs the model on top_lp's kicks and
prints the transistors' mode_switch and top_lp figures of the same corner
beside it.

The planted circuit fault for the model is Cm2 sized for a tenth of its
value (tests/faults/cm2.patch). Cm1 ten times too large, the slip first
planned, leaves fast settling within 60 ns at every corner (16.9 to 24.8 ns
on the model, 17.9 to 24.8 ns on the transistors), because the kick is
taken up by the output stage's local loops, which a larger Cm1 only makes
stronger; Cm2 ten times too large leaves it within too. Both trials are in
runs/2026-12-26_fault_trials.

Level shifters
--------------

Six level shifters bring speed and trim[4:0] from the 1.2 V domain to vdd.
Each is a latch of weak PMOS loads set by an NMOS pair: the pin and dvdd in
series on one side, and on the other an NMOS driven by a static inverter
on dvdd, so the pin drives gates only. A detector node, pulled up by one
0.5u x 200u PMOS whose gate is on dvdd and pulled down by an NMOS on dvdd,
resets the latch to y = 0 whenever dvdd is absent, and a 96 fF cap_cmim
lifts it with a fast vdd ramp. The detector's pull-up is the only static
current, well under 0.2 uA.

Benches
-------

Every bench first checks that the reference is running: vref within 0.98
to 1.02 V, vbg within 1.0 to 1.2 V and ve within 50 to 150% of its nominal.
It also checks every level shifter against its pin. An output (fast, t[k])
must be above vdd/2 exactly while its pin is above dvdd/2, and its
complement (fastb, tb[k]) must be the opposite, at the operating point or
over the whole window that a transient bench measures. Only then does the
bench print its figures. The kick benches also require that every kick
they measure happened: the sampling plate went from ground to vref and vref
dipped. The state check, the kick analysis and the loop-gain computation
are shared includes (benches/state.inc with shifters.inc, kicks.inc with
kick_loop.inc, tian.inc), and tests/test_benches.py holds their known
answers on an ideal stand-in reference. top_fast and top_lp check the
operating point before their transient and run none for a reference that
is not running.

Every bench but startup and lvlshift gives Newton a starting guess for
every node of the reference (spice/nodeset.inc, generated by ``make
nodeset`` as a function of vdd, speed and the trim bits), so its operating
points converge without gmin stepping or the transient fallback. startup
starts from zero supply and takes none.

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
   * - top_fast, top_lp
     - the whole reference from its DC point with 20 kicks at 10 MHz (12 at
       1 MHz); settling is the worst, over every kick, of the time from the
       switch edge until vref stays within 1 mV of its static value before
       any kick; supply current over the last 8 (4) periods; the switch turn-off step and vset's excursion
   * - stab
     - loop gain of the follower by double injection between out and inn,
       with 22 pF and with the decap alone, both modes; then the Miller loop
       (at Cm1's plate c1) and the TCFC loop (at Cm2's plate c2), each
       broken with the others closed; phase margin at every unity crossing
       and gain margin at every -180 deg crossing, the worst of each; the
       weaker of stage 1's sinks over the tail at each mode's operating
       point (benches/sink_tail.inc)
   * - kick_small
     - one kick of a tenth of the charge in each mode (the plate reset to
       0.9 V instead of ground); its dip, the overshoot that follows and
       their ratio, the worse mode's ratio held by kick_overshoot
   * - bufstab
     - the drawn buffer alone (signoff/buffer.toml) as a follower with the
       decap and the held 2 pF, bias from the biasgen and bandgap cells,
       vset through two rppd (the scaling stage's 25 kOhm) with its 20 pF;
       the follower's phase margin by double injection in both modes, the
       worse of the two, once out sits within 50 mV of vset and the buffer
       draws more than 10 uA
   * - mode_switch
     - the speed pin changes with the ADC running, in four parts: 10 MHz
       kicks from 1 us after it rises (part 1) and 1 MHz kicks from 10 us
       after it falls (part 2), each judged against the static vref of the
       new mode; kicks running through the rise (part 3) and the fall
       (part 4), with the dip and the settling of the kicks after the gap.
       Parts 1 and 2 also print the least current in MN5A and MN5B, across
       the edge against the low-power rest and through the kicks against
       the new mode's (benches/fold.inc). The sign-off runs parts 1 and 2;
       ``make records`` runs parts 3 and 4 and ``make fold-mismatch`` parts
       1 and 2 with mismatch
   * - bgstab
     - loop gain of the bandgap at its probe, whole reference attached,
       both modes, trim codes 00000, 01111 and 10000
   * - vref, tc
     - untrimmed vref, and its box tempco over -40 to 85 C
   * - trim
     - the best single code for both modes, each code its own operating
       point: code 0 and the five single bits in both modes predict every
       code, then the predicted code and the neighbours of the best code
       so far are simulated until the best has both neighbours; the best
       code's error (worse mode), the steps (from the elements), the mode
       shift and their sum. ``make trim-sweep`` runs all 32 codes instead
       and records the result under runs/
   * - noise, psrr
     - .noise at vref over 10 Hz to 20 kHz (an estimate, since ngspice has
       no periodic noise analysis), and the supply rejection at 10 kHz,
       1 MHz and 10 MHz in both modes
   * - supply_step
     - vdd drops by 300 mV for 20 ns in each mode; vref's largest excursion
       and the time after vdd is back until vref stays within 1 mV, and the
       least current in MN5A and MN5B from the drop on (no row; ``make
       records`` and ``make fold-mismatch``)
   * - startup
     - vdd ramps from zero over 1 us or 100 us with a 50 ns maximum step,
       with the trim code on the pins from the start (00000 for the locked
       rows, 10000, 01111 and 11101 for startup_trimmed); the time after
       the ramp until vref stays within 1 mV of its final value, and the
       largest npn collector-emitter voltage. A vref still moving by more
       than 0.5 mV over the last 20 us gets the whole window (250 us)
   * - trim_edge
     - a trim code arrives with vdd up, either with dvdd's return (part 1:
       dvdd, speed and the trim pins rise together) or at the pins alone
       (part 2: from 00000 with dvdd up); the time after the edge until
       vref stays within 1 mV of its final value, as startup takes it
   * - dacstab
     - loop gain of the trim DAC's line loop at its probe Vdloop, whole
       reference attached, at codes 00000, 01111 and 10000; the least
       phase and gain margin
   * - lvlshift
     - one level shifter with vdd ramping while dvdd is absent, dvdd lost
       with a 1 latched, and toggling at 1 MHz
