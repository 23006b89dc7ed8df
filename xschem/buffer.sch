v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TCFC buffer, unity-gain follower on vref} 0 0 0 0 0.4 0.4 {}
T {Typed out by xschem/gen/buffer.py. Edit the script, not this schematic.} 0 40 0 0 0.2 0.2 {}
T {Input stage: folded cascode, PMOS pair} 400 100 0 0 0.3 0.3 {}
T {Gain stage with TCFC feedback} 1800 100 0 0 0.3 0.3 {}
T {Push-pull output stage} 1800 1520 0 0 0.3 0.3 {}
T {Sizing, noise first ("Design procedure for optimizing CMOS low noise operational amplifiers", section 3.2)
1. gm1 from the 7 uVrms output share, flicker included. Flicker dominates, so the pair area is chosen first:
   400 um2 per side gives 3.3 uVrms for the pair, the whole buffer stays near 3.5 uVrms at tt.
2. C1 on v1 is the output PMOS gate (0.41 pF) plus replica, drains and wire, about 0.5 pF.
   Cm1 = 2.0 pF stays above 3 C1, so the output pole is not halved.
3. gm1 = 0.29 mS gives gm1/(2 pi Cm1) = 23 MHz. Above the mirror pole only the right half of the pair drives v1,
   so the loop crosses at 9.8 MHz (tt, fast) with 63 deg. The kick is taken up by Cm1 and Cm2 within 5 ns.
4. I_tail = 30 uA gives 15 V/us on Cm1 and leaves the sinks 1.36 times the tail, so a steered pair keeps both fold
   cascodes on. MP0C holds MP0 at the source-drain voltage of its replica.
5. Output stage: 48 units of 6u/0.5u at 0.6 uA/sq. The replica MP9 and the 1:6 mirror set I_out = 8 I13.
6. TCFC: gmt/Cm2 = 110 MHz, above 3 f_c. Cm2 = 0.98 pF damps the inner loop, which is closed through CL.
7. From vref, the loop through Cm1, MP9, the mirror, v2 and MNO looks like 155 nH and rings with the 22 pF.
   CSN into the diode MNSN damps it, 1/gm about 8 kOhm in fast mode and scaled with the mode like every bias.
All bias currents are PTAT and scale 9:1 with fast; every device here keeps its size in both modes.} 0 2120 0 0 0.2 0.2 {}
C {devices/iopin.sym} 100 120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 180 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 100 210 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 100 240 0 0 {name=p5 lab=out}
C {devices/ipin.sym} 100 270 0 0 {name=p6 lab=vbp_tail}
C {devices/ipin.sym} 100 300 0 0 {name=p7 lab=vbn_sink}
C {devices/ipin.sym} 100 330 0 0 {name=p8 lab=vbn_casc}
C {devices/ipin.sym} 100 360 0 0 {name=p9 lab=vbp_casc}
C {devices/ipin.sym} 100 390 0 0 {name=p10 lab=vbp_tcfc}
C {devices/ipin.sym} 100 420 0 0 {name=p11 lab=vbp_cg}
C {devices/ipin.sym} 100 450 0 0 {name=p12 lab=fastb}
C {devices/iopin.sym} 100 480 0 0 {name=p13 lab=v1}
C {devices/iopin.sym} 100 510 0 0 {name=p14 lab=c1}
C {devices/iopin.sym} 100 540 0 0 {name=p15 lab=x}
C {devices/iopin.sym} 100 570 0 0 {name=p16 lab=c2}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 220 0 0 {name=MP0
l=2u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 740 250 740 280 {lab=tc}
C {devices/lab_pin.sym} 740 280 0 1 {name=l1 lab=tc}
C {devices/lab_pin.sym} 700 220 0 0 {name=l2 lab=vbp_tail}
N 740 190 740 160 {lab=vdd}
C {devices/lab_pin.sym} 740 160 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 740 220 0 1 {name=l4 lab=vdd}
T {tail 30 uA, the sinks 1.36 times that,
so neither fold cascode cuts off
when the pair is steered fully} 870 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1230 220 0 0 {name=MP0C
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1250 250 1250 280 {lab=tail}
C {devices/lab_pin.sym} 1250 280 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 1210 220 0 0 {name=l6 lab=vbp_casc}
N 1250 190 1250 160 {lab=tc}
C {devices/lab_pin.sym} 1250 160 0 1 {name=l7 lab=tc}
C {devices/lab_pin.sym} 1250 220 0 1 {name=l8 lab=vdd}
T {cascode: MP0 sits at its replica's Vsd} 1380 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 380 0 0 {name=MP1A
l=1u
w=400u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 740 410 740 440 {lab=fa}
C {devices/lab_pin.sym} 740 440 0 1 {name=l9 lab=fa}
C {devices/lab_pin.sym} 700 380 0 0 {name=l10 lab=inn}
N 740 350 740 320 {lab=tail}
C {devices/lab_pin.sym} 740 320 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 740 380 0 1 {name=l12 lab=tail}
T {gm1 0.29 mS at 15 uA (gm/Id 19)
400 um2 per side sets the flicker} 870 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1230 380 0 0 {name=MP1B
l=1u
w=400u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1250 410 1250 440 {lab=fb}
C {devices/lab_pin.sym} 1250 440 0 1 {name=l13 lab=fb}
C {devices/lab_pin.sym} 1210 380 0 0 {name=l14 lab=inp}
N 1250 350 1250 320 {lab=tail}
C {devices/lab_pin.sym} 1250 320 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1250 380 0 1 {name=l16 lab=tail}
T {bulk on the tail: no body effect
in the pair} 1380 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 540 0 0 {name=MN3A
l=24u
w=60u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 740 510 740 480 {lab=fa}
C {devices/lab_pin.sym} 740 480 0 1 {name=l17 lab=fa}
C {devices/lab_pin.sym} 700 540 0 0 {name=l18 lab=vbn_sink}
N 740 570 740 600 {lab=vss}
C {devices/lab_pin.sym} 740 600 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 740 540 0 1 {name=l20 lab=vss}
T {41 uA at gm/Id 3.5: gm3/gm1 0.39} 870 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1230 540 0 0 {name=MN3B
l=24u
w=60u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1250 510 1250 480 {lab=fb}
C {devices/lab_pin.sym} 1250 480 0 1 {name=l21 lab=fb}
C {devices/lab_pin.sym} 1210 540 0 0 {name=l22 lab=vbn_sink}
N 1250 570 1250 600 {lab=vss}
C {devices/lab_pin.sym} 1250 600 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1250 540 0 1 {name=l24 lab=vss}
T {1440 um2 each: offset and the
fast/low-power shift} 1380 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 700 0 0 {name=MN5A
l=0.5u
w=30u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 740 670 740 640 {lab=m}
C {devices/lab_pin.sym} 740 640 0 1 {name=l25 lab=m}
C {devices/lab_pin.sym} 700 700 0 0 {name=l26 lab=vbn_casc}
N 740 730 740 760 {lab=fa}
C {devices/lab_pin.sym} 740 760 0 1 {name=l27 lab=fa}
C {devices/lab_pin.sym} 740 700 0 1 {name=l28 lab=vss}
T {cascode, short L keeps the
fold pole high} 870 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1230 700 0 0 {name=MN5B
l=0.5u
w=30u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1250 670 1250 640 {lab=v1}
C {devices/lab_pin.sym} 1250 640 0 1 {name=l29 lab=v1}
C {devices/lab_pin.sym} 1210 700 0 0 {name=l30 lab=vbn_casc}
N 1250 730 1250 760 {lab=fb}
C {devices/lab_pin.sym} 1250 760 0 1 {name=l31 lab=fb}
C {devices/lab_pin.sym} 1250 700 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 860 0 0 {name=MP7A
l=14u
w=200u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 740 890 740 920 {lab=ma}
C {devices/lab_pin.sym} 740 920 0 1 {name=l33 lab=ma}
C {devices/lab_pin.sym} 700 860 0 0 {name=l34 lab=m}
N 740 830 740 800 {lab=vdd}
C {devices/lab_pin.sym} 740 800 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 740 860 0 1 {name=l36 lab=vdd}
T {mirror, 2800 um2 for flicker and offset} 870 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1230 860 0 0 {name=MP7B
l=14u
w=200u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1250 890 1250 920 {lab=mb}
C {devices/lab_pin.sym} 1250 920 0 1 {name=l37 lab=mb}
C {devices/lab_pin.sym} 1210 860 0 0 {name=l38 lab=m}
N 1250 830 1250 800 {lab=vdd}
C {devices/lab_pin.sym} 1250 800 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1250 860 0 1 {name=l40 lab=vdd}
T {18 pF of gate on m puts the mirror
pole near 1.1 MHz, well below f_c} 1380 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1020 0 0 {name=MP8A
l=0.5u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 740 1050 740 1080 {lab=m}
C {devices/lab_pin.sym} 740 1080 0 1 {name=l41 lab=m}
C {devices/lab_pin.sym} 700 1020 0 0 {name=l42 lab=vbp_casc}
N 740 990 740 960 {lab=ma}
C {devices/lab_pin.sym} 740 960 0 1 {name=l43 lab=ma}
C {devices/lab_pin.sym} 740 1020 0 1 {name=l44 lab=vdd}
T {cascode, Vdsat 0.13 V leaves room
for v1 at ff_hot} 870 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1230 1020 0 0 {name=MP8B
l=0.5u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1250 1050 1250 1080 {lab=v1}
C {devices/lab_pin.sym} 1250 1080 0 1 {name=l45 lab=v1}
C {devices/lab_pin.sym} 1210 1020 0 0 {name=l46 lab=vbp_casc}
N 1250 990 1250 960 {lab=mb}
C {devices/lab_pin.sym} 1250 960 0 1 {name=l47 lab=mb}
C {devices/lab_pin.sym} 1250 1020 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 220 0 0 {name=MP9
l=0.5u
w=6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2160 250 2160 280 {lab=a}
C {devices/lab_pin.sym} 2160 280 0 1 {name=l49 lab=a}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l50 lab=v1}
N 2160 190 2160 160 {lab=vdd}
C {devices/lab_pin.sym} 2160 160 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2160 220 0 1 {name=l52 lab=vdd}
T {one output unit: class-AB replica} 2290 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 380 0 0 {name=MN10
l=0.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2160 350 2160 320 {lab=a}
C {devices/lab_pin.sym} 2160 320 0 1 {name=l53 lab=a}
C {devices/lab_pin.sym} 2120 380 0 0 {name=l54 lab=a}
N 2160 410 2160 440 {lab=vss}
C {devices/lab_pin.sym} 2160 440 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2160 380 0 1 {name=l56 lab=vss}
T {mirror 1:6, I(MP9) = I13/6} 2290 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 540 0 0 {name=MN13[5:0]
l=0.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2160 510 2160 480 {lab=v2}
C {devices/lab_pin.sym} 2160 480 0 1 {name=l57 lab=v2}
C {devices/lab_pin.sym} 2120 540 0 0 {name=l58 lab=a}
N 2160 570 2160 600 {lab=vss}
C {devices/lab_pin.sym} 2160 600 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2160 540 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 700 0 0 {name=MP11
l=1u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2160 730 2160 760 {lab=x}
C {devices/lab_pin.sym} 2160 760 0 1 {name=l61 lab=x}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l62 lab=vbp_tcfc}
N 2160 670 2160 640 {lab=vdd}
C {devices/lab_pin.sym} 2160 640 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2160 700 0 1 {name=l64 lab=vdd}
T {I13 = 57 uA} 2290 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 860 0 0 {name=MP12
l=0.5u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2160 890 2160 920 {lab=v2}
C {devices/lab_pin.sym} 2160 920 0 1 {name=l65 lab=v2}
C {devices/lab_pin.sym} 2120 860 0 0 {name=l66 lab=vbp_cg}
N 2160 830 2160 800 {lab=x}
C {devices/lab_pin.sym} 2160 800 0 1 {name=l67 lab=x}
C {devices/lab_pin.sym} 2160 860 0 1 {name=l68 lab=vdd}
T {gmt 0.68 mS, common-gate buffer
for the Cm2 current} 2290 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2140 1000 0 0 {name=CM2
model=cap_cmim
w=25.6u
l=25.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2140 970 0 0 {name=l69 lab=c2}
C {devices/lab_pin.sym} 2140 1030 0 0 {name=l70 lab=out}
T {Cm2 0.98 pF: gmt/Cm2 110 MHz} 2290 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 1140 0 0 {name=MPSN
l=1u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2160 1170 2160 1200 {lab=v2d}
C {devices/lab_pin.sym} 2160 1200 0 1 {name=l71 lab=v2d}
C {devices/lab_pin.sym} 2120 1140 0 0 {name=l72 lab=vbp_tcfc}
N 2160 1110 2160 1080 {lab=vdd}
C {devices/lab_pin.sym} 2160 1080 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2160 1140 0 1 {name=l74 lab=vdd}
T {8 uA fast, 0.9 uA low power} 2290 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 1140 0 0 {name=MNSN
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2670 1110 2670 1080 {lab=v2d}
C {devices/lab_pin.sym} 2670 1080 0 1 {name=l75 lab=v2d}
C {devices/lab_pin.sym} 2630 1140 0 0 {name=l76 lab=v2d}
N 2670 1170 2670 1200 {lab=vss}
C {devices/lab_pin.sym} 2670 1200 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2670 1140 0 1 {name=l78 lab=vss}
T {1/gm follows the mode, so the damping
zero stays below each mode's ring} 2800 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2140 1280 0 0 {name=CSN[1:0]
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2140 1250 0 0 {name=l79 lab=v2}
C {devices/lab_pin.sym} 2140 1310 0 0 {name=l80 lab=v2d}
T {4 pF with MNSN damp the ring of v2
against the 22 pF on out} 2290 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 1640 0 0 {name=MPO[47:0]
l=0.5u
w=6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2160 1670 2160 1700 {lab=out}
C {devices/lab_pin.sym} 2160 1700 0 1 {name=l81 lab=out}
C {devices/lab_pin.sym} 2120 1640 0 0 {name=l82 lab=v1}
N 2160 1610 2160 1580 {lab=vdd}
C {devices/lab_pin.sym} 2160 1580 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2160 1640 0 1 {name=l84 lab=vdd}
T {48 units of MP9: I_out = 8 I13
= 435 uA, 0.41 pF of gate on v1} 2290 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 1800 0 0 {name=MNO
l=0.5u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2160 1770 2160 1740 {lab=out}
C {devices/lab_pin.sym} 2160 1740 0 1 {name=l85 lab=out}
C {devices/lab_pin.sym} 2120 1800 0 0 {name=l86 lab=v2}
N 2160 1830 2160 1860 {lab=vss}
C {devices/lab_pin.sym} 2160 1860 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2160 1800 0 1 {name=l88 lab=vss}
T {Vdsat 0.2 V keeps v2 near 0.15 pF} 2290 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2140 1940 0 0 {name=CM1
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2140 1910 0 0 {name=l89 lab=c1}
C {devices/lab_pin.sym} 2140 1970 0 0 {name=l90 lab=out}
T {Cm1 2.0 pF, four times C1 on v1} 2290 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2140 1400 0 0 {name=CCG
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2140 1370 0 0 {name=l91 lab=vbp_cg}
C {devices/lab_pin.sym} 2140 1430 0 0 {name=l92 lab=vss}
T {2 pF holds vbp_cg against the swing of x
through the MP12 gate; without it the
low-power kick tail doubles. To vss,
like x, which Cm2 holds to out} 2290 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1160 0 0 {name=CQ
model=cap_cmim
w=4.7u
l=4.7u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l93 lab=inp}
C {devices/lab_pin.sym} 720 1190 0 0 {name=l94 lab=fastb}
T {33 fF: takes back the 90 to 100 fC that
the pair and fold push into vset when
the tail steps 9:1 with speed} 870 1130 0 0 0.2 0.2 {}
