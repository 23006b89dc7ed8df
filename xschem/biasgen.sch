v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator for the TCFC buffer, PTAT from vpp} 0 0 0 0 0.4 0.4 {}
T {Typed out by xschem/gen/biasgen.py. Edit the script, not this schematic.} 0 40 0 0 0.2 0.2 {}
T {Master: half a sink} 400 100 0 0 0.3 0.3 {}
T {Reference for the fixed cascode current} 400 840 0 0 0.3 0.3 {}
T {Cascode line, fixed current} 400 1580 0 0 0.3 0.3 {}
T {Slaves on vbn_sink} 1500 100 0 0 0.3 0.3 {}
T {PMOS replica diodes} 2500 100 0 0 0.3 0.3 {}
T {Estimated wire loads} 2500 1000 0 0 0.3 0.3 {}
T {One master, half a sink, sets vbn_sink: 20.5 uA in fast mode, 2.28 uA in low power. Only one slice
hangs on vpp; the eight fast slices sit on a local line, so their switching never reaches the bandgap. Every PMOS
bias line is a slave of vbn_sink through one MN3 finger, so the tail, the sinks, the TCFC source and the cascodes
all follow one gate voltage when the mode changes. The tail replica MP0R sits under its own cascode, at MP0's Vsd.
vbn_casc comes from a fixed 5 uA stack, about 1.7 V, and does not move with the mode. vbp_casc adds a fixed 1.0 uA so that MP7
keeps its headroom in low power. Buffer devices are not sliced: their gates follow these replica diodes, whose
density changes with the mode exactly as the buffer devices do.} 0 2060 0 0 0.2 0.2 {}
C {devices/iopin.sym} 100 120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 180 0 0 {name=p3 lab=vpp}
C {devices/ipin.sym} 100 210 0 0 {name=p4 lab=fast}
C {devices/ipin.sym} 100 240 0 0 {name=p5 lab=fastb}
C {devices/opin.sym} 100 270 0 0 {name=p6 lab=vbp_tail}
C {devices/opin.sym} 100 300 0 0 {name=p7 lab=vbn_sink}
C {devices/opin.sym} 100 330 0 0 {name=p8 lab=vbn_casc}
C {devices/opin.sym} 100 360 0 0 {name=p9 lab=vbp_casc}
C {devices/opin.sym} 100 390 0 0 {name=p10 lab=vbp_tcfc}
C {devices/opin.sym} 100 420 0 0 {name=p11 lab=vbp_cg}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 220 0 0 {name=MPS
l=2u
w=4.56u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 520 250 520 280 {lab=ps}
C {devices/lab_pin.sym} 520 280 0 1 {name=l1 lab=ps}
C {devices/lab_pin.sym} 480 220 0 0 {name=l2 lab=vpp}
N 520 190 520 160 {lab=vdd}
C {devices/lab_pin.sym} 520 160 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 520 220 0 1 {name=l4 lab=vdd}
T {P copy slice, 2.28 uA, always on} 650 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 220 0 0 {name=MPSW
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1020 250 1020 280 {lab=nm}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l5 lab=nm}
C {devices/lab_pin.sym} 980 220 0 0 {name=l6 lab=vss}
N 1020 190 1020 160 {lab=ps}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l7 lab=ps}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l8 lab=vdd}
T {closed dummy} 1150 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 380 0 0 {name=MPSF[7:0]
l=2u
w=4.56u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 520 410 520 440 {lab=psf}
C {devices/lab_pin.sym} 520 440 0 1 {name=l9 lab=psf}
C {devices/lab_pin.sym} 480 380 0 0 {name=l10 lab=vpl}
N 520 350 520 320 {lab=vdd}
C {devices/lab_pin.sym} 520 320 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 520 380 0 1 {name=l12 lab=vdd}
T {eight slices, fast only, on vpl: their
gate charge steps vpl, never vpp} 650 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 380 0 0 {name=MPSWF
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1020 410 1020 440 {lab=nm}
C {devices/lab_pin.sym} 1020 440 0 1 {name=l13 lab=nm}
C {devices/lab_pin.sym} 980 380 0 0 {name=l14 lab=fastb}
N 1020 350 1020 320 {lab=psf}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l15 lab=psf}
C {devices/lab_pin.sym} 1020 380 0 1 {name=l16 lab=vdd}
T {drain switch on fast} 1150 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 540 0 0 {name=MN5R
l=0.5u
w=29.4u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 520 510 520 480 {lab=nm}
C {devices/lab_pin.sym} 520 480 0 1 {name=l17 lab=nm}
C {devices/lab_pin.sym} 480 540 0 0 {name=l18 lab=nm}
N 520 570 520 600 {lab=vbn_sink}
C {devices/lab_pin.sym} 520 600 0 1 {name=l19 lab=vbn_sink}
C {devices/lab_pin.sym} 520 540 0 1 {name=l20 lab=vss}
T {MN5 density, keeps the master's
drain as the sinks' was} 650 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 700 0 0 {name=MN3R
l=24u
w=30u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 520 670 520 640 {lab=vbn_sink}
C {devices/lab_pin.sym} 520 640 0 1 {name=l21 lab=vbn_sink}
C {devices/lab_pin.sym} 480 700 0 0 {name=l22 lab=vbn_sink}
N 520 730 520 760 {lab=vss}
C {devices/lab_pin.sym} 520 760 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 700 0 1 {name=l24 lab=vss}
T {half an MN3 at 20.5 uA: tau of the
17 pF line about 0.2 us at gm/Id 3.9} 650 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1700 0 0 {name=MPC
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 520 1730 520 1760 {lab=vbn_casc}
C {devices/lab_pin.sym} 520 1760 0 1 {name=l25 lab=vbn_casc}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l26 lab=vpp}
N 520 1670 520 1640 {lab=vdd}
C {devices/lab_pin.sym} 520 1640 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 520 1700 0 1 {name=l28 lab=vdd}
T {P unit copy, 5 uA PTAT, both modes} 650 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1860 0 0 {name=MNC5
l=0.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 520 1830 520 1800 {lab=vbn_casc}
C {devices/lab_pin.sym} 520 1800 0 1 {name=l29 lab=vbn_casc}
C {devices/lab_pin.sym} 480 1860 0 0 {name=l30 lab=vbn_casc}
N 520 1890 520 1920 {lab=nc}
C {devices/lab_pin.sym} 520 1920 0 1 {name=l31 lab=nc}
C {devices/lab_pin.sym} 520 1860 0 1 {name=l32 lab=vss}
T {vbn_casc about 1.7 V in both modes: the sinks keep
0.3 V over saturation in fast mode, the pair
keeps its Vds in low power at 85 C} 650 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1860 0 0 {name=MNC3
l=24u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1080 1830 1080 1800 {lab=nc}
C {devices/lab_pin.sym} 1080 1800 0 1 {name=l33 lab=nc}
C {devices/lab_pin.sym} 1040 1860 0 0 {name=l34 lab=nc}
N 1080 1890 1080 1920 {lab=vss}
C {devices/lab_pin.sym} 1080 1920 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1080 1860 0 1 {name=l36 lab=vss}
T {four MN3 fingers at 5 uA} 1210 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 960 0 0 {name=MPR
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 520 990 520 1020 {lab=nref}
C {devices/lab_pin.sym} 520 1020 0 1 {name=l37 lab=nref}
C {devices/lab_pin.sym} 480 960 0 0 {name=l38 lab=vpp}
N 520 930 520 900 {lab=vdd}
C {devices/lab_pin.sym} 520 900 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 520 960 0 1 {name=l40 lab=vdd}
T {P unit copy, 5 uA PTAT} 650 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1120 0 0 {name=MNR
l=4u
w=4.64u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 520 1090 520 1060 {lab=nref}
C {devices/lab_pin.sym} 520 1060 0 1 {name=l41 lab=nref}
C {devices/lab_pin.sym} 480 1120 0 0 {name=l42 lab=nref}
N 520 1150 520 1180 {lab=vss}
C {devices/lab_pin.sym} 520 1180 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 520 1120 0 1 {name=l44 lab=vss}
T {reference diode for the NMOS slices} 650 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1280 0 0 {name=MNL
l=4u
w=4.64u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 520 1250 520 1220 {lab=vpl}
C {devices/lab_pin.sym} 520 1220 0 1 {name=l45 lab=vpl}
C {devices/lab_pin.sym} 480 1280 0 0 {name=l46 lab=nref}
N 520 1310 520 1340 {lab=vss}
C {devices/lab_pin.sym} 520 1340 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 520 1280 0 1 {name=l48 lab=vss}
T {5 uA into the local line} 650 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1280 0 0 {name=MPL
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1020 1310 1020 1340 {lab=vpl}
C {devices/lab_pin.sym} 1020 1340 0 1 {name=l49 lab=vpl}
C {devices/lab_pin.sym} 980 1280 0 0 {name=l50 lab=vpl}
N 1020 1250 1020 1220 {lab=vdd}
C {devices/lab_pin.sym} 1020 1220 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1020 1280 0 1 {name=l52 lab=vdd}
T {local P line for the fast slices} 1150 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1440 0 0 {name=MNK[1:0]
l=4u
w=0.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 520 1410 520 1380 {lab=vbp_casc}
C {devices/lab_pin.sym} 520 1380 0 1 {name=l53 lab=vbp_casc}
C {devices/lab_pin.sym} 480 1440 0 0 {name=l54 lab=nref}
N 520 1470 520 1500 {lab=vss}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 520 1440 0 1 {name=l56 lab=vss}
T {fixed 1.0 uA in vbp_casc, both modes:
MP7 keeps its Vds in low power} 650 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 220 0 0 {name=MNST
l=24u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1620 190 1620 160 {lab=st}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l57 lab=st}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l58 lab=vbn_sink}
N 1620 250 1620 280 {lab=vss}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l60 lab=vss}
T {6.8 uA fast, 0.76 uA low power} 1750 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 220 0 0 {name=MNSTC
l=0.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2080 190 2080 160 {lab=vbp_tail}
C {devices/lab_pin.sym} 2080 160 0 1 {name=l61 lab=vbp_tail}
C {devices/lab_pin.sym} 2040 220 0 0 {name=l62 lab=vbn_casc}
N 2080 250 2080 280 {lab=st}
C {devices/lab_pin.sym} 2080 280 0 1 {name=l63 lab=st}
C {devices/lab_pin.sym} 2080 220 0 1 {name=l64 lab=vss}
T {MN5A density} 2210 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 380 0 0 {name=MNSC
l=24u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1620 350 1620 320 {lab=sc}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l65 lab=sc}
C {devices/lab_pin.sym} 1580 380 0 0 {name=l66 lab=vbn_sink}
N 1620 410 1620 440 {lab=vss}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 380 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 380 0 0 {name=MNSCC
l=0.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2080 350 2080 320 {lab=vbp_tcfc}
C {devices/lab_pin.sym} 2080 320 0 1 {name=l69 lab=vbp_tcfc}
C {devices/lab_pin.sym} 2040 380 0 0 {name=l70 lab=vbn_casc}
N 2080 410 2080 440 {lab=sc}
C {devices/lab_pin.sym} 2080 440 0 1 {name=l71 lab=sc}
C {devices/lab_pin.sym} 2080 380 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 540 0 0 {name=MNSG
l=24u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1620 510 1620 480 {lab=sg}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l73 lab=sg}
C {devices/lab_pin.sym} 1580 540 0 0 {name=l74 lab=vbn_sink}
N 1620 570 1620 600 {lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1620 540 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 540 0 0 {name=MNSGC
l=0.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2080 510 2080 480 {lab=vbp_cg}
C {devices/lab_pin.sym} 2080 480 0 1 {name=l77 lab=vbp_cg}
C {devices/lab_pin.sym} 2040 540 0 0 {name=l78 lab=vbn_casc}
N 2080 570 2080 600 {lab=sg}
C {devices/lab_pin.sym} 2080 600 0 1 {name=l79 lab=sg}
C {devices/lab_pin.sym} 2080 540 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 700 0 0 {name=MNSK
l=24u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1620 670 1620 640 {lab=sk}
C {devices/lab_pin.sym} 1620 640 0 1 {name=l81 lab=sk}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l82 lab=vbn_sink}
N 1620 730 1620 760 {lab=vss}
C {devices/lab_pin.sym} 1620 760 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 700 0 0 {name=MNSKC
l=0.5u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2080 670 2080 640 {lab=vbp_casc}
C {devices/lab_pin.sym} 2080 640 0 1 {name=l85 lab=vbp_casc}
C {devices/lab_pin.sym} 2040 700 0 0 {name=l86 lab=vbn_casc}
N 2080 730 2080 760 {lab=sk}
C {devices/lab_pin.sym} 2080 760 0 1 {name=l87 lab=sk}
C {devices/lab_pin.sym} 2080 700 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 220 0 0 {name=MP0R
l=2u
w=9.07u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2620 250 2620 280 {lab=pr}
C {devices/lab_pin.sym} 2620 280 0 1 {name=l89 lab=pr}
C {devices/lab_pin.sym} 2580 220 0 0 {name=l90 lab=vbp_tail}
N 2620 190 2620 160 {lab=vdd}
C {devices/lab_pin.sym} 2620 160 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2620 220 0 1 {name=l92 lab=vdd}
T {tail replica, 6.8 uA against 30 uA} 2750 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3160 220 0 0 {name=MP0CR
l=0.5u
w=9.07u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 3180 250 3180 280 {lab=vbp_tail}
C {devices/lab_pin.sym} 3180 280 0 1 {name=l93 lab=vbp_tail}
C {devices/lab_pin.sym} 3140 220 0 0 {name=l94 lab=vbp_casc}
N 3180 190 3180 160 {lab=pr}
C {devices/lab_pin.sym} 3180 160 0 1 {name=l95 lab=pr}
C {devices/lab_pin.sym} 3180 220 0 1 {name=l96 lab=vdd}
T {MP0C copy: MP0R sits at MP0's Vsd} 3310 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 380 0 0 {name=MP11R
l=1u
w=7.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2620 410 2620 440 {lab=vbp_tcfc}
C {devices/lab_pin.sym} 2620 440 0 1 {name=l97 lab=vbp_tcfc}
C {devices/lab_pin.sym} 2580 380 0 0 {name=l98 lab=vbp_tcfc}
N 2620 350 2620 320 {lab=vdd}
C {devices/lab_pin.sym} 2620 320 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2620 380 0 1 {name=l100 lab=vdd}
T {TCFC source replica, 6.8 uA against 57 uA} 2750 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 540 0 0 {name=MP11G
l=1u
w=7.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2620 570 2620 600 {lab=ncg}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l101 lab=ncg}
C {devices/lab_pin.sym} 2580 540 0 0 {name=l102 lab=ncg}
N 2620 510 2620 480 {lab=vdd}
C {devices/lab_pin.sym} 2620 480 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2620 540 0 1 {name=l104 lab=vdd}
T {own copy of MP11 for the vbp_cg stack,
so vbp_tcfc stays referred to vdd} 2750 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 700 0 0 {name=MP12R
l=0.5u
w=11.7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2620 730 2620 760 {lab=vbp_cg}
C {devices/lab_pin.sym} 2620 760 0 1 {name=l105 lab=vbp_cg}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l106 lab=vbp_cg}
N 2620 670 2620 640 {lab=ncg}
C {devices/lab_pin.sym} 2620 640 0 1 {name=l107 lab=ncg}
C {devices/lab_pin.sym} 2620 700 0 1 {name=l108 lab=vdd}
T {common-gate replica: vbp_cg = vdd - vsg11 - vsg12} 2750 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 860 0 0 {name=MPKR
l=1.1u
w=1.74u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2620 890 2620 920 {lab=vbp_casc}
C {devices/lab_pin.sym} 2620 920 0 1 {name=l109 lab=vbp_casc}
C {devices/lab_pin.sym} 2580 860 0 0 {name=l110 lab=vbp_casc}
N 2620 830 2620 800 {lab=vdd}
C {devices/lab_pin.sym} 2620 800 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 2620 860 0 1 {name=l112 lab=vdd}
T {diode at high density: vsg = vsd7 + vsg8} 2750 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1100 0 0 {name=CW_vbp_tail
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 2600 1070 0 0 {name=l113 lab=vbp_tail}
C {devices/lab_pin.sym} 2600 1130 0 0 {name=l114 lab=vss}
T {estimated wire load} 2750 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3010 1100 0 0 {name=CW_vbn_sink
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 3010 1070 0 0 {name=l115 lab=vbn_sink}
C {devices/lab_pin.sym} 3010 1130 0 0 {name=l116 lab=vss}
T {estimated wire load} 3160 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1220 0 0 {name=CW_vbn_casc
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 2600 1190 0 0 {name=l117 lab=vbn_casc}
C {devices/lab_pin.sym} 2600 1250 0 0 {name=l118 lab=vss}
T {estimated wire load} 2750 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3010 1220 0 0 {name=CW_vbp_casc
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 3010 1190 0 0 {name=l119 lab=vbp_casc}
C {devices/lab_pin.sym} 3010 1250 0 0 {name=l120 lab=vss}
T {estimated wire load} 3160 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1340 0 0 {name=CW_vbp_tcfc
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 2600 1310 0 0 {name=l121 lab=vbp_tcfc}
C {devices/lab_pin.sym} 2600 1370 0 0 {name=l122 lab=vss}
T {estimated wire load} 2750 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3010 1340 0 0 {name=CW_vbp_cg
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 3010 1310 0 0 {name=l123 lab=vbp_cg}
C {devices/lab_pin.sym} 3010 1370 0 0 {name=l124 lab=vss}
T {estimated wire load} 3160 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1460 0 0 {name=CW_vpp
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 2600 1430 0 0 {name=l125 lab=vpp}
C {devices/lab_pin.sym} 2600 1490 0 0 {name=l126 lab=vss}
T {estimated wire load} 2750 1430 0 0 0.2 0.2 {}
