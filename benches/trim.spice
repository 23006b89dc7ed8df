* trim: the best single code for both modes, searched from the DAC's elements
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param trim_sweep=0

* Every figure is a difference of operating points, read to a few uV. The
* sign-off configuration's reltol of 1e-4 lets Newton stop up to 100 uV from
* the solution at 1 V, which moved single steps by up to 0.16 mV, so this
* deck asks for 1e-6.
.option reltol=1e-6

vvdd vdd 0 {vdd}
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref blaref
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on=1
* the hold keeps the sampling capacitor on vref: its plate starts there
.nodeset v(xadc.top)=1

* trim_sweep=1 simulates all 32 codes in both modes (make trim-sweep)
vsweep sweep_flag 0 {trim_sweep}

* Every code and mode is its own operating point. Newton starts from the
* generated guess, which follows the speed and trim params, so each point
* is set by alterparam and reset.
.include $ROOT/spice/nodeset.inc

.control
* Results and the search state live in the const plot, since every
* operating point opens a new plot. Codes sit in signed order, slot =
* signed code + 16; an entry that was not simulated keeps its 1e9.
let vfast = vector(32)*0 + 1e9
let vlow = vector(32)*0 + 1e9
let slots = vector(32)
let wanted = vector(32)*0
let done = vector(32)*0
let good = 0
let points = 0
let first_ok = 0
let sweep = 0
let busy = 0
let phase = 1
let rounds = 0
let slot = 0
let signed = 0
let code = 0
let predicted = 0
let lower = 0
let upper = 0
set st_core = xref.xcore

op
let const.sweep = v(sweep_flag) gt 0.5

* a reference that is not running at code 0 is not searched at all
let st_window = 1
let st_vref = v(vref)
let st_vbg = v(xref.xcore.vbg)
let st_ve = v(xref.xcore.xbg.ve)
.include $ROOT/benches/state.inc
let const.first_ok = state_ok
let const.busy = state_ok

* Code 0 and the five single bits come first. Their errors predict every
* code, since the elements' currents add on R_out.
let const.wanted = (slots eq 16) | (slots eq 17) | (slots eq 18) | (slots eq 20) | (slots eq 24) | (slots eq 0)
if sweep
  let const.wanted = vector(32)*0 + 1
end

* Each round simulates the first wanted slot in both modes, each mode its
* own operating point. A DC sweep over the codes and a transient stepping
* through them were both tried: each code change forces the sweep back to
* gmin stepping, and the transient stopped on a time step too small at a
* DAC switch.
while busy & (rounds lt 80)
  let const.rounds = rounds + 1
  let open = wanted & (done eq 0)
  if vecmax(open) gt 0
    let const.slot = vecmin(slots + 100*(open eq 0))
    let const.signed = slot - 16
    let const.code = signed + 32*(signed lt 0)
    alterparam trimcode = $&code
    foreach mode 1 0
      alterparam speed = $mode
      reset
      op
      let const.points = points + 1

      * the state at every point, with vref taken back by its nominal trim
      let st_window = 1
      let st_vref = v(vref) - 2.5m*signed
      let st_vbg = v(xref.xcore.vbg)
      let st_ve = v(xref.xcore.xbg.ve)
      .include $ROOT/benches/state.inc
      if state_ok
        let const.good = good + 1
        if $mode eq 1
          let const.vfast[$&slot] = v(vref)
        else
          let const.vlow[$&slot] = v(vref)
        end
      else
        echo "state check failed at code $&code, mode $mode"
        let const.busy = 0
      end
    end
    let const.done[$&slot] = 1
  else
    setplot const
    let efast = (vfast - 1)*1e3
    let elow = (vlow - 1)*1e3
    let worst = abs(efast)*(abs(efast) ge abs(elow)) + abs(elow)*(abs(elow) gt abs(efast))
    if sweep | (phase eq 2)
      * stop once the best code so far has both neighbours simulated
      let jbest = vecmin(slots + 100*(worst gt vecmin(worst)))
      let lower = jbest - 1 + (jbest eq 0)
      let upper = jbest + 1 - (jbest eq 31)
      let wanted[$&lower] = 1
      let wanted[$&upper] = 1
      if vecmax(wanted & (done eq 0)) eq 0
        let busy = 0
      end
    else
      * each code's error predicted from code 0 and the elements
      let codes = slots - 16 + 32*(slots lt 16)
      let b0 = codes - 2*floor(codes/2)
      let b1 = floor(codes/2) - 2*floor(codes/4)
      let b2 = floor(codes/4) - 2*floor(codes/8)
      let b3 = floor(codes/8) - 2*floor(codes/16)
      let b4 = floor(codes/16)
      let pfast = efast[16] + b0*(efast[17] - efast[16]) + b1*(efast[18] - efast[16]) + b2*(efast[20] - efast[16]) + b3*(efast[24] - efast[16]) + b4*(efast[0] - efast[16])
      let plow = elow[16] + b0*(elow[17] - elow[16]) + b1*(elow[18] - elow[16]) + b2*(elow[20] - elow[16]) + b3*(elow[24] - elow[16]) + b4*(elow[0] - elow[16])
      let pworst = abs(pfast)*(abs(pfast) ge abs(plow)) + abs(plow)*(abs(plow) gt abs(pfast))
      let predicted = vecmin(slots + 100*(pworst gt vecmin(pworst)))
      let wanted[$&predicted] = 1
      let phase = 2
    end
  end
