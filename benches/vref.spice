* vref: untrimmed output voltage, fast mode
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0

vvdd vdd 0 {vdd}
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref blaref
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on=1


* Newton starts from the running state (vbg, the core's ve, vset and vref
* near their nominal values), so the operating point does not need the
* transient fallback
.nodeset v(xref.xcore.vbg)=1.035 v(xref.xcore.xbg.ve)=0.383 v(xref.xcore.vset)=1.0 v(vref)=1.0
.control
op
set st_core = xref.xcore
let st_window = 1
let st_vref = v(vref)
let st_vbg = v(xref.xcore.vbg)
let st_ve = v(xref.xcore.xbg.ve)
.include $ROOT/benches/state.inc
if state_ok
  let vref_v = v(vref)
  print vref_v
end
.endc
.end
