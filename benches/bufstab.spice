* bufstab: the buffer alone as a unity-gain follower with 22 pF, both modes
.include $ROOT/build/netlist/buffer.spice
.include $ROOT/build/netlist/biasgen.spice
.include $ROOT/build/netlist/bandgap.spice
.include $ROOT/build/netlist/decap.spice
.include $ROOT/benches/adc_load.spice
.param speed=1

vvdd vdd 0 {vdd}

* bias with its real source: the bandgap's vpp into biasgen
xbg vdd 0 vbg vpz vpp bandgap
xbias vdd 0 vpp fast fastb vbp_tail vbn_sink vbn_casc vbp_casc vbp_tcfc vbp_cg biasgen

* speed lines as the level shifter leaves them, at the rails
vfast fast 0 {speed*vdd}
vfastb fastb 0 {(1-speed)*vdd}

* The scaling stage drives vset from current sources into R_out, two rppd
* of 12.5 kOhm in series, so its output resistance is R_out itself (25.0
* kOhm at tt, 27.2 at ss_cold and 22.7 at ff_hot, seen at vset in the whole
* reference). The same two rppd stand in for it, so they follow the
* resistor corners.
vvset vset 0 1.0
xrset1 vset rset 0 rppd w=4u l=192.53u m=1 b=0
xrset0 rset inp 0 rppd w=4u l=192.53u m=1 b=0

* The scaling stage's four 5 pF plates on vset are kept. Without them inp
* sits on 25 kOhm alone, and the follower's margin in fast mode reads 39
* deg at tt instead of 69.
xhold1 inp 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xhold2 inp 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xhold3 inp 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xhold4 inp 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1

* Miller and TCFC loops closed as in the whole reference, and the buffer's
* own supply current measured
vidd vdd vdd_buffer 0
xbuf vdd_buffer 0 inp inn out vbp_tail vbn_sink vbn_casc vbp_casc vbp_tcfc vbp_cg fastb v1 v1 x x
+ buffer

* 20 pF decap and the ADC's 2 pF held on out
xdecap out 0 decap
xadc out 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on=1

* double injection at the follower's feedback
vinj out inn dc 0 ac 0
iinj 0 inn dc 0 ac 0

.control
let fstart = 10m
let fstop = 2g
set tian_v = vinj
set tian_i = iinj
set tian_a = out
set tian_b = inn

* results live in the const plot, since every analysis opens a new plot
let good = 0
let state_ok = 0
let pm_fast_deg = 0
let pm_lp_deg = 0

foreach mode 1 0
  alterparam speed = $mode
  reset

  * an operating point that fails must not leave the last mode's vectors
  setplot const
  op

  * Out is held to the source of vset, not to inp, which can float. A buffer
  * whose bias is cut still follows on leakage, 37 mV off with under 1 nA,
  * so its supply current must show the bias too (45 uA in low power at
  * ss_cold). state_ok is cleared first because a line that fails on a
  * missing vector is skipped.
  let const.state_ok = 0
  let out_error = abs(v(out) - v(vset))
  let idd_ua = 1e6*i(vidd)
  if (out_error lt 0.05) & (idd_ua gt 10)
    let const.state_ok = 1
  else
    echo "state check failed: out $&out_error V from vset (below 0.05), supply $&idd_ua uA (above 10), speed $mode"
  end

  if state_ok
.include $ROOT/benches/tian.inc
    if loop_ok
      let const.good = good + 1
      if $mode
        let const.pm_fast_deg = pm
      else
        let const.pm_lp_deg = pm
      end
    else
      echo "loop check failed: T not above 1 and real at fstart, or not below 1 at fstop (speed $mode)"
    end
  end
end

setplot const
if good eq 2
  let pm_deg = pm_fast_deg
  if pm_lp_deg lt pm_fast_deg
    let pm_deg = pm_lp_deg
  end
  print pm_deg pm_fast_deg pm_lp_deg
else
  echo "no figures: the state or the loop check failed in a mode"
end
.endc
.end
