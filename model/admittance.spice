* model blocks: the buffer's closed-loop output admittance and its sink path
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0
.include $ROOT/spice/nodeset_open.inc

.include $ROOT/model/sense.inc

vvdd vdd 0 {vdd}
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref v1 x vssbuf blaref_sense
vsense vssbuf 0 0

* vref is free at DC and driven in AC: 1 F holds the far end of vdrive
vdrive vref hold dc 0 ac 1
chold hold 0 1

* decoupling capacitor on its own
vdecap dtop 0 dc 1 ac 1
xdecap dtop 0 decap

.control
set st_core = xref
let st_window = 1
foreach mode 1 0
  alterparam speed = $mode
  reset
  op
  let st_vref = v(vref)
  let st_vbg = v(xref.vbg)
  let st_ve = v(xref.xbg.ve)
.include $ROOT/benches/state.inc
  if state_ok
    let iq_v = i(vsense)
    echo admittance speed $mode state 1 ivss $&iq_v
    ac dec 20 10 3g
    wrdata admittance_{$mode}.txt i(vdrive) v(vref) i(vsense) i(vdecap)
  else
    echo admittance speed $mode state 0
  end
end
.endc
.end
