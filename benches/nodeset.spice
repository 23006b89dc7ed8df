* nodeset: operating points from a cold start for the generated starting
* guess spice/nodeset.inc (scripts/nodeset.py reads the files written here).
* Fast mode at code 0, low power at code 0, and fast mode with each trim
* bit alone, so that the guess follows the speed and trim params.
.include $ROOT/spice/blaref.spice
.include $ROOT/benches/adc_load.spice
.include $ROOT/benches/pins.spice
.param speed=1 trimcode=0

vvdd vdd 0 {vdd}
xref vdd 0 dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref blaref
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xhold ck_ref ck_refb ck_gnd ck_gndb 0 adc_hold on=1

.control
set filetype=ascii
set st_core = xref.xcore
let good = 0
let signed = 0

* fast mode at code 0 and with each bit alone, then low power at code 0;
* a point that fails its state check is not written
foreach speed 1 0
  foreach code 0 1 2 4 8 16
    if ($speed eq 1) | ($code eq 0)
      alterparam speed = $speed
      alterparam trimcode = $code
      reset
      op
      let const.signed = $code - 32*($code ge 16)
      let st_window = 1
      let st_vref = v(vref) - 2.5m*const.signed
      let st_vbg = v(xref.xcore.vbg)
      let st_ve = v(xref.xcore.xbg.ve)
      .include $ROOT/benches/state.inc
      if state_ok
        write op_{$speed}_{$code}.raw
        let const.good = const.good + 1
      end
    end
  end
end
if good eq 7
  let points = good
  print points
else
  echo "no figures: a state check failed"
end
.endc
.end