end

* the best code among those simulated: the smallest error of the worse mode
setplot const
let efast = (vfast - 1)*1e3
let elow = (vlow - 1)*1e3
let worst = abs(efast)*(abs(efast) ge abs(elow)) + abs(elow)*(abs(elow) gt abs(efast))
let best = vecmin(worst)
let jbest = vecmin(slots + 100*(worst gt best))
let err_fast = efast[jbest]
let err_low = elow[jbest]
let err_mv = err_fast*(abs(err_fast) ge abs(err_low)) + err_low*(abs(err_low) gt abs(err_fast))
let code_best = jbest - 16
let code_predicted = predicted - 16

* Steps in both modes. With every code simulated they are read between
* neighbours. Otherwise they come from the elements, since every step of
* the 31 is one of five: 0 to 1, 1 to 2, 3 to 4, 7 to 8 and -1 to 0 (all
* bits toggle), and they appear in the same form in both halves.
let sfast = vector(31)
let slow = vector(31)
if sweep
  let j = 0
  while j lt 31
    let sfast[j] = efast[j + 1] - efast[j]
    let slow[j] = elow[j + 1] - elow[j]
    let j = j + 1
  end
  let m1_fast = sfast[15]
  let m1_low = slow[15]
else
  let sfast = vector(5)
  let slow = vector(5)
  let sfast[0] = efast[17] - efast[16]
  let sfast[1] = efast[18] - efast[17]
  let sfast[2] = efast[20] - efast[18] - efast[17] + efast[16]
  let sfast[3] = efast[24] - efast[20] - efast[18] - efast[17] + 2*efast[16]
  let sfast[4] = 5*efast[16] - efast[17] - efast[18] - efast[20] - efast[24] - efast[0]
  let slow[0] = elow[17] - elow[16]
  let slow[1] = elow[18] - elow[17]
  let slow[2] = elow[20] - elow[18] - elow[17] + elow[16]
  let slow[3] = elow[24] - elow[20] - elow[18] - elow[17] + 2*elow[16]
  let slow[4] = 5*elow[16] - elow[17] - elow[18] - elow[20] - elow[24] - elow[0]
  let m1_fast = sfast[4]
  let m1_low = slow[4]
end
let step_max_mv = vecmax(sfast)*(vecmax(sfast) ge vecmax(slow)) + vecmax(slow)*(vecmax(slow) gt vecmax(sfast))
let step_min_mv = vecmin(sfast)*(vecmin(sfast) le vecmin(slow)) + vecmin(slow)*(vecmin(slow) lt vecmin(sfast))
let dev_fast = abs(m1_fast - 2.5)
let dev_low = abs(m1_low - 2.5)
let step_m1_0_mv = m1_fast*(dev_fast ge dev_low) + m1_low*(dev_low gt dev_fast)
let shift_mv = efast[16] - elow[16]
let window_mv = step_max_mv + abs(shift_mv)

* Every point simulated passed its state check, the search ended on its
* own, and every entry that the figures read was written.
let needed = (slots eq 16) | (slots eq 17) | (slots eq 18) | (slots eq 20) | (slots eq 24) | (slots eq 0)
let needed = needed | ((slots ge jbest - 1) & (slots le jbest + 1))
if sweep
  let needed = vector(32)*0 + 1
end
let missing = vecmax(needed*((abs(efast) gt 1e6) | (abs(elow) gt 1e6)))
if first_ok & (good eq points) & (busy eq 0) & (missing eq 0)
  print err_mv code_best step_max_mv step_min_mv step_m1_0_mv shift_mv window_mv points
  if sweep eq 0
    print code_predicted
  end

  * The full sweep writes vref of every code in both modes for the
  * datasheet's curves. The signed codes become the const plot's scale, so
  * this comes after every figure.
  if sweep
    let signed_codes = slots - 16
    setscale signed_codes
    wrdata trim.txt vfast vlow
  end
else
  echo "no figures: a state check failed, a point is missing or the search did not end"
end
.endc
.end
