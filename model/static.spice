* model blocks: static vref and vset per mode and trim code
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0
.include $ROOT/spice/nodeset.inc

vvdd vdd 0 {vdd}
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref blaref
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on=1
.nodeset v(xadc.top)=1

* Code 0 in both modes, then the five single bits in fast mode: the
* elements' currents add on R_out, and the mode does not reach vset.
.control
set st_core = xref.xcore
let st_window = 1
foreach point 1.00 0.00 1.01 1.02 1.04 1.08 1.16
  let pt_speed = floor($point)
  let pt_code = floor(100*($point - pt_speed) + 0.5)
  alterparam speed = $&pt_speed
  alterparam trimcode = $&pt_code
  reset
  op
  * vref taken back by its nominal trim, two's complement
  let pt_signed = pt_code - 32*(pt_code ge 16)
  let st_vref = v(vref) - 2.5m*pt_signed
  let st_vbg = v(xref.xcore.vbg)
  let st_ve = v(xref.xcore.xbg.ve)
.include $ROOT/benches/state.inc
  if state_ok
    let vref_v = v(vref)
    let vset_v = v(xref.xcore.vset)
    echo static speed $&pt_speed code $&pt_code vref $&vref_v vset $&vset_v
  end
end
.endc
.end
