#!/usr/bin/env python3
"""Device table of the TCFC buffer, typed out as xschem/buffer.sch."""

from bias import BIAS_NETS
from schematic import Schematic, main

sheet = Schematic("buffer", "TCFC buffer, unity-gain follower on vref")
sheet.iopin("vdd", "vss")
sheet.ipin("inp", "inn")
sheet.opin("out")
sheet.ipin(*BIAS_NETS)
sheet.ipin("fastb")

# Cm1 and Cm2 reach v1 and x through the top level (c1 to v1, c2 to x), so
# that the loop-gain bench can break the Miller and TCFC loops there.
sheet.iopin("v1", "c1", "x", "c2")

# groups, column by column
stage1 = sheet.group("Input stage: folded cascode, PMOS pair")
sheet.column()
stage2 = sheet.group("Gain stage with TCFC feedback")
output = sheet.group("Push-pull output stage")

# Devices are listed in netlist order. The group only sets where a device
# is drawn.
stage1.pmos("MP0", "tc", "vbp_tail", "vdd", "vdd", "40u", "2u", ng=4,
            note="tail 30 uA, the sinks 1.36 times that,\nso neither fold cascode cuts off\nwhen the pair is steered fully")
stage1.pmos("MP0C", "tail", "vbp_casc", "tc", "vdd", "40u", "0.5u", ng=4, beside=True,
            note="cascode: MP0 sits at its replica's Vsd")
stage1.pmos("MP1A", "fa", "inn", "tail", "tail", "400u", "1u", ng=40,
            note="gm1 0.29 mS at 15 uA (gm/Id 19)\n400 um2 per side sets the flicker")
stage1.pmos("MP1B", "fb", "inp", "tail", "tail", "400u", "1u", ng=40, beside=True,
            note="bulk on the tail: no body effect\nin the pair")
stage1.nmos("MN3A", "fa", "vbn_sink", "vss", "vss", "60u", "24u", ng=6,
            note="41 uA at gm/Id 3.5: gm3/gm1 0.39")
stage1.nmos("MN3B", "fb", "vbn_sink", "vss", "vss", "60u", "24u", ng=6, beside=True,
            note="1440 um2 each: offset and the\nfast/low-power shift")
stage1.nmos("MN5A", "m", "vbn_casc", "fa", "vss", "30u", "0.5u", ng=6,
            note="cascode, short L keeps the\nfold pole high")
stage1.nmos("MN5B", "v1", "vbn_casc", "fb", "vss", "30u", "0.5u", ng=6, beside=True)
stage1.pmos("MP7A", "ma", "m", "vdd", "vdd", "200u", "14u", ng=8,
            note="mirror, 2800 um2 for flicker and offset")
stage1.pmos("MP7B", "mb", "m", "vdd", "vdd", "200u", "14u", ng=8, beside=True,
            note="18 pF of gate on m puts the mirror\npole near 1.1 MHz, well below f_c")
stage1.pmos("MP8A", "m", "vbp_casc", "ma", "vdd", "80u", "0.5u", ng=8,
            note="cascode, Vdsat 0.13 V leaves room\nfor v1 at ff_hot")
stage1.pmos("MP8B", "v1", "vbp_casc", "mb", "vdd", "80u", "0.5u", ng=8, beside=True)

stage2.pmos("MP9", "a", "v1", "vdd", "vdd", "6u", "0.5u", ng=2,
            note="one output unit: class-AB replica")
stage2.nmos("MN10", "a", "a", "vss", "vss", "5u", "0.5u", note="mirror 1:6, I(MP9) = I13/6")
stage2.nmos("MN13", "v2", "a", "vss", "vss", "5u", "0.5u", count=6)
stage2.pmos("MP11", "x", "vbp_tcfc", "vdd", "vdd", "60u", "1u", ng=6, note="I13 = 57 uA")
stage2.pmos("MP12", "v2", "vbp_cg", "x", "vdd", "100u", "0.5u", ng=10,
            note="gmt 0.68 mS, common-gate buffer\nfor the Cm2 current")
stage2.cmim("CM2", "c2", "out", "25.6u", "25.6u", note="Cm2 0.98 pF: gmt/Cm2 110 MHz")
stage2.pmos("MPSN", "v2d", "vbp_tcfc", "vdd", "vdd", "8u", "1u",
            note="8 uA fast, 0.9 uA low power")
stage2.nmos("MNSN", "v2d", "v2d", "vss", "vss", "10u", "1u", beside=True,
            note="1/gm follows the mode, so the damping\nzero stays below each mode's ring")
stage2.cmim("CSN", "v2", "v2d", "36.5u", "36.5u", count=2,
            note="4 pF with MNSN damp the ring of v2\nagainst the 22 pF on out")

output.pmos("MPO", "out", "v1", "vdd", "vdd", "6u", "0.5u", ng=2, count=48,
            note="48 units of MP9: I_out = 8 I13\n= 435 uA, 0.41 pF of gate on v1")
output.nmos("MNO", "out", "v2", "vss", "vss", "80u", "0.5u", ng=8,
            note="Vdsat 0.2 V keeps v2 near 0.15 pF")
output.cmim("CM1", "c1", "out", "36.5u", "36.5u", note="Cm1 2.0 pF, four times C1 on v1")

stage2.cmim("CCG", "vbp_cg", "vss", "36.5u", "36.5u",
            note="2 pF holds vbp_cg against the swing of x\nthrough the MP12 gate; without it the\n"
                 "low-power kick tail doubles. To vss,\nlike x, which Cm2 holds to out")
stage1.cmim("CQ", "inp", "fastb", "4.7u", "4.7u",
            note="33 fF: takes back the 90 to 100 fC that\nthe pair and fold push into vset when\n"
                 "the tail steps 9:1 with speed")

sheet.footnote("""\
Sizing, noise first ("Design procedure for optimizing CMOS low noise operational amplifiers", section 3.2)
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
All bias currents are PTAT and scale 9:1 with fast; every device here keeps its size in both modes.""")

if __name__ == "__main__":
    main(sheet)
