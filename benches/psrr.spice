* psrr: supply rejection at 10 kHz, fast mode
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0

vvdd vdd 0 dc {vdd} ac 1
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref blaref
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on=1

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
ac lin 1 10k 10k
if state_now
  let psrr_10k_db = -20*log10(abs(v(vref)))
  print psrr_10k_db
end
.endc
.end
