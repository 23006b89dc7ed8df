* model blocks: the bias lines' settling after the speed pin changes
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=0 trimcode=0 tswitch=0.2u
.include $ROOT/spice/nodeset.inc

vvdd vdd 0 {vdd}
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref blaref
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on=1
.nodeset v(xadc.top)=1

* from low power to fast, then back; vbn_sink sets every current of stage 1
.control
set st_core = xref.xcore
let st_window = 1
foreach start 0 1
  alterparam speed = $start
  reset
  op
  let st_vref = v(vref)
  let st_vbg = v(xref.xcore.vbg)
  let st_ve = v(xref.xcore.xbg.ve)
.include $ROOT/benches/state.inc
  if state_ok
    save v(vref) v(xref.xcore.vbn_sink) i(vvdd)
    tran 1n 6.4u 0 2n
    echo bias start $start state 1
    wrdata bias_{$start}.txt v(xref.xcore.vbn_sink) i(vvdd) v(vref)
  else
    echo bias start $start state 0
  end
end
.endc
.end
