* tc: untrimmed output over -40 to 85 C, fast mode, box method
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

.control
let v27 = 0
let state_now = 0
let ve_nom = 0
option temp=27
op
set st_core = xref.xcore
let st_window = 1
let st_vref = v(vref)
let st_vbg = v(xref.xcore.vbg)
let st_ve = v(xref.xcore.xbg.ve)
.include $ROOT/benches/state.inc
let const.state_now = state_ok
let const.v27 = v(vref)
let const.ve_nom = ve_nominal

* a reference that is not running at 27 C is not swept at all
if state_now
  * the sweep is checked point by point: vref and vbg in their windows, the
  * core's PTAT current within 50 to 150% of nominal scaled by T/300 K, and
  * the level shifters against their pins
  dc temp -40 85 5
  wrdata tc.txt v(vref)
  let tk = "temp-sweep" + 273.15
  let bad = (v(vref) lt 0.97) | (v(vref) gt 1.03) | (v(xref.xcore.vbg) lt 1.0) | (v(xref.xcore.vbg) gt 1.2)
  let ptat = v(xref.xcore.xbg.ve)*300.15/tk
  let bad = bad | (ptat lt 0.5*ve_nom) | (ptat gt 1.5*ve_nom)
  let st_window = 1
.include $ROOT/benches/shifters.inc
  if shifters_ok & (vecmax(bad) eq 0) & (length(tk) eq 26)
    let tc_ppm = (vecmax(v(vref)) - vecmin(v(vref)))/(v27*125)*1e6
    let vref_min_v = vecmin(v(vref))
    let vref_max_v = vecmax(v(vref))
    print tc_ppm vref_min_v vref_max_v
  else
    echo "no figures: state check failed in the temperature sweep"
  end
else
  echo "no figures: state check failed at 27 C"
end
.endc
.end
