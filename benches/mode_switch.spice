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
let nlast = 9
save v(vref) v(xadc.top) v(xref.xcore.vset) v(xref.xcore.vbg) v(xref.xcore.xbg.ve) v(part_flag)
save v(dvdd) v(vdd) speed trim[4] trim[3] trim[2] trim[1] trim[0] xref.xcore.fast xref.xcore.fastb xref.xcore.t[4] xref.xcore.t[3] xref.xcore.t[2] xref.xcore.t[1] xref.xcore.t[0] xref.xcore.tb[4] xref.xcore.tb[3] xref.xcore.tb[2] xref.xcore.tb[1] xref.xcore.tb[0]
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
let up_settle = 0
let up_seen = 0
let up_wanted = 1
let up_low = 0
let up_high = 0
let down_settle = 0
let down_seen = 0
let down_wanted = 1
let down_low = 0
let down_high = 0
let through_settle = 0
let through_seen = 0
let through_wanted = 1
let through_low = 0
let through_down_settle = 0
let through_down_seen = 0
let through_down_wanted = 1
let through_down_low = 0
let shifters_runs = 0
let want_up = 0
let want_down = 0
let want_through_up = 0
let want_through_down = 0

* static points of both modes, pin held
op
let all_parts = abs(v(part_flag)) lt 0.5
let const.want_up = all_parts | (abs(v(part_flag) - 1) lt 0.5)
let const.want_down = all_parts | (abs(v(part_flag) - 2) lt 0.5)
let const.want_through_up = all_parts | (abs(v(part_flag) - 3) lt 0.5)
let const.want_through_down = all_parts | (abs(v(part_flag) - 4) lt 0.5)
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

if want_up
* Low power to fast: 10 MHz kicks from 1 us after the pin rises, judged
* against the fast static point
let const.tper = 100n
let const.tref = 75n
let const.twin = 60n
let const.tstep = 0.2n
let const.tstart = tsw + 1u
let const.tstop = tstart + nkick*tper
alterparam speed = 0
alterparam tswitch = 0.2u
alterparam kstart = 1.2u
alterparam kper = 100n
reset
tran 0.1n $&tstop 0 $&tstep
let const.st_vref = st_fast
let const.st_vset = st_fast_vset
.include $ROOT/benches/kick_loop.inc
let st_window = time ge tstart
.include $ROOT/benches/shifters.inc
let const.shifters_runs = shifters_runs + shifters_ok
let const.up_settle = settle
let const.up_seen = kicks_seen
let const.up_wanted = kicks_wanted
let after = time ge tsw
let const.up_low = st_fast - vecmin(v(vref) + 10*(1 - after))
let const.up_high = vecmax(v(vref)*after) - st_fast

end

if want_through_up
* Low power to fast with 10 MHz kicks from the moment the pin rises: how far
* vref falls while the bias lines move, and the ten kicks from 2 us on
let const.tper = 100n
let const.tref = 75n
let const.twin = 60n
let const.tstep = 0.2n
let const.tstart = tsw + 2u
let const.tstop = tstart + nkick*tper
alterparam speed = 0
alterparam tswitch = 0.2u
alterparam kstart = 0.2u
alterparam kper = 100n
reset
tran 0.1n $&tstop 0 $&tstep
let const.st_vref = st_fast
let const.st_vset = st_fast_vset
.include $ROOT/benches/kick_loop.inc
let st_window = time ge tstart
.include $ROOT/benches/shifters.inc
let const.shifters_runs = shifters_runs + shifters_ok
let const.through_settle = settle
let const.through_seen = kicks_seen
let const.through_wanted = kicks_wanted
let after = time ge tsw
let const.through_low = st_fast - vecmin(v(vref) + 10*(1 - after))

end

if want_down
* Fast to low power: 1 MHz kicks from 10 us after the pin falls, judged
* against the low-power static point
let const.tper = 1u
let const.tref = 750n
let const.twin = 600n
let const.tstep = 2n
let const.tstart = tsw + 10u
let const.tstop = tstart + nkick*tper
alterparam speed = 1
alterparam tswitch = 0.2u
alterparam kstart = 10.2u
alterparam kper = 1u
reset
tran 1n $&tstop 0 $&tstep
let const.st_vref = st_lp
let const.st_vset = st_lp_vset
.include $ROOT/benches/kick_loop.inc
let st_window = time ge tstart
.include $ROOT/benches/shifters.inc
let const.shifters_runs = shifters_runs + shifters_ok
let const.down_settle = settle
let const.down_seen = kicks_seen
let const.down_wanted = kicks_wanted
let after = time ge tsw
let const.down_low = st_lp - vecmin(v(vref) + 10*(1 - after))
let const.down_high = vecmax(v(vref)*after) - st_lp

end

if want_through_down
* Fast to low power with 1 MHz kicks from the moment the pin falls: the
* kicks from 10 us on
let const.tper = 1u
let const.tref = 750n
let const.twin = 600n
let const.tstep = 2n
let const.tstart = tsw + 10u
let const.tstop = tstart + nkick*tper
alterparam speed = 1
alterparam tswitch = 0.2u
alterparam kstart = 0.2u
alterparam kper = 1u
reset
tran 1n $&tstop 0 $&tstep
let const.st_vref = st_lp
let const.st_vset = st_lp_vset
.include $ROOT/benches/kick_loop.inc
let st_window = time ge tstart
.include $ROOT/benches/shifters.inc
let const.shifters_runs = shifters_runs + shifters_ok
let const.through_down_settle = settle
let const.through_down_seen = kicks_seen
let const.through_down_wanted = kicks_wanted
let after = time ge tsw
let const.through_down_low = st_lp - vecmin(v(vref) + 10*(1 - after))

end

end

let runs_wanted = want_up + want_down + want_through_up + want_through_down
if (st_fast gt 0) & (st_lp gt 0) & (shifters_runs eq runs_wanted) & (runs_wanted gt 0)
  let mode_shift_mv = (st_fast - st_lp)*1e3
  print mode_shift_mv
  if want_up
    if up_seen eq up_wanted
      let switch_fast_ns = up_settle*1e9
      let up_low_mv = up_low*1e3
      let up_high_mv = up_high*1e3
      print switch_fast_ns up_low_mv up_high_mv
    else
      echo "no figures of the rise: a kick was not seen"
    end
  end
  if want_down
    if down_seen eq down_wanted
      let switch_lp_ns = down_settle*1e9
      let down_low_mv = down_low*1e3
      let down_high_mv = down_high*1e3
      print switch_lp_ns down_low_mv down_high_mv
    else
      echo "no figures of the fall: a kick was not seen"
    end
  end
  if want_through_up
    if through_seen eq through_wanted
      let through_settle_ns = through_settle*1e9
      let through_low_mv = through_low*1e3
      print through_settle_ns through_low_mv
    else
      echo "no figures of the rise with kicks through it: a kick was not seen"
    end
  end
  if want_through_down
    if through_down_seen eq through_down_wanted
      let through_down_settle_ns = through_down_settle*1e9
      let through_down_low_mv = through_down_low*1e3
      print through_down_settle_ns through_down_low_mv
    else
      echo "no figures of the fall with kicks through it: a kick was not seen"
    end
  end
else
  echo "no figures: a static point failed its state check or a level shifter left its pin"
end
.endc
.end
