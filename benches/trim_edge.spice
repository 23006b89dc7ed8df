* trim_edge: a trim code arrives with vdd up, with the return of dvdd (part 1) or alone (part 2)
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.param trimcode=16 part=1 tedge=5u tslew=100n

* Pins and dvdd before the edge: part 1 has them all at 0, part 2 has dvdd
* and speed up and the trim pins at 00000. After it every part has dvdd,
* speed high and the code.
.param powered={part == 2 ? 1 : 0}
.param pin4={floor(trimcode/16)}
.param pin3={floor(trimcode/8)-2*floor(trimcode/16)}
.param pin2={floor(trimcode/4)-2*floor(trimcode/8)}
.param pin1={floor(trimcode/2)-2*floor(trimcode/4)}
.param pin0={trimcode-2*floor(trimcode/2)}

* The starting guess follows speed and bit0 to bit4, which here describe the
* reference before the edge. In part 1 the shifters have no dvdd and read
* 0, so the reference starts in low-power mode at code 00000.
.param speed={powered} bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.include $ROOT/spice/nodeset.inc

* the part, the edge and the signed code, read back after the operating point
vpart part_flag 0 {part}
vedge edge_time 0 {tedge}
vcode signed_code 0 {trimcode - 32*pin4}

vvdd vdd 0 {vdd}
vdvdd dvdd 0 pwl(0 {powered*dvdd} {tedge} {powered*dvdd} {tedge+tslew} {dvdd})

* pins through 1 kOhm from the logic domain
vspeed speed_drive 0 pwl(0 {powered*dvdd} {tedge} {powered*dvdd} {tedge+tslew} {dvdd})
vtrim4 trim4_drive 0 pwl(0 0 {tedge} 0 {tedge+tslew} {pin4*dvdd})
vtrim3 trim3_drive 0 pwl(0 0 {tedge} 0 {tedge+tslew} {pin3*dvdd})
vtrim2 trim2_drive 0 pwl(0 0 {tedge} 0 {tedge+tslew} {pin2*dvdd})
vtrim1 trim1_drive 0 pwl(0 0 {tedge} 0 {tedge+tslew} {pin1*dvdd})
vtrim0 trim0_drive 0 pwl(0 0 {tedge} 0 {tedge+tslew} {pin0*dvdd})
rspeed speed_drive speed 1k
rtrim4 trim4_drive trim[4] 1k
rtrim3 trim3_drive trim[3] 1k
rtrim2 trim2_drive trim[2] 1k
rtrim1 trim1_drive trim[1] 1k
rtrim0 trim0_drive trim[0] 1k

xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref blaref
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on=1

.control
let tedge = 0
let tstop = 0
let signed = 0
let known_part = 0
op
let const.tedge = v(edge_time)
let const.tstop = tedge + 250u
let const.signed = v(signed_code)
let const.known_part = (abs(v(part_flag) - 1) lt 0.1) | (abs(v(part_flag) - 2) lt 0.1)
save v(vref) v(xref.xcore.vbg) v(xref.xcore.xbg.ve)
save v(dvdd) v(vdd) speed trim[4] trim[3] trim[2] trim[1] trim[0] xref.xcore.fast xref.xcore.fastb xref.xcore.t[4] xref.xcore.t[3] xref.xcore.t[2] xref.xcore.t[1] xref.xcore.t[0] xref.xcore.tb[4] xref.xcore.tb[3] xref.xcore.tb[2] xref.xcore.tb[1] xref.xcore.tb[0]
* Nothing moves fast after the edge, so the steps may grow to 250 ns: the
* time to 1 mV is read to within one step, against a bound of 200 us.
tran 10n $&tstop 0 250n

* final value from the last 20 us, then the last time outside 1 mV of it
let tf0 = tstop - 20u
meas tran vfinal avg v(vref) from=$&tf0 to=$&tstop
meas tran st_vbg avg v(xref.xcore.vbg) from=$&tf0 to=$&tstop
meas tran st_ve avg v(xref.xcore.xbg.ve) from=$&tf0 to=$&tstop
meas tran vref_span pp v(vref) from=$&tf0 to=$&tstop
let outside = abs(v(vref) - vfinal) gt 1m
let tlast = vecmax(outside*time)

* excursion outside the span from vref before the edge to its final value
let tb0 = tedge - 2u
let vbefore = -1e30
let vhigh = -1e30
let vlow = 1e30
meas tran vbefore avg v(vref) from=$&tb0 to=$&tedge
meas tran vhigh max v(vref) from=$&tedge to=$&tstop
meas tran vlow min v(vref) from=$&tedge to=$&tstop
let span_found = (vbefore gt -1e29) & (vhigh gt -1e29) & (vlow lt 1e29)
let top = vbefore*(vbefore ge vfinal) + vfinal*(vfinal gt vbefore)
let bottom = vbefore*(vbefore le vfinal) + vfinal*(vfinal lt vbefore)
let reach = vector(3)
let reach[1] = vhigh - top
let reach[2] = bottom - vlow
let excursion_mv = vecmax(reach)*1e3

* The shifters are judged from 1 us after the edge, once the pins and the
* latches have switched. Before it part 1 has its pins at 0 with dvdd, and
* no shifter can be judged against them.
let st_vref = vfinal - 2.5m*signed
set st_core = xref.xcore
let st_window = time ge (tedge + 1u)
.include $ROOT/benches/state.inc

let settled = 0
let moving = 0
if vref_span le 0.5m
  let settled = 1
end
if vref_span gt 0.5m
  let moving = 1
end

if known_part & state_ok & settled
  let ready = vector(2)
  let ready[1] = (tlast - tedge)*1e6
  let t_ready_us = vecmax(ready)
  print t_ready_us
  if span_found
    print excursion_mv
  else
    echo "no excursion: vref before the edge or its extremes were not measured"
  end
end

* as in startup, a vref still moving at the end gets the whole window
if known_part & moving & bandgap_ok & shifters_ok
  echo "not settled: vref still moves by $&vref_span V over the last 20 us, t_ready_us is the whole window"
  let t_ready_us = (tstop - tedge)*1e6
  print t_ready_us
end

if known_part eq 0
  echo "no figures: part must be 1 or 2"
end
.endc
.end
