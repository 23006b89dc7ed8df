* State check before any figure. The bench sets st_vref, st_vbg and st_ve
* (V) at the point it measures, st_window (1 at an operating point, a mask of
* the measured times in a transient) and the variable st_core, the path of
* the blaref_open instance. A bandgap stuck at zero current leaves vref near
* 0 V and quiet, which would pass the settling, current and noise rows, so
* every bench prints its figures only when state_ok is 1. state_ok is set
* only by a check that passes, because a control line that fails on a
* missing vector is skipped and would otherwise leave an old value.
let ve_nominal = 0.383
let state_ok = 0
let core_ok = 0

* bandgap_ok alone serves a bench whose vref still moves at the end
let bandgap_ok = 0
let bandgap_ok = (st_vbg ge 1.0) & (st_vbg le 1.2) & (st_ve ge 0.5*ve_nominal) & (st_ve le 1.5*ve_nominal)
if (st_vref ge 0.98) & (st_vref le 1.02) & bandgap_ok
  let core_ok = 1
else
  echo "state check failed: vref $&st_vref V (0.98 to 1.02), vbg $&st_vbg V (1.0 to 1.2), ve $&st_ve V (50 to 150% of $&ve_nominal)"
end
.include $ROOT/benches/shifters.inc
if core_ok & shifters_ok
  let state_ok = 1
end
