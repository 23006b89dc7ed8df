v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {scaling stage, 4 x I_Z into R_out with a 5-bit two's complement trim} 0 0 0 0 0.4 0.4 {}
T {Typed out by xschem/gen/scaling.py. Edit the script, not this schematic.} 0 40 0 0 0.2 0.2 {}
T {Z-unit copies} 400 100 0 0 0.3 0.3 {}
T {output resistor} 400 600 0 0 0.3 0.3 {}
T {vset filter} 400 940 0 0 0.3 0.3 {}
T {trim reference, I_Z / 4} 1500 100 0 0 0.3 0.3 {}
T {enable, on for any code but 00000} 1500 840 0 0 0.3 0.3 {}
T {NMOS 5 : 2} 1500 1100 0 0 0.3 0.3 {}
T {idle detect and clamps} 2600 100 0 0 0.3 0.3 {}
T {idle is high only for code 00000 and then holds vnr at vss and vpd at vdd,
so no gate line is left at a leakage-defined voltage. A NOR of series devices
would leave floating nodes between off devices, which stall the operating point.
MIDP draws at most 0.25 uA, and only while a bit is set.} 2600 740 0 0 0.2 0.2 {}
T {PMOS line, 10 units} 2600 870 0 0 0.3 0.3 {}
T {trim elements} 3500 100 0 0 0.3 0.3 {}
T {sign element, -16 LSB} 3500 1320 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 180 0 0 {name=p3 lab=vpz}
C {devices/ipin.sym} 100 210 0 0 {name=p4 lab=t[4:0]}
C {devices/ipin.sym} 100 240 0 0 {name=p5 lab=tb[4:0]}
C {devices/opin.sym} 100 270 0 0 {name=p6 lab=vset}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=RZ[3:0]
w=1u
l=160u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 500 170 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 500 230 0 0 {name=l2 lab=sz[3:0]}
T {four Z units give 40 uA into R_out
320 um2 of copy gate, and 0.42 V across each rppd
divides the copy's dVt by about three} 650 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 340 0 0 {name=MZ[3:0]
l=4u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 520 370 520 400 {lab=vset}
C {devices/lab_pin.sym} 520 400 0 1 {name=l3 lab=vset}
C {devices/lab_pin.sym} 480 340 0 0 {name=l4 lab=vpz}
N 520 310 520 280 {lab=sz[3:0]}
C {devices/lab_pin.sym} 520 280 0 1 {name=l5 lab=sz[3:0]}
C {devices/lab_pin.sym} 520 340 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 500 480 0 0 {name=CW2
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 500 450 0 0 {name=l7 lab=vpz}
C {devices/lab_pin.sym} 500 510 0 0 {name=l8 lab=vss}
T {estimated wire load} 650 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 700 0 0 {name=RO1
w=4u
l=192.53u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 500 670 0 0 {name=l9 lab=vset}
C {devices/lab_pin.sym} 500 730 0 0 {name=l10 lab=ro}
T {R_out = 25.0 kOhm, so vset = 4 I_Z R_out = 1.000 V
w=4u and 1540 um2 keep its mismatch near 0.04 %
two heads match the contact share of R_Z, so the tempco cancels
to re-centre, scale l by 10.0 uA / I_Z} 650 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 820 0 0 {name=RO0
w=4u
l=192.53u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 500 790 0 0 {name=l11 lab=ro}
C {devices/lab_pin.sym} 500 850 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 1040 0 0 {name=CS[3:0]
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 500 1010 0 0 {name=l13 lab=vset}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l14 lab=vss}
T {4 x 5.0 pF hold vset against the buffer's input kick} 650 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1160 0 0 {name=CW1
model=cparasitic
C=50f
spiceprefix=X}
C {devices/lab_pin.sym} 500 1130 0 0 {name=l15 lab=vset}
C {devices/lab_pin.sym} 500 1190 0 0 {name=l16 lab=vss}
T {estimated wire load} 650 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RR0
w=1u
l=160u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l17 lab=rr1}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l18 lab=sr}
C {sg13g2_pr/rppd.sym} 1600 320 0 0 {name=RR1
w=1u
l=160u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l19 lab=rr2}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l20 lab=rr1}
C {sg13g2_pr/rppd.sym} 1600 440 0 0 {name=RR2
w=1u
l=160u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1600 410 0 0 {name=l21 lab=rr3}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l22 lab=rr2}
C {sg13g2_pr/rppd.sym} 1600 560 0 0 {name=RR3
w=1u
l=160u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1600 590 0 0 {name=l24 lab=rr3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 700 0 0 {name=MR
l=4u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1620 730 1620 760 {lab=dr}
C {devices/lab_pin.sym} 1620 760 0 1 {name=l25 lab=dr}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l26 lab=vpz}
N 1620 670 1620 640 {lab=sr}
C {devices/lab_pin.sym} 1620 640 0 1 {name=l27 lab=sr}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l28 lab=vdd}
T {w / 4 and 4 R_Z in series keep the
Z unit's density at 2.50 uA} 1750 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 960 0 0 {name=MEN[4:0]
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1620 930 1620 900 {lab=dr}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l29 lab=dr}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l30 lab=t[4:0]}
N 1620 990 1620 1020 {lab=vnr}
C {devices/lab_pin.sym} 1620 1020 0 1 {name=l31 lab=vnr}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1220 0 0 {name=MND[4:0]
l=240u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1620 1190 1620 1160 {lab=vnr}
C {devices/lab_pin.sym} 1620 1160 0 1 {name=l33 lab=vnr}
C {devices/lab_pin.sym} 1580 1220 0 0 {name=l34 lab=vnr}
N 1620 1250 1620 1280 {lab=vss}
C {devices/lab_pin.sym} 1620 1280 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1620 1220 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2010 1220 0 0 {name=MNO[1:0]
l=240u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2030 1190 2030 1160 {lab=vpd}
C {devices/lab_pin.sym} 2030 1160 0 1 {name=l37 lab=vpd}
C {devices/lab_pin.sym} 1990 1220 0 0 {name=l38 lab=vnr}
N 2030 1250 2030 1280 {lab=vss}
C {devices/lab_pin.sym} 2030 1280 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2030 1220 0 1 {name=l40 lab=vss}
T {1.0 uA into the PMOS line
long units at 0.7 V overdrive keep their
flicker out of the trim current
4u x 240u halves the 5:2 error, which scales every step} 2160 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1360 0 0 {name=CW3
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 1600 1330 0 0 {name=l41 lab=vnr}
C {devices/lab_pin.sym} 1600 1390 0 0 {name=l42 lab=vss}
T {estimated wire load} 1750 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 220 0 0 {name=MIDP
l=100u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2720 250 2720 280 {lab=idle}
C {devices/lab_pin.sym} 2720 280 0 1 {name=l43 lab=idle}
C {devices/lab_pin.sym} 2680 220 0 0 {name=l44 lab=vss}
N 2720 190 2720 160 {lab=vdd}
C {devices/lab_pin.sym} 2720 160 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2720 220 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3110 220 0 0 {name=MIDN[4:0]
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 3130 190 3130 160 {lab=idle}
C {devices/lab_pin.sym} 3130 160 0 1 {name=l47 lab=idle}
C {devices/lab_pin.sym} 3090 220 0 0 {name=l48 lab=t[4:0]}
N 3130 250 3130 280 {lab=vss}
C {devices/lab_pin.sym} 3130 280 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 3130 220 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 380 0 0 {name=MIVP
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2720 410 2720 440 {lab=idleb}
C {devices/lab_pin.sym} 2720 440 0 1 {name=l51 lab=idleb}
C {devices/lab_pin.sym} 2680 380 0 0 {name=l52 lab=idle}
N 2720 350 2720 320 {lab=vdd}
C {devices/lab_pin.sym} 2720 320 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2720 380 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3110 380 0 0 {name=MIVN
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 3130 350 3130 320 {lab=idleb}
C {devices/lab_pin.sym} 3130 320 0 1 {name=l55 lab=idleb}
C {devices/lab_pin.sym} 3090 380 0 0 {name=l56 lab=idle}
N 3130 410 3130 440 {lab=vss}
C {devices/lab_pin.sym} 3130 440 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 3130 380 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 540 0 0 {name=MKN
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2720 510 2720 480 {lab=vnr}
C {devices/lab_pin.sym} 2720 480 0 1 {name=l59 lab=vnr}
C {devices/lab_pin.sym} 2680 540 0 0 {name=l60 lab=idle}
N 2720 570 2720 600 {lab=vss}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2720 540 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3110 540 0 0 {name=MKP
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 3130 570 3130 600 {lab=vpd}
C {devices/lab_pin.sym} 3130 600 0 1 {name=l63 lab=vpd}
C {devices/lab_pin.sym} 3090 540 0 0 {name=l64 lab=idleb}
N 3130 510 3130 480 {lab=vdd}
C {devices/lab_pin.sym} 3130 480 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 3130 540 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2700 680 0 0 {name=CW6
model=cparasitic
C=5f
spiceprefix=X}
C {devices/lab_pin.sym} 2700 650 0 0 {name=l67 lab=idle}
C {devices/lab_pin.sym} 2700 710 0 0 {name=l68 lab=vss}
T {estimated wire load} 2850 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 990 0 0 {name=MPD[9:0]
l=240u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2720 1020 2720 1050 {lab=vpd}
C {devices/lab_pin.sym} 2720 1050 0 1 {name=l69 lab=vpd}
C {devices/lab_pin.sym} 2680 990 0 0 {name=l70 lab=vpd}
N 2720 960 2720 930 {lab=vdd}
C {devices/lab_pin.sym} 2720 930 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2720 990 0 1 {name=l72 lab=vdd}
T {unit = 1 LSB = I_Z / 100 = 2.5 mV on R_out
3u x 240u per unit keeps the overdrive of 1.5u x 120u
and halves the kit's 3 nm width error, which set most
of that unit's 0.18 % sigma (0.09 % now)} 2850 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1130 0 0 {name=CW4
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 2700 1100 0 0 {name=l73 lab=vpd}
C {devices/lab_pin.sym} 2700 1160 0 0 {name=l74 lab=vss}
T {estimated wire load} 2850 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 220 0 0 {name=MP1
l=240u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 3620 250 3620 280 {lab=dp[0]}
C {devices/lab_pin.sym} 3620 280 0 1 {name=l75 lab=dp[0]}
C {devices/lab_pin.sym} 3580 220 0 0 {name=l76 lab=vpd}
N 3620 190 3620 160 {lab=vdd}
C {devices/lab_pin.sym} 3620 160 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 3620 220 0 1 {name=l78 lab=vdd}
T {weights 1, 2, 4 and 8, and the sign element of 16} 3750 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 380 0 0 {name=MP2[1:0]
l=240u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 3620 410 3620 440 {lab=dp[1]}
C {devices/lab_pin.sym} 3620 440 0 1 {name=l79 lab=dp[1]}
C {devices/lab_pin.sym} 3580 380 0 0 {name=l80 lab=vpd}
N 3620 350 3620 320 {lab=vdd}
C {devices/lab_pin.sym} 3620 320 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 3620 380 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 540 0 0 {name=MP4[3:0]
l=240u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 3620 570 3620 600 {lab=dp[2]}
C {devices/lab_pin.sym} 3620 600 0 1 {name=l83 lab=dp[2]}
C {devices/lab_pin.sym} 3580 540 0 0 {name=l84 lab=vpd}
N 3620 510 3620 480 {lab=vdd}
C {devices/lab_pin.sym} 3620 480 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 3620 540 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 700 0 0 {name=MP8[7:0]
l=240u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 3620 730 3620 760 {lab=dp[3]}
C {devices/lab_pin.sym} 3620 760 0 1 {name=l87 lab=dp[3]}
C {devices/lab_pin.sym} 3580 700 0 0 {name=l88 lab=vpd}
N 3620 670 3620 640 {lab=vdd}
C {devices/lab_pin.sym} 3620 640 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 3620 700 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 860 0 0 {name=MP16[15:0]
l=240u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 3620 890 3620 920 {lab=dp[4]}
C {devices/lab_pin.sym} 3620 920 0 1 {name=l91 lab=dp[4]}
C {devices/lab_pin.sym} 3580 860 0 0 {name=l92 lab=vpd}
N 3620 830 3620 800 {lab=vdd}
C {devices/lab_pin.sym} 3620 800 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 3620 860 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1020 0 0 {name=MSW[3:0]
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 3620 990 3620 960 {lab=dp[3:0]}
C {devices/lab_pin.sym} 3620 960 0 1 {name=l95 lab=dp[3:0]}
C {devices/lab_pin.sym} 3580 1020 0 0 {name=l96 lab=t[3:0]}
N 3620 1050 3620 1080 {lab=vset}
C {devices/lab_pin.sym} 3620 1080 0 1 {name=l97 lab=vset}
C {devices/lab_pin.sym} 3620 1020 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4230 1020 0 0 {name=MSW4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 4250 990 4250 960 {lab=dp[4]}
C {devices/lab_pin.sym} 4250 960 0 1 {name=l99 lab=dp[4]}
C {devices/lab_pin.sym} 4210 1020 0 0 {name=l100 lab=t[4]}
N 4250 1050 4250 1080 {lab=vns}
C {devices/lab_pin.sym} 4250 1080 0 1 {name=l101 lab=vns}
C {devices/lab_pin.sym} 4250 1020 0 1 {name=l102 lab=vss}
T {switches open an element, so code 00000 draws no DAC current
switches and logic are 1u x 0.5u, their drop stays below 1 mV} 4380 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1180 0 0 {name=MHOLD[4:0]
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 3620 1210 3620 1240 {lab=dp[4:0]}
C {devices/lab_pin.sym} 3620 1240 0 1 {name=l103 lab=dp[4:0]}
C {devices/lab_pin.sym} 3580 1180 0 0 {name=l104 lab=t[4:0]}
N 3620 1150 3620 1120 {lab=vdd}
C {devices/lab_pin.sym} 3620 1120 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 3620 1180 0 1 {name=l106 lab=vdd}
T {MHOLD ties the drain of an element that is switched off to vdd,
so no drain floats between two off devices at code 00000} 3750 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1440 0 0 {name=MSD
l=200u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 3620 1410 3620 1380 {lab=vns}
C {devices/lab_pin.sym} 3620 1380 0 1 {name=l107 lab=vns}
C {devices/lab_pin.sym} 3580 1440 0 0 {name=l108 lab=vns}
N 3620 1470 3620 1500 {lab=ssd}
C {devices/lab_pin.sym} 3620 1500 0 1 {name=l109 lab=ssd}
C {devices/lab_pin.sym} 3620 1440 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4520 1440 0 0 {name=MSS
l=200u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 4540 1410 4540 1380 {lab=vset}
C {devices/lab_pin.sym} 4540 1380 0 1 {name=l111 lab=vset}
C {devices/lab_pin.sym} 4500 1440 0 0 {name=l112 lab=vns}
N 4540 1470 4540 1500 {lab=sss}
C {devices/lab_pin.sym} 4540 1500 0 1 {name=l113 lab=sss}
C {devices/lab_pin.sym} 4540 1440 0 1 {name=l114 lab=vss}
T {1:1 sink of MP16, sized for the -1 to 0 step where all bits toggle
4000 um2 each, and 0.3 V across 187 kOhm of rppd divides dVt by about two
four times the area of 10u x 100u halves the sink's ratio error,
which set most of the step's 0.05 mV spread} 4670 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 1580 0 0 {name=RSD
w=2u
l=1440u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 3600 1550 0 0 {name=l115 lab=ssd}
C {devices/lab_pin.sym} 3600 1610 0 0 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} 3600 1700 0 0 {name=RSS
w=2u
l=1440u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 3600 1670 0 0 {name=l117 lab=sss}
C {devices/lab_pin.sym} 3600 1730 0 0 {name=l118 lab=vss}
T {2u x 1440u, the same 187 kOhm at four times the area} 3750 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1840 0 0 {name=MSOFF
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 3620 1810 3620 1780 {lab=vns}
C {devices/lab_pin.sym} 3620 1780 0 1 {name=l119 lab=vns}
C {devices/lab_pin.sym} 3580 1840 0 0 {name=l120 lab=tb[4]}
N 3620 1870 3620 1900 {lab=vss}
C {devices/lab_pin.sym} 3620 1900 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 3620 1840 0 1 {name=l122 lab=vss}
T {MSOFF holds the sink off for positive codes} 3750 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 1980 0 0 {name=CW5
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 3600 1950 0 0 {name=l123 lab=vns}
C {devices/lab_pin.sym} 3600 2010 0 0 {name=l124 lab=vss}
T {estimated wire load} 3750 1950 0 0 0.2 0.2 {}
