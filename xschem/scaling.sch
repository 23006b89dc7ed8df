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
T {NMOS 5 : 2} 1500 840 0 0 0.3 0.3 {}
T {PMOS line and its follower loop} 2600 100 0 0 0.3 0.3 {}
T {MPD senses the line's current against MNO's 1.0 uA at pds, and MF drives vpd from it.
vpd is pulled down on MF's current, so the line settles with the loop instead
of slewing its 100 pF on 1 uA, and every line is biased at every code.} 2600 1100 0 0 0.2 0.2 {}
T {trim elements} 4200 100 0 0 0.3 0.3 {}
T {sign element, -16 LSB} 4200 1440 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 100 180 0 0 {name=p3 lab=vpz}
C {devices/ipin.sym} 100 210 0 0 {name=p4 lab=t[4:0]}
C {devices/ipin.sym} 100 240 0 0 {name=p5 lab=tb[4:0]}
C {devices/opin.sym} 100 270 0 0 {name=p6 lab=vset}
C {devices/iopin.sym} 100 300 0 0 {name=p7 lab=vref}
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
N 1620 730 1620 760 {lab=vnr}
C {devices/lab_pin.sym} 1620 760 0 1 {name=l25 lab=vnr}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l26 lab=vpz}
N 1620 670 1620 640 {lab=sr}
C {devices/lab_pin.sym} 1620 640 0 1 {name=l27 lab=sr}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l28 lab=vdd}
T {w / 4 and 4 R_Z in series keep the
Z unit's density at 2.50 uA} 1750 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 960 0 0 {name=MND[4:0]
l=240u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1620 930 1620 900 {lab=vnr}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l29 lab=vnr}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l30 lab=vnr}
N 1620 990 1620 1020 {lab=vss}
C {devices/lab_pin.sym} 1620 1020 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2010 960 0 0 {name=MNO[1:0]
l=240u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 2030 930 2030 900 {lab=pds}
C {devices/lab_pin.sym} 2030 900 0 1 {name=l33 lab=pds}
C {devices/lab_pin.sym} 1990 960 0 0 {name=l34 lab=vnr}
N 2030 990 2030 1020 {lab=vss}
C {devices/lab_pin.sym} 2030 1020 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2030 960 0 1 {name=l36 lab=vss}
T {1.0 uA into the PMOS line
long units at 0.7 V overdrive keep their
flicker out of the trim current
4u x 240u halves the 5:2 error, which scales every step} 2160 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1100 0 0 {name=CW3
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l37 lab=vnr}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l38 lab=vss}
T {estimated wire load} 1750 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 220 0 0 {name=MPD[9:0]
l=240u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2720 250 2720 280 {lab=pds}
C {devices/lab_pin.sym} 2720 280 0 1 {name=l39 lab=pds}
C {devices/lab_pin.sym} 2680 220 0 0 {name=l40 lab=vpd}
N 2720 190 2720 160 {lab=vdd}
C {devices/lab_pin.sym} 2720 160 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2720 220 0 1 {name=l42 lab=vdd}
T {unit = 1 LSB = I_Z / 100 = 2.5 mV on R_out
3u x 240u per unit keeps the overdrive of 1.5u x 120u
and halves the kit's 3 nm width error, which set most
of that unit's 0.18 % sigma (0.09 % now)} 2850 190 0 0 0.2 0.2 {}
C {devices/ammeter.sym} 2700 360 0 0 {name=Vdloop
savecurrent=false
spice_ignore=0}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l43 lab=pds}
C {devices/lab_pin.sym} 2700 390 0 0 {name=l44 lab=pdg}
T {0 V loop probe for the stability bench} 2850 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 500 0 0 {name=MF
l=1u
w=100u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2720 530 2720 560 {lab=vss}
C {devices/lab_pin.sym} 2720 560 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l46 lab=pdg}
N 2720 470 2720 440 {lab=vpd}
C {devices/lab_pin.sym} 2720 440 0 1 {name=l47 lab=vpd}
C {devices/lab_pin.sym} 2720 500 0 1 {name=l48 lab=vpd}
T {follower onto the 100 pF of unit gates
own well on its source keeps pds above MNO's saturation at 3.0 V} 2850 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 660 0 0 {name=MFB
l=4u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 2720 690 2720 720 {lab=vpd}
C {devices/lab_pin.sym} 2720 720 0 1 {name=l49 lab=vpd}
C {devices/lab_pin.sym} 2680 660 0 0 {name=l50 lab=vpz}
N 2720 630 2720 600 {lab=sfb}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l51 lab=sfb}
C {devices/lab_pin.sym} 2720 660 0 1 {name=l52 lab=vdd}
T {2.5 uA through MF, as MR} 2850 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 800 0 0 {name=RFB
w=1u
l=640u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2700 770 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2700 830 0 0 {name=l54 lab=sfb}
C {sg13g2_pr/cap_cmim.sym} 2700 920 0 0 {name=CL0
model=cap_cmim
w=124e-6
l=124e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2700 890 0 0 {name=l55 lab=pds}
C {devices/lab_pin.sym} 2700 950 0 0 {name=l56 lab=vss}
T {23 pF with CL1's 17 pF, the loop's dominant pole:
10 kHz at 68 deg or more, below the units' own
right-half-plane zero near 50 kHz} 2850 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3620 920 0 0 {name=CL1
model=cap_cmim
w=107e-6
l=107e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 3620 890 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 3620 950 0 0 {name=l58 lab=pds}
T {the pair divides vdd as it ramps, so pds starts
near its final value and vpd comes from above} 3770 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1040 0 0 {name=CW4
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 2700 1010 0 0 {name=l59 lab=vpd}
C {devices/lab_pin.sym} 2700 1070 0 0 {name=l60 lab=vss}
T {estimated wire load} 2850 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3620 1040 0 0 {name=CW6
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 3620 1010 0 0 {name=l61 lab=pds}
C {devices/lab_pin.sym} 3620 1070 0 0 {name=l62 lab=vss}
T {estimated wire load} 3770 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 220 0 0 {name=MP1
l=240u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 4320 250 4320 280 {lab=dp[0]}
C {devices/lab_pin.sym} 4320 280 0 1 {name=l63 lab=dp[0]}
C {devices/lab_pin.sym} 4280 220 0 0 {name=l64 lab=vpd}
N 4320 190 4320 160 {lab=vdd}
C {devices/lab_pin.sym} 4320 160 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 4320 220 0 1 {name=l66 lab=vdd}
T {weights 1, 2, 4 and 8, and the sign element of 16} 4450 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 380 0 0 {name=MP2[1:0]
l=240u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 4320 410 4320 440 {lab=dp[1]}
C {devices/lab_pin.sym} 4320 440 0 1 {name=l67 lab=dp[1]}
C {devices/lab_pin.sym} 4280 380 0 0 {name=l68 lab=vpd}
N 4320 350 4320 320 {lab=vdd}
C {devices/lab_pin.sym} 4320 320 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 4320 380 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 540 0 0 {name=MP4[3:0]
l=240u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 4320 570 4320 600 {lab=dp[2]}
C {devices/lab_pin.sym} 4320 600 0 1 {name=l71 lab=dp[2]}
C {devices/lab_pin.sym} 4280 540 0 0 {name=l72 lab=vpd}
N 4320 510 4320 480 {lab=vdd}
C {devices/lab_pin.sym} 4320 480 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 4320 540 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 700 0 0 {name=MP8[7:0]
l=240u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 4320 730 4320 760 {lab=dp[3]}
C {devices/lab_pin.sym} 4320 760 0 1 {name=l75 lab=dp[3]}
C {devices/lab_pin.sym} 4280 700 0 0 {name=l76 lab=vpd}
N 4320 670 4320 640 {lab=vdd}
C {devices/lab_pin.sym} 4320 640 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 4320 700 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 860 0 0 {name=MP16[15:0]
l=240u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 4320 890 4320 920 {lab=vns}
C {devices/lab_pin.sym} 4320 920 0 1 {name=l79 lab=vns}
C {devices/lab_pin.sym} 4280 860 0 0 {name=l80 lab=vpd}
N 4320 830 4320 800 {lab=vdd}
C {devices/lab_pin.sym} 4320 800 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 4320 860 0 1 {name=l82 lab=vdd}
T {always on into the sign mirror, so it is ready at every code} 4450 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 1020 0 0 {name=MSW[3:0]
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 4320 990 4320 960 {lab=dp[3:0]}
C {devices/lab_pin.sym} 4320 960 0 1 {name=l83 lab=dp[3:0]}
C {devices/lab_pin.sym} 4280 1020 0 0 {name=l84 lab=t[3:0]}
N 4320 1050 4320 1080 {lab=vset}
C {devices/lab_pin.sym} 4320 1080 0 1 {name=l85 lab=vset}
C {devices/lab_pin.sym} 4320 1020 0 1 {name=l86 lab=vss}
T {switches and logic are 1u x 0.5u, their drop stays below 1 mV} 4450 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 1180 0 0 {name=MPARK[3:0]
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 4320 1150 4320 1120 {lab=dp[3:0]}
C {devices/lab_pin.sym} 4320 1120 0 1 {name=l87 lab=dp[3:0]}
C {devices/lab_pin.sym} 4280 1180 0 0 {name=l88 lab=tb[3:0]}
N 4320 1210 4320 1240 {lab=vref}
C {devices/lab_pin.sym} 4320 1240 0 1 {name=l89 lab=vref}
C {devices/lab_pin.sym} 4320 1180 0 1 {name=l90 lab=vss}
T {an element switched off parks its current on vref,
which the buffer holds within millivolts of vset,
so a code change barely moves the drains} 4450 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4300 1320 0 0 {name=CW7
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 4300 1290 0 0 {name=l91 lab=dp[0]}
C {devices/lab_pin.sym} 4300 1350 0 0 {name=l92 lab=vss}
T {estimated wire loads} 4450 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4920 1320 0 0 {name=CW8
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 4920 1290 0 0 {name=l93 lab=dp[1]}
C {devices/lab_pin.sym} 4920 1350 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5280 1320 0 0 {name=CW9
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 5280 1290 0 0 {name=l95 lab=dp[2]}
C {devices/lab_pin.sym} 5280 1350 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5640 1320 0 0 {name=CW10
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 5640 1290 0 0 {name=l97 lab=dp[3]}
C {devices/lab_pin.sym} 5640 1350 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 1560 0 0 {name=MSD
l=200u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 4320 1530 4320 1500 {lab=vns}
C {devices/lab_pin.sym} 4320 1500 0 1 {name=l99 lab=vns}
C {devices/lab_pin.sym} 4280 1560 0 0 {name=l100 lab=vns}
N 4320 1590 4320 1620 {lab=ssd}
C {devices/lab_pin.sym} 4320 1620 0 1 {name=l101 lab=ssd}
C {devices/lab_pin.sym} 4320 1560 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5220 1560 0 0 {name=MSS
l=200u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 5240 1530 5240 1500 {lab=sink}
C {devices/lab_pin.sym} 5240 1500 0 1 {name=l103 lab=sink}
C {devices/lab_pin.sym} 5200 1560 0 0 {name=l104 lab=vns}
N 5240 1590 5240 1620 {lab=sss}
C {devices/lab_pin.sym} 5240 1620 0 1 {name=l105 lab=sss}
C {devices/lab_pin.sym} 5240 1560 0 1 {name=l106 lab=vss}
T {1:1 sink of MP16, sized for the -1 to 0 step where all bits toggle
4000 um2 each, and 0.3 V across 187 kOhm of rppd divides dVt by about two
four times the area of 10u x 100u halves the sink's ratio error,
which set most of the step's 0.05 mV spread} 5370 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4300 1700 0 0 {name=RSD
w=2u
l=1440u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 4300 1670 0 0 {name=l107 lab=ssd}
C {devices/lab_pin.sym} 4300 1730 0 0 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 4300 1820 0 0 {name=RSS
w=2u
l=1440u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 4300 1790 0 0 {name=l109 lab=sss}
C {devices/lab_pin.sym} 4300 1850 0 0 {name=l110 lab=vss}
T {2u x 1440u, the same 187 kOhm at four times the area} 4450 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 1960 0 0 {name=MSW4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 4320 1930 4320 1900 {lab=sink}
C {devices/lab_pin.sym} 4320 1900 0 1 {name=l111 lab=sink}
C {devices/lab_pin.sym} 4280 1960 0 0 {name=l112 lab=t[4]}
N 4320 1990 4320 2020 {lab=vset}
C {devices/lab_pin.sym} 4320 2020 0 1 {name=l113 lab=vset}
C {devices/lab_pin.sym} 4320 1960 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5220 1960 0 0 {name=MPARK4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 5240 1930 5240 1900 {lab=sink}
C {devices/lab_pin.sym} 5240 1900 0 1 {name=l115 lab=sink}
C {devices/lab_pin.sym} 5200 1960 0 0 {name=l116 lab=tb[4]}
N 5240 1990 5240 2020 {lab=vref}
C {devices/lab_pin.sym} 5240 2020 0 1 {name=l117 lab=vref}
C {devices/lab_pin.sym} 5240 1960 0 1 {name=l118 lab=vss}
T {the sink is steered, not switched off:
from vset for negative codes, from vref otherwise} 5370 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4300 2100 0 0 {name=CW5
model=cparasitic
C=10f
spiceprefix=X}
C {devices/lab_pin.sym} 4300 2070 0 0 {name=l119 lab=vns}
C {devices/lab_pin.sym} 4300 2130 0 0 {name=l120 lab=vss}
T {estimated wire loads} 4450 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5220 2100 0 0 {name=CW11
model=cparasitic
C=20f
spiceprefix=X}
C {devices/lab_pin.sym} 5220 2070 0 0 {name=l121 lab=sink}
C {devices/lab_pin.sym} 5220 2130 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 2240 0 0 {name=MPARKP[3:0]
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 4320 2270 4320 2300 {lab=dp[3:0]}
C {devices/lab_pin.sym} 4320 2300 0 1 {name=l123 lab=dp[3:0]}
C {devices/lab_pin.sym} 4280 2240 0 0 {name=l124 lab=t[3:0]}
N 4320 2210 4320 2180 {lab=vref}
C {devices/lab_pin.sym} 4320 2180 0 1 {name=l125 lab=vref}
C {devices/lab_pin.sym} 4320 2240 0 1 {name=l126 lab=vdd}
T {PMOS halves of the parking switches: while vdd ramps vref
runs up near vdd, and the NMOS alone would let the drains float} 4450 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5220 2240 0 0 {name=MPARKP4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 5240 2270 5240 2300 {lab=sink}
C {devices/lab_pin.sym} 5240 2300 0 1 {name=l127 lab=sink}
C {devices/lab_pin.sym} 5200 2240 0 0 {name=l128 lab=t[4]}
N 5240 2210 5240 2180 {lab=vref}
C {devices/lab_pin.sym} 5240 2180 0 1 {name=l129 lab=vref}
C {devices/lab_pin.sym} 5240 2240 0 1 {name=l130 lab=vdd}
