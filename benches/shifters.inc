* Level shifters against their pins over st_window. An output must be above
* vdd/2 exactly while its pin is above dvdd/2, and its complement below. A
* latch left against its pin by a transient operating point moves vref by a
* few trim steps at most, which the window on vref alone does not see. Every
* flag is cleared before it is computed, so a missing vector fails.
let shifters_ok = 0
let shifters_agree = 0
let st_outside = 1e3*(1 - st_window)

* speed pin
let pin_high = 0
let pin_low = 0
let y_high = 0
let y_low = 0
let yb_high = 0
let yb_low = 0
let pin_high = vecmin(v(speed) - v(dvdd)/2 + st_outside) gt 0
let pin_low = vecmax(v(speed) - v(dvdd)/2 - st_outside) lt 0
let y_high = vecmin(v({$st_core}.fast) - v(vdd)/2 + st_outside) gt 0
let y_low = vecmax(v({$st_core}.fast) - v(vdd)/2 - st_outside) lt 0
let yb_high = vecmin(v({$st_core}.fastb) - v(vdd)/2 + st_outside) gt 0
let yb_low = vecmax(v({$st_core}.fastb) - v(vdd)/2 - st_outside) lt 0
if (pin_high & y_high & yb_low) | (pin_low & y_low & yb_high)
  let shifters_agree = shifters_agree + 1
else
  echo "state check failed: fast and fastb do not follow the speed pin"
end

* trim pins
foreach bit 4 3 2 1 0
  let pin_high = 0
  let pin_low = 0
  let y_high = 0
  let y_low = 0
  let yb_high = 0
  let yb_low = 0
  let pin_high = vecmin(v("trim[$bit]") - v(dvdd)/2 + st_outside) gt 0
  let pin_low = vecmax(v("trim[$bit]") - v(dvdd)/2 - st_outside) lt 0
  let y_high = vecmin(v("{$st_core}.t[$bit]") - v(vdd)/2 + st_outside) gt 0
  let y_low = vecmax(v("{$st_core}.t[$bit]") - v(vdd)/2 - st_outside) lt 0
  let yb_high = vecmin(v("{$st_core}.tb[$bit]") - v(vdd)/2 + st_outside) gt 0
  let yb_low = vecmax(v("{$st_core}.tb[$bit]") - v(vdd)/2 - st_outside) lt 0
  if (pin_high & y_high & yb_low) | (pin_low & y_low & yb_high)
    let shifters_agree = shifters_agree + 1
  else
    echo "state check failed: t[$bit] and tb[$bit] do not follow trim[$bit]"
  end
end

if shifters_agree eq 6
  let shifters_ok = 1
end
