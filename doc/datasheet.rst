blaref datasheet
================

blaref is a 1.000 V buffered voltage reference for an ADC, in IHP SG13G2 at
3.0 to 3.6 V. An npn13G2 bandgap sets the voltage, a current-mode stage
scales it to 1.000 V with a 5-bit trim, and a three-stage buffer with
transconductance-with-capacitive-feedback (TCFC) compensation drives vref.
The 20 pF decoupling capacitor is inside the IP. The speed pin selects fast
mode, for 10 MHz conversions, or low-power mode, for 1 MHz conversions at
about a quarter of the supply current.

::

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

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - domain
     - function
   * - vdd
     - 3.0 to 3.6 V
     - analog supply
   * - vss
     -
     - ground
   * - dvdd
     - 1.08 to 1.32 V
     - logic supply of the pin level shifters only
   * - speed
     - dvdd
     - 1 selects fast mode, 0 low-power mode
   * - trim[4:0]
     - dvdd
     - two's complement, 2.5 mV per LSB, 00000 untrimmed; -40.0 to +37.5 mV
   * - vref
     - vdd
     - 1.000 V output, with the 20 pF decap inside the IP

While dvdd is absent, the level shifters hold every pin at 0, so blaref runs
in low-power mode with trim code 00000. The trim is set once, at the code that
brings vref closest to 1.000 V; the same code serves both modes.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - vdd
     - 3.0 to 3.6 V
   * - dvdd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - load on vref
     - the ADC's 2 pF sampling capacitor, beside the 20 pF decap inside the IP;
       fast settling stays within 60 ns with up to 20 pF more (45 ns at
       worst, ``make load-range``, runs/2026-12-26_load_range, extracted
       buffer)
   * - conversion clock
     - 10 MHz in fast mode, 1 MHz in low-power mode

The ADC connects its sampling capacitor to vref for three quarters of each
period (75 ns in fast mode, 750 ns in low-power mode) and discharges it to
0 V in between, so every conversion takes a full 2 pF kick from vref. The
settling figures below count from the edge that connects the capacitor until
vref stays within 1 mV of its value before any kick.

Settling after a change of mode is held for conversions that start 1 us
after the speed pin rises or 10 us after it falls (rows switch_fast and
switch_lp). Conversions that run straight through an edge are simulated too
(``make records``, and the mode-switch curve below), but no row holds them.

A trim code may be on the pins from power-up, and may arrive later with the
supply up, when dvdd returns or when a tester writes it. vref is within
1 mV of its final value at most 81.5 us after a 1 us or 100 us supply ramp
with codes 10000, 01111 and 11101 on the pins (startup_trimmed, ss_hot the
slowest corner), and at most 2.3 us after a code arrives with vdd up
(trim_edge). A code change at the pins moves vref by at most 0.66 mV beyond
the step between its two values (trim_edge_excursion). When dvdd returns,
the speed pin rises with it, and that edge moves vref as any speed edge does
(mode-switch curve below).

Electrical characteristics
--------------------------

.. include:: datasheet_table.rst

Stretch rows gate nothing. The temperature coefficient under mismatch
(tc_mismatch) is met. Supply rejection at 10 kHz in fast mode (psrr) is met
at trim code 00000, where its figures are taken. With a trim code set it
falls, and it fails the 50 dB at most codes (at tt 34.7 to 49.0 dB at the
four codes run, runs/2026-12-26_psrr_trimmed; extracted buffer, other cells
schematic), because the trim DAC's CL0 returns to vss. Supply rejection at
10 MHz in fast mode (psrr_fast_10m) is unmet at -0.6 to 1.7 dB over the
corners against the 20 dB it asks for, and stays on the pending list. Above
the buffer's crossover Cm1 holds the output PMOS's gate to vref, so supply
ripple appears between its gate and source and passes to vref nearly
undiminished (design notes, "Supply ripple at the conversion clock"). Ripple
on vdd at the conversion clock must therefore be filtered before it reaches
blaref.

Typical curves
--------------

Every curve comes from the curves run recorded in runs/2026-12-26_curves_dac_loop
(``make curves``, which simulates into build/curves), at tt with no
mismatch. The buffer is its extracted layout and every other cell its
schematic.

.. figure:: kick_fast.png

   The last of 20 kicks in fast mode, vref against its value before the
   first kick, with the 1 mV band (top_fast, runs/2026-12-26_curves_dac_loop;
   extracted buffer, other cells schematic).

.. figure:: kick_lp.png

   The last of 12 kicks in low-power mode (top_lp, runs/2026-12-26_curves_dac_loop;
   extracted buffer, other cells schematic).

.. figure:: loop_gain_fast.png

   Loop gain of the follower (broken between out and inn, 22 pF), the
   Miller loop (at Cm1's plate) and the TCFC loop (at Cm2's plate), each
   broken with the others closed, fast mode (stab, runs/2026-12-26_curves_dac_loop;
   extracted buffer, other cells schematic). The inner loops have no gain at
   DC, so their phase starts at +90 deg, and the margin at each 0 dB
   crossing is the distance from +180 or -180 deg.

