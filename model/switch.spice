* model blocks: the ADC's sampling switch and plate, charged from a stiff vref
.include $ROOT/benches/adc_load.spice
.param vstatic=1.0

vref vref 0 {vstatic}
xadc vref 0 ck_ref ck_refb ck_gnd ck_gndb adc_load
xclock ck_ref ck_refb ck_gnd ck_gndb 0 adc_clock tstart=20n tper=100n tref=75n tgap=2.5n

.control
tran 5p 90n 0 5p
wrdata switch.txt i(vref) v(xadc.top) v(xadc.g_ref) v(xadc.g_gnd)
echo switch done
.endc
.end
