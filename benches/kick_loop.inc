* Settling of a run of kicks against a given static point. The bench has set
* st_vref and st_vset (V), tstart, tper, tref, twin, nkick and tstep.
* Leaves settle (s, the worst kick), vset_dip, vset_end (V), kicks_seen and
* kicks_wanted.

* Every kick is judged, since a tail can peak in any of them. The last
* sample outside 1 mV plus one maximum step bounds the settling time from
* above.
let aerr = abs(v(vref) - st_vref)
let verr = abs(v(xref.xcore.vset) - st_vset)
let settle = 0
let vset_dip = 0
let vset_end = 0
let kicks_seen = 0
let kicks_wanted = nkick
let k = 1
while k le nkick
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
  let k = k + 1
end
