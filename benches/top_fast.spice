* top_fast: whole reference in fast mode with 10 MHz ADC kicks
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0 extra_load=0
.include $ROOT/spice/nodeset.inc

vvdd vdd 0 {vdd}
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref blaref
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xclock ck_ref ck_refb ck_gnd ck_gndb 0 adc_clock tstart=0.5u tper=100n tref=75n tgap=2.5n

* extra load on vref (F), a square plate at the nominal 1.5 fF/um2
xload vref 0 cap_cmim w={1e-6*sqrt(extra_load/1.5e-15)} l={1e-6*sqrt(extra_load/1.5e-15)} m=1

.control
let tstart = 0.5u
let tper = 100n
let tref = 75n
let twin = 60n
let nkick = 20
let nlast = 8
let tstop = tstart + nkick*tper
let tstep = 0.2n

* a reference that is not running gets no transient
op
set st_core = xref.xcore
let st_window = 1
let st_vref = v(vref)
let st_vbg = v(xref.xcore.vbg)
let st_ve = v(xref.xcore.xbg.ve)
.include $ROOT/benches/state.inc
if state_ok
  save v(vref) v(xadc.top) v(xref.xcore.vset) v(xref.xcore.vbg) v(xref.xcore.xbg.ve) i(vvdd)
  save v(dvdd) v(vdd) speed trim[4] trim[3] trim[2] trim[1] trim[0] xref.xcore.fast xref.xcore.fastb xref.xcore.t[4] xref.xcore.t[3] xref.xcore.t[2] xref.xcore.t[1] xref.xcore.t[0] xref.xcore.tb[4] xref.xcore.tb[3] xref.xcore.tb[2] xref.xcore.tb[1] xref.xcore.tb[0]
  tran 0.1n $&tstop 0 $&tstep
  * vref and the sampling plate, for the model bench and the datasheet's curves
  wrdata kicks.txt v(vref) v(xadc.top)
.include $ROOT/benches/kicks.inc
end
.endc
.end
