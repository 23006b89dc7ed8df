* supply_step: vdd drops by 300 mV for 20 ns (1 ns edges), fast and low-power
* mode; vref's largest excursion from its static value and the time after
* vdd is back until vref stays within 1 mV of that value
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0
.param tdrop=1u ddrop=0.3 wdrop=20n
.include $ROOT/spice/nodeset.inc

vvdd vdd 0 pwl(0 {vdd} {tdrop} {vdd} {tdrop+1n} {vdd-ddrop} {tdrop+1n+wdrop} {vdd-ddrop} {tdrop+2n+wdrop} {vdd})
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref blaref
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on=1
* the hold keeps the sampling capacitor on vref: its plate starts there
.nodeset v(xadc.top)=1

.control
* results live in the const plot, since every analysis opens a new plot
let tdrop = 1u
let tback = tdrop + 22n
let tstop = tdrop + 3u
let fast_ok = 0
let fast_peak = 0
let fast_recover = 0
let lp_ok = 0
let lp_peak = 0
let lp_recover = 0
let fold_least = 1000
let fold_seen = 0
set st_core = xref.xcore

* a reference that is not running at its operating point is not stepped
let op_ok = 0
op
let st_window = 1
let st_vref = v(vref)
let st_vbg = v(xref.xcore.vbg)
let st_ve = v(xref.xcore.xbg.ve)
.include $ROOT/benches/state.inc
let const.op_ok = state_ok

if op_ok
foreach mode 1 0
  alterparam speed = $mode
  reset
  * A reset drops the device currents from the save list, and a save
  * after it starts a new list, so the whole list is given here.
  save v(vref) v(xref.xcore.vbg) v(xref.xcore.xbg.ve)
  save v(dvdd) v(vdd) speed trim[4] trim[3] trim[2] trim[1] trim[0] xref.xcore.fast xref.xcore.fastb xref.xcore.t[4] xref.xcore.t[3] xref.xcore.t[2] xref.xcore.t[1] xref.xcore.t[0] xref.xcore.tb[4] xref.xcore.tb[3] xref.xcore.tb[2] xref.xcore.tb[1] xref.xcore.tb[0]
  save @n.xref.xcore.xbuf.xmn5a.nsg13_hv_nmos[ids] @n.xref.xcore.xbuf.xmn5b.nsg13_hv_nmos[ids]
  tran 0.1n $&tstop 0 0.2n
  * static value over the second half of the time before the drop
  let tq0 = tdrop/2
  let tq1 = tdrop - 5n
  meas tran st_vref avg v(vref) from=$&tq0 to=$&tq1
  meas tran st_vbg avg v(xref.xcore.vbg) from=$&tq0 to=$&tq1
  meas tran st_ve avg v(xref.xcore.xbg.ve) from=$&tq0 to=$&tq1
  let st_window = time ge tq0
  .include $ROOT/benches/state.inc
  let after = time ge tdrop
  let dev = (v(vref) - st_vref)*after
  let peak = vecmax(abs(dev))
  * the last time after the drop with vref more than 1 mV away; vref must be
  * back for the last 1 us of the run
  let outside = abs(dev) gt 1m
  let tlast = vecmax(outside*time)
  let settled = tlast lt tstop - 1u

  * the fold cascodes' least current from the drop on
  let fold_a = abs(@n.xref.xcore.xbuf.xmn5a.nsg13_hv_nmos[ids])
  let fold_b = abs(@n.xref.xcore.xbuf.xmn5b.nsg13_hv_nmos[ids])
  let fold_rest0 = tq0
  let fold_rest1 = tq1
  let fold_from = tdrop
  let fold_to = tstop
  .include $ROOT/benches/fold.inc
  if fold_ok
    let const.fold_seen = fold_seen + 1
    let const.fold_least = fold_least + (fold_pct - fold_least)*(fold_pct lt fold_least)
  end
  if state_ok & settled & (peak gt 0)
    if $mode eq 1
      let const.fast_ok = 1
      let const.fast_peak = peak
      let const.fast_recover = (tlast - tback)*(tlast gt tback)
    else
      let const.lp_ok = 1
      let const.lp_peak = peak
      let const.lp_recover = (tlast - tback)*(tlast gt tback)
    end
  else
    echo "no figure in speed $mode: state check failed or vref not back within 1 mV for the last 1 us"
  end
end
end

if fast_ok & lp_ok
  let step_fast_mv = fast_peak*1e3
  let step_fast_recover_ns = fast_recover*1e9
  let step_lp_mv = lp_peak*1e3
  let step_lp_recover_ns = lp_recover*1e9
  print step_fast_mv step_fast_recover_ns step_lp_mv step_lp_recover_ns
end
if fold_seen eq 2
  let step_fold_pct = fold_least
  print step_fold_pct
end
.endc
.end
