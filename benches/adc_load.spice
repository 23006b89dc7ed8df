* ADC sampling network on vref and its bench clock

* Sampling network: one 2 pF cap_cmim, an sg13_hv switch to vref and one to
* ground, each with a half-size dummy that takes back its channel charge
.subckt adc_load vref vss ck_ref ck_refb ck_gnd ck_gndb
rg_ref ck_ref g_ref 50
rg_refb ck_refb g_refb 50
rg_gnd ck_gnd g_gnd 50
rg_gndb ck_gndb g_gndb 50

* reference switch: 0.5 ns with 2 pF in series with 20 pF
xsw_ref vref g_ref top vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xdm_ref vref g_refb vref vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* ground switch and its dummy on the sampling plate
xsw_gnd top g_gnd vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xdm_gnd top g_gndb top vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* 36.5 um square plate, 2.00 pF
xcs top vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends adc_load

* The same network with its ground switch going to a reset node, for kicks
* of less than the full charge
.subckt adc_load_reset vref vss reset ck_ref ck_refb ck_gnd ck_gndb
rg_ref ck_ref g_ref 50
rg_refb ck_refb g_refb 50
rg_gnd ck_gnd g_gnd 50
rg_gndb ck_gndb g_gndb 50
xsw_ref vref g_ref top vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xdm_ref vref g_refb vref vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsw_gnd top g_gnd reset vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xdm_gnd top g_gndb top vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xcs top vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends adc_load_reset

* Bench clock at vdd level with 1 ns edges. Phases run edge start to edge
* start: vref phase tref, gap tgap, ground phase tgnd, gap tgap. The first
* kick lands at tstart; before it the plate is held at ground, so the DC point
* is the reference with no kick.
.subckt adc_clock ck_ref ck_refb ck_gnd ck_gndb vss
+ params: tstart=1u tper=100n tref=75n tgap=2.5n
vck_ref ck_ref vss pulse(0 {vdd} {tstart} 1n 1n {tref-1n} {tper})
vck_refb ck_refb vss pulse({vdd} 0 {tstart} 1n 1n {tref-1n} {tper})
vck_gnd ck_gnd vss pulse({vdd} 0 {tstart-tgap} 1n 1n {tref+2*tgap-1n} {tper})
vck_gndb ck_gndb vss pulse(0 {vdd} {tstart-tgap} 1n 1n {tref+2*tgap-1n} {tper})
.ends adc_clock

* Static clock for DC, AC and noise benches: on=1 holds the plate on vref
* (22 pF), on=0 holds it at ground with vref left on the decap alone
.subckt adc_hold ck_ref ck_refb ck_gnd ck_gndb vss params: on=1
vck_ref ck_ref vss {on*vdd}
vck_refb ck_refb vss {(1-on)*vdd}
vck_gnd ck_gnd vss {(1-on)*vdd}
vck_gndb ck_gndb vss {on*vdd}
.ends adc_hold
