* startup: vdd ramps from zero in fast mode with the trim code on the pins, no initial condition
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0 tramp=100u

vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vramp ramp_length 0 {tramp}
vcode signed_code 0 {trimcode - 32*bit4}
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref blaref
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on=1

.control
* the ramp length and the signed trim code come from the deck's
* parameters, read off vramp and vcode
let tramp = 0
let tstop = 0
let signed = 0
op
let const.tramp = v(ramp_length)
let const.tstop = tramp + 250u
let const.signed = v(signed_code)
save v(vref) v(xref.xcore.vbg) v(xref.xcore.xbg.ve) v(xref.xcore.xbg.ca) v(xref.xcore.xbg.cb) v(xref.xcore.xbg.eb)
save v(dvdd) v(vdd) speed trim[4] trim[3] trim[2] trim[1] trim[0] xref.xcore.fast xref.xcore.fastb xref.xcore.t[4] xref.xcore.t[3] xref.xcore.t[2] xref.xcore.t[1] xref.xcore.t[0] xref.xcore.tb[4] xref.xcore.tb[3] xref.xcore.tb[2] xref.xcore.tb[1] xref.xcore.tb[0]
tran 10n $&tstop 0 50n
wrdata startup.txt v(vref) v(vdd)

* final value from the last 20 us, then the last time outside 1 mV of it
let tf0 = tstop - 20u
meas tran vfinal avg v(vref) from=$&tf0 to=$&tstop
meas tran st_vbg avg v(xref.xcore.vbg) from=$&tf0 to=$&tstop
meas tran st_ve avg v(xref.xcore.xbg.ve) from=$&tf0 to=$&tstop
meas tran vref_span pp v(vref) from=$&tf0 to=$&tstop
let outside = abs(v(vref) - vfinal) gt 1m
let tlast = vecmax(outside*time)

* every npn13G2 of the bandgap sits on one of two collector-emitter pairs
let vce_a = vecmax(v(xref.xcore.xbg.ca) - v(xref.xcore.xbg.ve))
let vce_b = vecmax(v(xref.xcore.xbg.cb) - v(xref.xcore.xbg.eb))

* vref taken back by its nominal trim, 2.5 mV per step
let st_vref = vfinal - 2.5m*signed
set st_core = xref.xcore
let st_window = time ge tramp
.include $ROOT/benches/state.inc

* settled or still moving at the end, neither if the span is missing
let settled = 0
let moving = 0
if vref_span le 0.5m
  let settled = 1
end
if vref_span gt 0.5m
  let moving = 1
end

if state_ok & settled
  let ready = vector(2)
  let ready[1] = (tlast - tramp)*1e6
  let t_ready_us = vecmax(ready)
  let vce_max_v = vce_a*(vce_a ge vce_b) + vce_b*(vce_b gt vce_a)
  print t_ready_us vce_max_v
end

* A vref still moving at the end has no final value, so its level is not
* checked. The bandgap and the shifters must still pass, and the figure is
* the whole window after the ramp, which fails the row.
if moving & bandgap_ok & shifters_ok
  echo "not settled: vref still moves by $&vref_span V over the last 20 us, t_ready_us is the whole window"
  let t_ready_us = (tstop - tramp)*1e6
  print t_ready_us
end
.endc
.end