.. figure:: loop_gain_lp.png

   The same loops in low-power mode (stab, runs/2026-12-26_curves_dac_loop;
   extracted buffer, other cells schematic).

.. figure:: vref_temperature.png

   Untrimmed vref from -40 to 85 C in fast mode, 6.0 ppm/C by the box
   method (tc, runs/2026-12-26_curves_dac_loop; extracted buffer, other cells
   schematic).

.. figure:: noise.png

   Output noise density from .noise with the sampling switch held closed,
   fast mode, 13.3 uVrms from 10 Hz to 20 kHz (noise,
   runs/2026-12-26_curves_dac_loop; extracted buffer, other cells schematic). ngspice
   has no periodic noise analysis, so this is an estimate.

.. figure:: psrr.png

   Supply rejection in both modes at trim code 00000 (psrr,
   runs/2026-12-26_curves_dac_loop; extracted buffer, other cells
   schematic).

.. figure:: trim.png

   vref at each of the 32 trim codes in both modes, with no mismatch. The
   steps are 2.49 to 2.50 mV, and the two modes differ by 0.003 mV (trim
   with trim_sweep=1, runs/2026-12-26_curves_dac_loop; extracted buffer, other cells
   schematic).

.. figure:: startup.png

   Start-up with a 1 us and a 100 us supply ramp, fast mode (startup,
   runs/2026-12-26_curves_dac_loop; extracted buffer, other cells
   schematic). Top, at code 00000: until the reference is up, vref rises
   with vdd. It peaks at 3.30 V, the supply, 2.3 us into the run with the
   1 us ramp and at 1.58 V at 48 us with the 100 us ramp. No row bounds
   vref during start-up, and an ADC input that cannot take vdd must be held
   off until then. Bottom: vref against its final value after the ramp,
   with the trim code on the pins from the start. vref is within 1 mV
   3.1 us after the 1 us ramp at code 00000 and 48.8 to 57.6 us after it
   at codes 10000, 01111 and 11101, and 0 us and 32.0 to 41.1 us after the
   100 us ramp.

.. figure:: mode_switch.png

   The speed pin changing with conversions running (red line: the pin's
   edge). Parts 1 and 2 start the kicks 1 us after a rise and 10 us after a
   fall; parts 3 and 4 run them through the edge (mode_switch and
   mode_switch_through, runs/2026-12-26_curves_dac_loop; extracted buffer, other
   cells schematic). In parts 1 and 2 the edge alone lifts vref by up to
   139 mV on the rise and drops it by up to 44 mV on the fall. When the
   kicks start, vref is 0.76 mV above its value before the rise and within
   0.01 mV of it after the fall.

Layout
------

.. figure:: buffer_layout.png

   The drawn buffer core (``make plots``).

Only the buffer is drawn so far. The bandgap, scaling stage, bias generator,
level shifters and decap have no layout yet, so the IP's final size is not
known. The buffer core is 247.9 um by 353.6 um (87,672 um2), and extraction
finds 2,228 fF of wiring capacitance in it (runs/2026-12-26_layout_snubber).
It passes the kit's DRC and LVS.

Real-number model
-----------------

model/blaref.sv is a real-number SystemVerilog model of the reference for
system simulation, with the pins speed, trim[4:0] and vref (a real) and a
port i_load for the current that the ADC's sampling network draws from
vref. model/adc_load.sv models that network. The model's parameters are
fitted at one corner from block simulations of the transistors (``make
record-kicks`` and ``make record-switch`` fit it at tt; the sign-off bench
``model`` fits it at every corner). The model follows the buffer's
closed-loop output admittance, its source limit, the trim DAC's steps and
the speed pin's bias settling; it has no noise, no supply rejection and no
start-up. It compiles with ``iverilog -g2012`` and stops with an error on an
unknown level (x or z) on speed or trim. doc/design.rst ("Real-number
model") describes it in full.

The rows model_agree and model_settle above compare the model with the
transistors on top_fast's kicks at each corner. Its records at tt were made
by the model fitted to the buffer before its snubber and fold repair, and
have not been run again since: over 10,000 fast-mode kicks whose charge follows a fixed-seed
sequence of 12-bit codes (the plate left at vref (1 - code/4096), a lighter
load than the full kicks of the rows), the worst error 60 ns after a kick
is -64 uV, 0.26 LSB of a 12-bit conversion, and every kick settles to 1 mV
within 17.5 ns (runs/2026-12-26_record_kicks). With kicks running from the
speed pin's edge, fast conversions settle within 60 ns from 0.6 us after
the pin rises and low-power conversions within 600 ns from 2 us after it
falls (runs/2026-12-26_record_switch).

