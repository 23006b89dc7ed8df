* stab: loop gains of the buffer's three loops, 22 pF and 20 pF, both modes
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0 adc_on=1
.include $ROOT/spice/nodeset_open.inc

vvdd vdd 0 {vdd}
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref inn c1 v1 c2 x blaref_open
xdecap vref 0 decap
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on={adc_on}

* double injection at the follower's feedback, at Cm1's plate (Miller loop)
* and at Cm2's plate (TCFC loop); every loop stays closed while another is
* measured
vinj vref inn dc 0 ac 0
iinj 0 inn dc 0 ac 0
vinj_miller c1 v1 dc 0 ac 0
iinj_miller 0 v1 dc 0 ac 0
vinj_tcfc c2 x dc 0 ac 0
iinj_tcfc 0 x dc 0 ac 0

.control
let fstart = 10m
let fstop = 2g
set tian_v = vinj
set tian_i = iinj
set tian_a = vref
set tian_b = inn

* results live in the const plot, since every analysis opens a new plot
let good = 0
let state_now = 0
let pm_fast_deg = 0
let pm_lp_deg = 0
let fc_fast_mhz = 0
let fc_lp_mhz = 0
let p2_fast_mhz = 0
let p2_lp_mhz = 0
let pm20_fast_deg = 0
let pm20_lp_deg = 0

* every loop with 22 pF: the follower's gain margin, the inner loops'
* margins, and the worst over loops and modes. Each of these loops also
* writes its gain (dB and deg against Hz) to loop_LOOP_MODE.txt for the
* datasheet's curves.
let loops_seen = 0
let follower_gm_fast_db = 0
let follower_gm_lp_db = 0
let miller_pm_fast_deg = 0
let miller_gm_fast_db = 0
let miller_pm_lp_deg = 0
let miller_gm_lp_db = 0
let tcfc_pm_fast_deg = 0
let tcfc_gm_fast_db = 0
let tcfc_pm_lp_deg = 0
let tcfc_gm_lp_db = 0
let loop_pm_min_deg = 1000
let loop_gm_min_db = 1000

* stage 1's sinks against the tail at the operating point of each mode
let sink_tail_fast = 0
let sink_tail_lp = 0
let sink_tail_ratio = 0

* fast mode with 22 pF, then 20 pF
op
set st_core = xref
let st_window = 1
let st_vref = v(vref)
let st_vbg = v(xref.vbg)
let st_ve = v(xref.xbg.ve)
.include $ROOT/benches/state.inc
let const.state_now = state_ok
let sink_a = @n.xref.xbuf.xmn3a.nsg13_hv_nmos[ids]
let sink_b = @n.xref.xbuf.xmn3b.nsg13_hv_nmos[ids]
let sink_tail_i = @n.xref.xbuf.xmp0.nsg13_hv_pmos[ids]
.include $ROOT/benches/sink_tail.inc
if sink_tail_ok
  let const.sink_tail_fast = sink_tail
end

* nothing more for a reference that is not running
if state_now
.include $ROOT/benches/tian.inc
wrdata loop_follower_fast.txt tdb tph
if loop_ok
  let const.good = good + 1
  let const.pm_fast_deg = pm
  let const.fc_fast_mhz = fc/1e6
  let const.p2_fast_mhz = p2/1e6
end
if loop_ok & margins_ok
  let const.loops_seen = loops_seen + 1
  let const.follower_gm_fast_db = gm
  let const.loop_pm_min_deg = loop_pm_min_deg + (pm_worst - loop_pm_min_deg)*(pm_worst lt loop_pm_min_deg)
  let const.loop_gm_min_db = loop_gm_min_db + (gm - loop_gm_min_db)*(gm lt loop_gm_min_db)
end

set tian_v = vinj_miller
set tian_i = iinj_miller
set tian_a = c1
set tian_b = v1
.include $ROOT/benches/tian.inc
wrdata loop_miller_fast.txt tdb tph
if margins_ok
  let const.loops_seen = loops_seen + 1
  let const.miller_pm_fast_deg = pm_worst
  let const.miller_gm_fast_db = gm
  let const.loop_pm_min_deg = loop_pm_min_deg + (pm_worst - loop_pm_min_deg)*(pm_worst lt loop_pm_min_deg)
  let const.loop_gm_min_db = loop_gm_min_db + (gm - loop_gm_min_db)*(gm lt loop_gm_min_db)
end

