* noise: output noise 10 Hz to 20 kHz, fast mode, 22 pF load
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0
.include $ROOT/spice/nodeset.inc

vvdd vdd 0 dc {vdd} ac 1
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref blaref
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on=1
* the hold keeps the sampling capacitor on vref: its plate starts there
.nodeset v(xadc.top)=1

.control
let state_now = 0
op
set st_core = xref.xcore
let st_window = 1
let st_vref = v(vref)
let st_vbg = v(xref.xcore.vbg)
let st_ve = v(xref.xcore.xbg.ve)
.include $ROOT/benches/state.inc
let const.state_now = state_ok

* ngspice has no periodic noise analysis: this is the .noise estimate of the
* reference with the sampling switch held closed
noise v(vref) vvdd dec 50 10 20k
wrdata noise.txt noise1.onoise_spectrum
if state_now
  let vn_uvrms = onoise_total*1e6
  if (vn_uvrms gt 0) & (vn_uvrms lt 1e6)
    print vn_uvrms
    echo "vn_uvrms is an estimate from .noise over 10 Hz to 20 kHz, not a periodic noise analysis"
  else
    echo "noise figure is not a positive number"
  end
end
.endc
.end
