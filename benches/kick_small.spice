* kick_small: one kick of a tenth of the charge in each mode, plate reset to 0.9 V
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0
.param kstart=0.2u kper=100n extra_load=0
.include $ROOT/spice/nodeset.inc

vvdd vdd 0 {vdd}
vreset reset 0 0.9
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref blaref
xadc vref 0 reset ck_ref ck_refb ck_gnd ck_gndb adc_load_reset
xclock ck_ref ck_refb ck_gnd ck_gndb 0 adc_clock tstart={kstart} tper={kper} tref={0.75*kper} tgap={kper/40}

* extra load on vref (F), a square plate at the nominal 1.5 fF/um2
xload vref 0 cap_cmim w={1e-6*sqrt(extra_load/1.5e-15)} l={1e-6*sqrt(extra_load/1.5e-15)} m=1

.control
save v(vref) v(xadc.top) v(reset) v(xref.xcore.vbg) v(xref.xcore.xbg.ve)
save v(dvdd) v(vdd) speed trim[4] trim[3] trim[2] trim[1] trim[0] xref.xcore.fast xref.xcore.fastb xref.xcore.t[4] xref.xcore.t[3] xref.xcore.t[2] xref.xcore.t[1] xref.xcore.t[0] xref.xcore.tb[4] xref.xcore.tb[3] xref.xcore.tb[2] xref.xcore.tb[1] xref.xcore.tb[0]
set st_core = xref.xcore

* results per mode (index 1 fast, 0 low power) live in the const plot,
* since every analysis opens a new plot
let tk = 0.2u
let tper = 0
let tref = 0
let tstep = 0
let tstop = 0
let mode_seen = vector(2)*0
let mode_dip = vector(2)*0
let mode_dip_time = vector(2)*0
let mode_over = vector(2)*0
let mode_over_time = vector(2)*0

foreach mode 1 0
let const.tper = 100n*$mode + 1u*(1 - $mode)
let const.tref = 0.75*tper
let const.tstep = tper/1000
let const.tstop = tk + tref
alterparam speed = $mode
alterparam kstart = $&tk
alterparam kper = $&tper
reset

* a reference that is not running gets no transient
op
let st_window = 1
let st_vref = v(vref)
let st_vbg = v(xref.xcore.vbg)
let st_ve = v(xref.xcore.xbg.ve)
.include $ROOT/benches/state.inc
if state_ok
tran $&tstep $&tstop 0 $&tstep

* static point and no drift before the kick
let tq0 = tk/2
let tq1 = tk - 5n
meas tran st_vref avg v(vref) from=$&tq0 to=$&tq1
meas tran st_vbg avg v(xref.xcore.vbg) from=$&tq0 to=$&tq1
meas tran st_ve avg v(xref.xcore.xbg.ve) from=$&tq0 to=$&tq1
meas tran drift_a find v(vref) at=$&tq0
meas tran drift_b find v(vref) at=$&tq1
let st_window = time ge tq0
.include $ROOT/benches/state.inc

* Every flag starts failed, so a missing vector leaves the kick unseen.
let plate_off = 1
let plate_left = 1
let dip = 0
let over = 0
let kicked = 0
let still = 0
let win = (time ge tk) & (time le tk + tref)
let error = v(vref) - st_vref
let dip = -vecmin(error + 10*(1 - win))
let dip_time = vecmin(time + 10*(1 - (win & (error le -dip))))
let after = win & (time gt dip_time)
let over = vecmax(error - 10*(1 - after))
let over_time = vecmin(time + 10*(1 - (after & (error ge over))))
let before = (time ge tk - 2n) & (time le tk)
let plate_off = vecmax(abs(v(xadc.top) - v(reset))*before)
let filled = (time ge tk + tref - 3n) & (time le tk + tref - 1n)
let plate_left = vecmax(abs(v(xadc.top) - st_vref)*filled)
if abs(drift_b - drift_a) le 100u
  let still = 1
else
  echo "state check failed: vref drifts by more than 0.1 mV before the kick"
end

* The plate must go from the reset level to vref. Sharing 0.1 V from 2 pF
* into 22 pF dips vref by 9.1 mV, of which the buffer takes some within the
* switch's edge.
if (plate_off lt 5m) & (plate_left lt 2m) & (dip ge 1m) & (dip le 12m)
  let kicked = 1
else
  echo "state check failed: the kick moved vref by $&dip V, the plate was $&plate_off V off the reset level before it and $&plate_left V off vref after it"
end
if state_ok & still & kicked
  let const.mode_seen[$mode] = 1
  let const.mode_dip[$mode] = dip
  let const.mode_dip_time[$mode] = dip_time - tk
  let const.mode_over[$mode] = 0
  if over gt 0
    let const.mode_over[$mode] = over
  end
  let const.mode_over_time[$mode] = over_time - tk
end
end
end

* the worse of the two modes, printed only when both kicks were seen
if (mode_seen[0] eq 1) & (mode_seen[1] eq 1)
  let fast_dip_mv = mode_dip[1]*1e3
  let fast_dip_ns = mode_dip_time[1]*1e9
  let fast_overshoot_mv = mode_over[1]*1e3
  let fast_overshoot_ns = mode_over_time[1]*1e9
  let fast_ratio = mode_over[1]/mode_dip[1]
  let lp_dip_mv = mode_dip[0]*1e3
  let lp_dip_ns = mode_dip_time[0]*1e9
  let lp_overshoot_mv = mode_over[0]*1e3
  let lp_overshoot_ns = mode_over_time[0]*1e9
  let lp_ratio = mode_over[0]/mode_dip[0]
  let overshoot_ratio = fast_ratio*(fast_ratio ge lp_ratio) + lp_ratio*(lp_ratio gt fast_ratio)
  print fast_dip_mv fast_dip_ns fast_overshoot_mv fast_overshoot_ns fast_ratio
  print lp_dip_mv lp_dip_ns lp_overshoot_mv lp_overshoot_ns lp_ratio
  print overshoot_ratio
else
  echo "no figures: a kick was not seen in both modes"
end
.endc
.end
