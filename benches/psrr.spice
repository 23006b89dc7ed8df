* psrr: supply rejection at 10 kHz, 1 MHz and 10 MHz, fast and low-power mode
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0
.include $ROOT/spice/nodeset.inc

vvdd vdd 0 dc {vdd} ac 1
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref blaref
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on=1
* the hold keeps the sampling capacitor on vref: its plate starts there
.nodeset v(xadc.top)=1

.control
* results live in the const plot, since every analysis opens a new plot
let state_fast = 0
let state_lp = 0
let fast_10k = 0
let fast_1m = 0
let fast_10m = 0
let lp_10k = 0
let lp_1m = 0
let lp_10m = 0
let points_ok = 0
set st_core = xref.xcore

* Fast mode. 20 points a decade from 10 Hz put 10 kHz, 1 MHz and 10 MHz at
* points 60, 100 and 120; the whole sweep is the datasheet's curve.
op
let st_window = 1
let st_vref = v(vref)
let st_vbg = v(xref.xcore.vbg)
let st_ve = v(xref.xcore.xbg.ve)
.include $ROOT/benches/state.inc
let const.state_fast = state_ok
ac dec 20 10 100meg
let f = real(frequency)
if (length(f) eq 141) & (abs(f[60]/10k - 1) lt 1m) & (abs(f[100]/1meg - 1) lt 1m) & (abs(f[120]/10meg - 1) lt 1m)
  let const.points_ok = points_ok + 1
end
let rej = -20*log10(abs(v(vref)))
wrdata psrr_fast.txt rej
let const.fast_10k = rej[60]
let const.fast_1m = rej[100]
let const.fast_10m = rej[120]

* low-power mode
alterparam speed=0
reset
op
let st_window = 1
let st_vref = v(vref)
let st_vbg = v(xref.xcore.vbg)
let st_ve = v(xref.xcore.xbg.ve)
.include $ROOT/benches/state.inc
let const.state_lp = state_ok
ac dec 20 10 100meg
let f = real(frequency)
if (length(f) eq 141) & (abs(f[60]/10k - 1) lt 1m) & (abs(f[100]/1meg - 1) lt 1m) & (abs(f[120]/10meg - 1) lt 1m)
  let const.points_ok = points_ok + 1
end
let rej = -20*log10(abs(v(vref)))
wrdata psrr_lp.txt rej
let const.lp_10k = rej[60]
let const.lp_1m = rej[100]
let const.lp_10m = rej[120]

if state_fast & state_lp & (points_ok eq 2)
  let psrr_10k_db = fast_10k
  let psrr_1m_db = fast_1m
  let psrr_10m_db = fast_10m
  let psrr_lp_10k_db = lp_10k
  let psrr_lp_1m_db = lp_1m
  let psrr_lp_10m_db = lp_10m
  print psrr_10k_db psrr_1m_db psrr_10m_db psrr_lp_10k_db psrr_lp_1m_db psrr_lp_10m_db
else
  echo "no figures: a state check failed or the sweep missed its frequencies"
end
.endc
.end
