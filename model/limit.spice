* model blocks: the output stage's source limit, from a current pulse out of vref
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0 ipeak=0 twidth=5n
.include $ROOT/spice/nodeset_open.inc
.include $ROOT/model/sense.inc

vvdd vdd 0 {vdd}
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref v1 x vssbuf blaref_sense
vsense vssbuf 0 0
xdecap vref 0 decap
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on=1
.nodeset v(xadc.top)=1

* The pulse asks for more than the quiescent current, so MNO turns off
* and the buffer's vss current drops by exactly MNO's share.
ipulse vref 0 pwl(0 0 50n 0 50.5n {ipeak} {50.5n+twidth} {ipeak} {51n+twidth} 0)

.control
* results live in the const plot, since reset and tran open new plots
let ivss_op = 0
let peak = 0
let width = 0
let tstop = 0
set st_core = xref
let st_window = 1
foreach mode 1 0
  alterparam speed = $mode
  alterparam ipeak = 0
  reset
  op
  let st_vref = v(vref)
  let st_vbg = v(xref.vbg)
  let st_ve = v(xref.xbg.ve)
.include $ROOT/benches/state.inc
  if state_ok
    let const.ivss_op = i(vsense)
    let const.peak = 2.5*ivss_op
    let const.width = 5n*$mode + 40n*(1 - $mode)
    let const.tstop = 60n + 2*width
    alterparam ipeak = $&peak
    alterparam twidth = $&width
    reset
    tran 0.1n $&tstop 0 0.1n
    meas tran ivss_min min i(vsense) from=50n to=$&tstop
    echo limit speed $mode state 1 ivss_op $&ivss_op ivss_min $&ivss_min ipeak $&peak
    wrdata limit_{$mode}.txt v(vref) i(vsense)
  else
    echo limit speed $mode state 0
  end
end
.endc
.end
