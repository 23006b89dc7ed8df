* mode_switch: the speed pin changes while the ADC runs, both directions
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0 tswitch=1
.param kstart=1 kper=100n part=0
.include $ROOT/spice/nodeset.inc

* the part to run, read back at the first operating point
vpart part_flag 0 {part}

vvdd vdd 0 {vdd}
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref blaref
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xclock ck_ref ck_refb ck_gnd ck_gndb 0 adc_clock tstart={kstart} tper={kper} tref={0.75*kper} tgap={kper/40}

.control
let tsw = 0.2u
let nkick = 10
set st_core = xref.xcore

* results live in the const plot, since every analysis opens a new plot
let st_fast = 0
let st_fast_vset = 0
let st_lp = 0
let st_lp_vset = 0
let st_vref = 0
let st_vset = 0
let tper = 0
let tref = 0
let twin = 0
let tstep = 0
let tstart = 0
let tstop = 0
let stp = 0
let rise = 0
let speed0 = 0
let kstart = 0
let tmin = 0
* per part (index 1 to 4): whether it runs, whether the pin rises, the gap
* from the edge to the first kick judged, and its results
let part_want = vector(5)*0
let part_rise = vector(5)*0
let part_rise[1] = 1
let part_rise[3] = 1
let part_gap = vector(5)*0
let part_gap[1] = 1u
let part_gap[2] = 10u
let part_gap[3] = 2u
let part_gap[4] = 10u
let part_settle = vector(5)*0
let part_seen = vector(5)*0
let part_wanted = vector(5)*0 + 1
let part_low = vector(5)*0
let part_high = vector(5)*0
let part_fold = vector(5)*0
let part_fold_seen = vector(5)*0
let shifters_runs = 0

* static points of both modes, pin held
op
let all_parts = abs(v(part_flag)) lt 0.5
let const.part_want = all_parts | (abs(v(part_flag) - vector(5)) lt 0.5)
let const.part_want[0] = 0
let st_vref = v(vref)
let st_vbg = v(xref.xcore.vbg)
let st_ve = v(xref.xcore.xbg.ve)
let st_window = 1
.include $ROOT/benches/state.inc
if state_ok
  let const.st_fast = st_vref
  let const.st_fast_vset = v(xref.xcore.vset)
end
alterparam speed=0
reset
op
let st_vref = v(vref)
let st_vbg = v(xref.xcore.vbg)
let st_ve = v(xref.xcore.xbg.ve)
let st_window = 1
.include $ROOT/benches/state.inc
if state_ok
  let const.st_lp = st_vref
  let const.st_lp_vset = v(xref.xcore.vset)
end

* the transients run only from two static points that passed their checks;
* part 1 runs the rise with its gap, part 2 the fall with its gap (the two
* rows, run side by side), parts 3 and 4 the rise and the fall with kicks
* running through the edge (recorded by make records), part 0 all four
if (st_fast gt 0) & (st_lp gt 0)

foreach part 1 2 3 4
if part_want[$part]
* Parts 1 and 3: low power to fast, 10 MHz kicks judged against the fast
* static point; parts 2 and 4: fast to low power, 1 MHz kicks against the
* low-power one. In parts 1 and 2 the kicks start at the end of the gap,
* in 3 and 4 at the edge itself, so that they run through it.
let const.rise = part_rise[$part]
let const.speed0 = 1 - rise
let const.tper = 100n*rise + 1u*(1 - rise)
let const.tref = 0.75*tper
let const.twin = 0.6*tper
let const.tstep = tper/500
let const.tmin = tstep/2
let const.tstart = tsw + part_gap[$part]
let const.tstop = tstart + nkick*tper
let const.kstart = tstart*($part lt 3) + tsw*($part ge 3)
let const.stp = st_fast*rise + st_lp*(1 - rise)
let const.st_vref = stp
let const.st_vset = st_fast_vset*rise + st_lp_vset*(1 - rise)
alterparam speed = $&speed0
alterparam tswitch = $&tsw
alterparam kstart = $&kstart
alterparam kper = $&tper
reset
* A reset drops the device currents from the save list, and a save
* after it starts a new list, so the whole list is given here.
save v(vref) v(xadc.top) v(xref.xcore.vset) v(xref.xcore.vbg) v(xref.xcore.xbg.ve) v(part_flag)
save v(dvdd) v(vdd) speed trim[4] trim[3] trim[2] trim[1] trim[0] xref.xcore.fast xref.xcore.fastb xref.xcore.t[4] xref.xcore.t[3] xref.xcore.t[2] xref.xcore.t[1] xref.xcore.t[0] xref.xcore.tb[4] xref.xcore.tb[3] xref.xcore.tb[2] xref.xcore.tb[1] xref.xcore.tb[0]
save @n.xref.xcore.xbuf.xmn5a.nsg13_hv_nmos[ids] @n.xref.xcore.xbuf.xmn5b.nsg13_hv_nmos[ids]
tran $&tmin $&tstop 0 $&tstep
* vref and the pin for the datasheet's curves; with part=0 every part
* overwrites the file, so the curves run one part at a time
wrdata switch.txt v(vref) v(speed)
.include $ROOT/benches/kick_loop.inc
let st_window = time ge tstart
.include $ROOT/benches/shifters.inc
let const.shifters_runs = shifters_runs + shifters_ok
let const.part_settle[$part] = settle
let const.part_seen[$part] = kicks_seen
let const.part_wanted[$part] = kicks_wanted
let after = time ge tsw
let const.part_low[$part] = stp - vecmin(v(vref) + 10*(1 - after))