set tian_v = vinj_tcfc
set tian_i = iinj_tcfc
set tian_a = c2
set tian_b = x
.include $ROOT/benches/tian.inc
wrdata loop_tcfc_fast.txt tdb tph
if margins_ok
  let const.loops_seen = loops_seen + 1
  let const.tcfc_pm_fast_deg = pm_worst
  let const.tcfc_gm_fast_db = gm
  let const.loop_pm_min_deg = loop_pm_min_deg + (pm_worst - loop_pm_min_deg)*(pm_worst lt loop_pm_min_deg)
  let const.loop_gm_min_db = loop_gm_min_db + (gm - loop_gm_min_db)*(gm lt loop_gm_min_db)
end

set tian_v = vinj
set tian_i = iinj
set tian_a = vref
set tian_b = inn
alterparam adc_on=0
reset
op
.include $ROOT/benches/tian.inc
if loop_ok
  let const.good = good + 1
  let const.pm20_fast_deg = pm
end

* low-power mode, 20 pF then 22 pF
alterparam speed=0
reset
op
.include $ROOT/benches/tian.inc
if loop_ok
  let const.good = good + 1
  let const.pm20_lp_deg = pm
end

alterparam adc_on=1
reset
op
set st_core = xref
let st_window = 1
let st_vref = v(vref)
let st_vbg = v(xref.vbg)
let st_ve = v(xref.xbg.ve)
.include $ROOT/benches/state.inc
let const.state_now = state_ok
let sink_a = @n.xref.xbuf.xmn3a.nsg13_hv_nmos[ids]
let sink_b = @n.xref.xbuf.xmn3b.nsg13_hv_nmos[ids]
let sink_tail_i = @n.xref.xbuf.xmp0.nsg13_hv_pmos[ids]
.include $ROOT/benches/sink_tail.inc
if sink_tail_ok
  let const.sink_tail_lp = sink_tail
end
.include $ROOT/benches/tian.inc
wrdata loop_follower_lp.txt tdb tph
if state_now & loop_ok
  let const.good = good + 1
  let const.pm_lp_deg = pm
  let const.fc_lp_mhz = fc/1e6
  let const.p2_lp_mhz = p2/1e6
end
if state_now & loop_ok & margins_ok
  let const.loops_seen = loops_seen + 1
  let const.follower_gm_lp_db = gm
  let const.loop_pm_min_deg = loop_pm_min_deg + (pm_worst - loop_pm_min_deg)*(pm_worst lt loop_pm_min_deg)
  let const.loop_gm_min_db = loop_gm_min_db + (gm - loop_gm_min_db)*(gm lt loop_gm_min_db)
end

set tian_v = vinj_miller
set tian_i = iinj_miller
set tian_a = c1
set tian_b = v1
.include $ROOT/benches/tian.inc
wrdata loop_miller_lp.txt tdb tph
if state_now & margins_ok
  let const.loops_seen = loops_seen + 1
  let const.miller_pm_lp_deg = pm_worst
  let const.miller_gm_lp_db = gm
  let const.loop_pm_min_deg = loop_pm_min_deg + (pm_worst - loop_pm_min_deg)*(pm_worst lt loop_pm_min_deg)
  let const.loop_gm_min_db = loop_gm_min_db + (gm - loop_gm_min_db)*(gm lt loop_gm_min_db)
end

set tian_v = vinj_tcfc
set tian_i = iinj_tcfc
set tian_a = c2
set tian_b = x
.include $ROOT/benches/tian.inc
wrdata loop_tcfc_lp.txt tdb tph
if state_now & margins_ok
  let const.loops_seen = loops_seen + 1
  let const.tcfc_pm_lp_deg = pm_worst
  let const.tcfc_gm_lp_db = gm
  let const.loop_pm_min_deg = loop_pm_min_deg + (pm_worst - loop_pm_min_deg)*(pm_worst lt loop_pm_min_deg)
  let const.loop_gm_min_db = loop_gm_min_db + (gm - loop_gm_min_db)*(gm lt loop_gm_min_db)
end

end

if good eq 4
  print pm_fast_deg pm_lp_deg fc_fast_mhz fc_lp_mhz p2_fast_mhz p2_lp_mhz pm20_fast_deg pm20_lp_deg
else
  echo "no figures: the state or a loop check failed"
end
if state_now & (sink_tail_fast gt 0) & (sink_tail_lp gt 0)
  let const.sink_tail_ratio = sink_tail_fast + (sink_tail_lp - sink_tail_fast)*(sink_tail_lp lt sink_tail_fast)
  print sink_tail_fast sink_tail_lp sink_tail_ratio
end
if loops_seen eq 6
  print follower_gm_fast_db follower_gm_lp_db miller_pm_fast_deg miller_gm_fast_db miller_pm_lp_deg miller_gm_lp_db
  print tcfc_pm_fast_deg tcfc_gm_fast_db tcfc_pm_lp_deg tcfc_gm_lp_db loop_pm_min_deg loop_gm_min_db
else
  echo "no loop margins: the state or the margin check of a loop failed"
end
.endc
.end
