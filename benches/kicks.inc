* Kick analysis for top_fast and top_lp. The bench has run the transient with
* a maximum step of tstep and set tstart, tper, tref, twin (the settling
* limit), nkick and nlast (the periods of the supply-current average).
* Settling is measured against the static vref before the first kick, not
* against the value just before each kick, so that a slow tail which builds
* up from kick to kick counts in full.

* static point, and no drift before the first kick
let tq0 = tstart/2
let tq1 = tstart - 5n
meas tran st_vref avg v(vref) from=$&tq0 to=$&tq1
meas tran st_vbg avg v(xref.xcore.vbg) from=$&tq0 to=$&tq1
meas tran st_ve avg v(xref.xcore.xbg.ve) from=$&tq0 to=$&tq1
meas tran st_vset avg v(xref.xcore.vset) from=$&tq0 to=$&tq1
meas tran drift_a find v(vref) at=$&tq0
meas tran drift_b find v(vref) at=$&tq1

* supply current over the last nlast periods
let ta = tstart + (nkick - nlast)*tper
let tb = tstart + nkick*tper
meas tran ivdd_avg avg i(vvdd) from=$&ta to=$&tb
let idd = -ivdd_avg

* switch turn-off step of the last kick
let toff = tstart + (nkick - 1)*tper + tref
let toff_a = toff - 0.5n
let toff_b = toff + 2.5n
meas tran off_a find v(vref) at=$&toff_a
meas tran off_b find v(vref) at=$&toff_b

.include $ROOT/benches/kick_loop.inc

set st_core = xref.xcore
let st_window = time ge tq0
.include $ROOT/benches/state.inc
let still = 0
if abs(drift_b - drift_a) le 100u
  let still = 1
else
  echo "state check failed: vref drifts by more than 0.1 mV before the first kick"
end
if state_ok & still & (kicks_seen eq kicks_wanted)
  let settle_ns = settle*1e9
  let idd_ma = idd*1e3
  let turnoff_mv = (off_b - off_a)*1e3
  let vset_dip_mv = vset_dip*1e3
  let vset_end_mv = vset_end*1e3
  print settle_ns idd_ma turnoff_mv vset_dip_mv vset_end_mv
end
