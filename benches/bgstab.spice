* bgstab: bandgap loop gain at its probe, whole reference attached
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

* shunt injection on the driven side of the bandgap's 0 V loop probe
iinj 0 xref.xcore.xbg.lp_b dc 0 ac 0

.control
let fstart = 10m
let fstop = 1g
set tian_v = v.xref.xcore.xbg.vloop
set tian_i = iinj
set tian_a = xref.xcore.xbg.lp_a
set tian_b = xref.xcore.xbg.lp_b

* results live in the const plot, since every analysis opens a new plot
let good = 0
let pm_deg = 360
let fc_mhz = 0
let worst_speed = -1
let worst_code = -1
let code = 0
let signed = 0
let state_now = 0

* a reference that is not running is not swept at all
let first_ok = 0
op
set st_core = xref.xcore
let st_window = 1
let st_vref = v(vref)
let st_vbg = v(xref.xcore.vbg)
let st_ve = v(xref.xcore.xbg.ve)
.include $ROOT/benches/state.inc
let const.first_ok = state_ok

* both modes at trim codes 00000, 01111 and 10000
if first_ok
foreach speed 1 0
  foreach code 0 15 16
    let const.code = $code
    let const.signed = code - 32*(code ge 16)
    alterparam speed = $speed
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
    if state_now & loop_ok
      let const.good = good + 1
      if pm lt pm_deg
        let const.pm_deg = pm
        let const.fc_mhz = fc/1e6
        let const.worst_speed = $speed
        let const.worst_code = signed
      end
    end
  end
end
end

if good eq 6
  print pm_deg fc_mhz worst_speed worst_code
else
  echo "no figures: state or loop check failed"
end
.endc
.end
