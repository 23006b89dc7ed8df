* dacstab: loop gain of the trim DAC's line loop at its probe, whole reference attached
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0
.include $ROOT/spice/nodeset.inc

vvdd vdd 0 {vdd}
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref blaref
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on=1
* the hold keeps the sampling capacitor on vref: its plate starts there
.nodeset v(xadc.top)=1

* shunt injection on the follower's side of the probe
iinj 0 xref.xcore.xsc.pdg dc 0 ac 0

.control
let fstart = 1m
let fstop = 100meg
set tian_v = v.xref.xcore.xsc.vdloop
set tian_i = iinj
set tian_a = xref.xcore.xsc.pds
set tian_b = xref.xcore.xsc.pdg

* results live in the const plot, since every analysis opens a new plot
let good = 0
let pm_deg = 360
let gm_db = 1000
let fc_khz = 0
let worst_code = -1
let code = 0
let signed = 0
let state_now = 0

* The line and its loop do not see the speed pin. The elements switched
* on load the line's units through their drains, so the loop is shown at
* code 00000, with every positive element on, and with the sign alone.
foreach code 0 15 16
  let const.code = $code
  let const.signed = code - 32*(code ge 16)
  alterparam trimcode = $code
  reset
  op
  set st_core = xref.xcore
  let st_window = 1
  let st_vref = v(vref) - 2.5m*signed
  let st_vbg = v(xref.xcore.vbg)
  let st_ve = v(xref.xcore.xbg.ve)
  .include $ROOT/benches/state.inc
  let const.state_now = state_ok
  .include $ROOT/benches/tian.inc
  if state_now & loop_ok & margins_ok
    let const.good = good + 1
    if pm_worst lt pm_deg
      let const.pm_deg = pm_worst
      let const.fc_khz = fc/1e3
      let const.worst_code = signed
    end
    if gm lt gm_db
      let const.gm_db = gm
    end
  else
    echo "no margins at code $code: state $&state_now, loop $&loop_ok, margins $&margins_ok"
  end
end

if good eq 3
  print pm_deg gm_db fc_khz worst_code
else
  echo "no figures: state or loop check failed"
end
.endc
.end