* Fold cascodes in parts 1 and 2: across the edge against the low-power
* rest, since the currents pass between the two modes' values there, then
* through the kicks against the new mode's rest, taken before the first.
if $part lt 3
  let fold_a = abs(@n.xref.xcore.xbuf.xmn5a.nsg13_hv_nmos[ids])
  let fold_b = abs(@n.xref.xcore.xbuf.xmn5b.nsg13_hv_nmos[ids])
  let new_rest0 = tstart - 300n
  let new_rest1 = tstart - 10n
  let fold_rest0 = (tsw - 150n)*rise + new_rest0*(1 - rise)
  let fold_rest1 = (tsw - 10n)*rise + new_rest1*(1 - rise)
  let fold_from = tsw
  let fold_to = tstart
  .include $ROOT/benches/fold.inc
  let edge_ok = fold_ok
  let edge_pct = fold_pct
  let fold_rest0 = new_rest0
  let fold_rest1 = new_rest1
  let fold_from = tstart
  let fold_to = tstop
  .include $ROOT/benches/fold.inc
  if edge_ok & fold_ok
    let const.part_fold_seen[$part] = 1
    let const.part_fold[$part] = edge_pct + (fold_pct - edge_pct)*(fold_pct lt edge_pct)
  end
end
let const.part_high[$part] = vecmax(v(vref)*after) - stp
end
end

end

let runs_wanted = mean(part_want)*length(part_want)
if (st_fast gt 0) & (st_lp gt 0) & (shifters_runs eq runs_wanted) & (runs_wanted gt 0)
  let mode_shift_mv = (st_fast - st_lp)*1e3
  print mode_shift_mv
  let missed = part_want & (part_seen ne part_wanted)
  if part_want[1] & (missed[1] eq 0)
    let switch_fast_ns = part_settle[1]*1e9
    let up_low_mv = part_low[1]*1e3
    let up_high_mv = part_high[1]*1e3
    print switch_fast_ns up_low_mv up_high_mv
  end
  if part_fold_seen[1]
    let up_fold_pct = part_fold[1]
    print up_fold_pct
  end
  if part_want[2] & (missed[2] eq 0)
    let switch_lp_ns = part_settle[2]*1e9
    let down_low_mv = part_low[2]*1e3
    let down_high_mv = part_high[2]*1e3
    print switch_lp_ns down_low_mv down_high_mv
  end
  if part_fold_seen[2]
    let down_fold_pct = part_fold[2]
    print down_fold_pct
  end
  if part_want[3] & (missed[3] eq 0)
    let through_settle_ns = part_settle[3]*1e9
    let through_low_mv = part_low[3]*1e3
    print through_settle_ns through_low_mv
  end
  if part_want[4] & (missed[4] eq 0)
    let through_down_settle_ns = part_settle[4]*1e9
    let through_down_low_mv = part_low[4]*1e3
    print through_down_settle_ns through_down_low_mv
  end
  if vecmax(missed) gt 0
    echo "no figures of a part: a kick was not seen"
  end
else
  echo "no figures: a static point failed its state check or a level shifter left its pin"
end
.endc
.end
