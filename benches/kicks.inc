* Kick analysis for top_fast and top_lp. The bench has run the transient with
* a maximum step of tstep and set tstart, tper, tref, twin (the settling
* limit), nkick and nlast.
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

* first kick and the last nlast kicks; the last sample outside 1 mV plus one
* maximum step bounds the settling time from above
let aerr = abs(v(vref) - st_vref)
let verr = abs(v(xref.xcore.vset) - st_vset)
let settle = 0
let vset_dip = 0
let vset_end = 0
let kicks_seen = 0
let kicks_wanted = 1 + nlast
let k = 1
while k le nkick
  if (k eq 1) | (k gt nkick - nlast)
    let tk = tstart + (k - 1)*tper
    let win = (time ge tk) & (time le tk + tref)
    let late = win & (aerr gt 1m)
    let sk = vecmax(late*time) + tstep - tk
    let dip = st_vref - vecmin(v(vref) + 10*(1 - win))
    let before = (time ge tk - 2n) & (time le tk)
    let plate_low = vecmax(abs(v(xadc.top))*before)
    let filled = (time ge tk + tref - 3n) & (time le tk + tref - 1n)
    let plate_high = vecmin(v(xadc.top) + 10*(1 - filled))
    let vk = vecmax(verr*win)
    let endwin = win & (time ge tk + twin) & (time le tk + twin + tstep)
    let ve_k = vecmax(verr*endwin)

    * A kick counts only when the plate went from ground to vref and every
    * figure of it was found. The dip itself is not the charge-sharing
    * 91 mV, because the buffer answers within the switch's edge.
    let kicked = (plate_low lt 5m) & (plate_high gt st_vref - 2m) & (dip ge 10m)
    if kicked & (sk gt 0) & (vk ge 0) & (ve_k ge 0)
      let kicks_seen = kicks_seen + 1
      let settle = settle*(settle ge sk) + sk*(sk gt settle)
      let vset_dip = vset_dip*(vset_dip ge vk) + vk*(vk gt vset_dip)
      let vset_end = vset_end*(vset_end ge ve_k) + ve_k*(ve_k gt vset_end)
    else
      echo "state check failed: kick $&k moved vref by $&dip V and the plate from $&plate_low to $&plate_high V, or a figure of it is missing"
    end
  end
  let k = k + 1
end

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
