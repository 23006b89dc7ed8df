* Stand-in reference for the bench tests: ideal parts with known answers.
* A follower of transconductance fake_gm (fake_gm_first before fake_tfirst)
* drives vref from vset, so after a kick vref recovers with tau = C/gm; a
* second path of fake_gs through a pole at fake_tslow adds a slow tail (a
* doublet) when fake_gs is not 0. vset follows the trim pins and the speed
* pin (fake_shift in low-power mode, fake_e16_* on the sign bit, fake_bow
* steps per positive code squared), moves with vdd by fake_psr and with
* temperature by fake_tc (per C), carries the noise of fake_rn and turns on
* at fake_ton. Until fake_trim_on it reads code 00000 whatever the trim
* shifters say, as a late trim DAC does. fake_glitch adds a 1 us step of that
* size to vset at fake_glitch_at. Two poles at fake_pf in the
* follower's input and three-pole inner loops (gain fake_km from v1 back to
* c1, fake_kt from x back to c2, fake_kd around the trim DAC's line loop,
* poles at fake_pi) give every loop known margins; at 1e15 Hz a pole is out
* of every sweep.
.param fake_gm=2m fake_gm_first=2m fake_tfirst=0 fake_gs=0 fake_tslow=112n
.param fake_vset=1.0 fake_step=2.5m fake_bow=0 fake_shift=0 fake_e16_fast=0 fake_e16_low=0
.param fake_vbg=1.1 fake_ve=0.099 fake_psr=1m fake_rn=1 fake_ton=0 fake_trim_on=0 fake_tc=0 fake_vce=0.7
.param fake_glitch=0 fake_glitch_at=1
.param fake_a0=1000 fake_p1=1k fake_p2=1meg
.param fake_pf=1e15 fake_km=4 fake_kt=2 fake_pi=1meg fake_kd=2

.subckt fake_shifter vdd dvdd vss a y yb
by y vss v='v(vdd)*(v(a) > 0.5*v(dvdd) ? 1 : 0)'
byb yb vss v='v(vdd) - v(y)'
.ends fake_shifter

* bandgap loop: a gain fake_a0 with poles at fake_p1 and fake_p2, broken by
* the same 0 V probe names as the real cell
.subckt fake_bandgap vdd vss vbg vpz vpp
vtarget target vss {fake_vbg*(1 + 1/fake_a0)}
eerr n0 vss target vbg {fake_a0}
r1 n0 n1 1k
c1 n1 vss {1/(6.283185307*1k*fake_p1)}
eout lp_a vss n1 vss 1
vloop lp_a lp_b 0
ein n2 vss lp_b vss 1
r2 n2 vbg 1k
c2 vbg vss {1/(6.283185307*1k*fake_p2)}
vcore ve vss {fake_ve}
vcea ca ve {fake_vce}
vceb cb eb {0.9*fake_vce}
reb eb vss 1k
.ends fake_bandgap

* three equal poles at fake_pi and a gain of -k, from in to out
.subckt fake_three_poles in out vss params: k=1
bin n0 vss v=-k*v(in)
r1 n0 p1 1k
c1 p1 vss {1/(6.283185307*1k*fake_pi)}
b1 n1 vss v=v(p1)
r2 n1 p2 1k
c2 p2 vss {1/(6.283185307*1k*fake_pi)}
b2 n2 vss v=v(p2)
r3 n2 p3 1k
c3 p3 vss {1/(6.283185307*1k*fake_pi)}
bout out vss v=v(p3)
.ends fake_three_poles

* trim DAC line loop behind the same 0 V probe names as the real cell
.subckt fake_scaling vss
vdloop pds pdg 0
xline pdg pds vss fake_three_poles k={fake_kd}
.ends fake_scaling

.subckt blaref_open vdd vss dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] out inn
+ c1 v1 c2 x
xls_speed vdd dvdd vss speed fast fastb fake_shifter
xls_trim4 vdd dvdd vss trim[4] t[4] tb[4] fake_shifter
xls_trim3 vdd dvdd vss trim[3] t[3] tb[3] fake_shifter
xls_trim2 vdd dvdd vss trim[2] t[2] tb[2] fake_shifter
xls_trim1 vdd dvdd vss trim[1] t[1] tb[1] fake_shifter
xls_trim0 vdd dvdd vss trim[0] t[0] tb[0] fake_shifter
xbg vdd vss vbg vpz vpp fake_bandgap
bset vsrc vss v='(fake_ton > 0 ? (time >= fake_ton ? 1 : 0) : 1)*(fake_vset + (time >= fake_trim_on ? 1 : 0)*(fake_step*((v(t[0]) + 2*v(t[1]) + 4*v(t[2]) + 8*v(t[3]) - 16*v(t[4]))/v(vdd)) + fake_bow*fake_step*(v(t[4]) > 0.5*v(vdd) ? 0 : ((v(t[0]) + 2*v(t[1]) + 4*v(t[2]) + 8*v(t[3]))/v(vdd))**2) - (v(t[4])/v(vdd))*(v(fast)/v(vdd)*fake_e16_fast + (1 - v(fast)/v(vdd))*fake_e16_low)) + (1 - v(fast)/v(vdd))*fake_shift + fake_psr*(v(vdd) - 3.3))*(1 + fake_tc*(temper - 27)) + fake_glitch*(time >= fake_glitch_at ? 1 : 0)*(time < fake_glitch_at + 1u ? 1 : 0)'
rnoise vsrc vset {fake_rn}
bsense s0 vss v=v(inn)
rsense1 s0 s1 1k
csense1 s1 vss {1/(6.283185307*1k*fake_pf)}
bsense1 s2 vss v=v(s1)
rsense2 s2 s3 1k
csense2 s3 vss {1/(6.283185307*1k*fake_pf)}
bfast vss out i='(time < fake_tfirst ? fake_gm_first : fake_gm)*(v(vset) - v(s3))'
gslow vss ny vset inn 1m
rslow ny vss 1k
cslow ny vss {fake_tslow/1k}
gtail vss out ny vss {fake_gs}
rload out vss 1g
bsupply vdd vss i='100u*(1 + 8*v(fast)/v(vdd))'
rv1 v1 vss 1meg
xmiller v1 c1 vss fake_three_poles k={fake_km}
rx x vss 1meg
xtcfc x c2 vss fake_three_poles k={fake_kt}
xsc vss fake_scaling
.ends blaref_open

.subckt blaref vdd vss dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref
xcore vdd vss dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref vref
+ v1 v1 x x blaref_open
xdecap vref vss decap
.ends blaref
