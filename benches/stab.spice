* stab: buffer loop gain from out to inn, 22 pF and 20 pF, both modes
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0 adc_on=1

vvdd vdd 0 {vdd}
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref inn blaref_open
xdecap vref 0 decap
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on={adc_on}

* double injection at the follower's feedback
vinj vref inn dc 0 ac 0
iinj 0 inn dc 0 ac 0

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

* fast mode with 22 pF, then 20 pF
op
set st_core = xref
let st_window = 1
let st_vref = v(vref)
let st_vbg = v(xref.vbg)
let st_ve = v(xref.xbg.ve)
.include $ROOT/benches/state.inc
let const.state_now = state_ok

* nothing more for a reference that is not running
if state_now
.include $ROOT/benches/tian.inc
if loop_ok
  let const.good = good + 1
  let const.pm_fast_deg = pm
  let const.fc_fast_mhz = fc/1e6
  let const.p2_fast_mhz = p2/1e6
end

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
.include $ROOT/benches/tian.inc
if state_now & loop_ok
  let const.good = good + 1
  let const.pm_lp_deg = pm
  let const.fc_lp_mhz = fc/1e6
  let const.p2_lp_mhz = p2/1e6
end

end

if good eq 4
  print pm_fast_deg pm_lp_deg fc_fast_mhz fc_lp_mhz p2_fast_mhz p2_lp_mhz pm20_fast_deg pm20_lp_deg
else
  echo "no figures: the state or a loop check failed"
end
.endc
.end
