#!/usr/bin/env python3
"""Device table of the scaling stage, typed out as xschem/scaling.sch."""

from schematic import Schematic, main

sheet = Schematic("scaling",
                  "scaling stage, 4 x I_Z into R_out with a 5-bit two's complement trim")

# ports, in interface order
sheet.iopin("vdd", "vss")
sheet.ipin("vpz", "t[4:0]", "tb[4:0]")
sheet.opin("vset")
sheet.iopin("vref")

# groups, column by column
copies = sheet.group("Z-unit copies")
resistor = sheet.group("output resistor")
vset_filter = sheet.group("vset filter")
sheet.column()
trim = sheet.group("trim reference, I_Z / 4")
mirror = sheet.group("NMOS 5 : 2")
sheet.column()
loop = sheet.group("PMOS line and its follower loop")
sheet.column()
elements = sheet.group("trim elements")
sign = sheet.group("sign element, -16 LSB")

# Devices are listed in netlist order. The group only sets where a device
# is drawn.
copies.rppd("RZ", "vdd", "sz[3:0]", "1u", "160u", count=4,
            note="four Z units give 40 uA into R_out\n"
                 "320 um2 of copy gate, and 0.42 V across each rppd\n"
                 "divides the copy's dVt by about three")
copies.pmos("MZ", "vset", "vpz", "sz[3:0]", "vdd", "20u", "4u", ng=2, count=4)
copies.cpara("CW2", "vpz", "50f", note="estimated wire load")

resistor.rppd("RO1", "vset", "ro", "4u", "192.53u",
              note="R_out = 25.0 kOhm, so vset = 4 I_Z R_out = 1.000 V\n"
                   "w=4u and 1540 um2 keep its mismatch near 0.04 %\n"
                   "two heads match the contact share of R_Z, so the tempco cancels\n"
                   "to re-centre, scale l by 10.0 uA / I_Z")
resistor.rppd("RO0", "ro", "vss", "4u", "192.53u")

vset_filter.cmim("CS", "vset", "vss", "57.7e-6", "57.7e-6", count=4,
                 note="4 x 5.0 pF hold vset against the buffer's input kick")
vset_filter.cpara("CW1", "vset", "50f", note="estimated wire load")

trim.rppd("RR0", "rr1", "sr", "1u", "160u")
trim.rppd("RR1", "rr2", "rr1", "1u", "160u")
trim.rppd("RR2", "rr3", "rr2", "1u", "160u")
trim.rppd("RR3", "vdd", "rr3", "1u", "160u")
trim.pmos("MR", "vnr", "vpz", "sr", "vdd", "5u", "4u",
          note="w / 4 and 4 R_Z in series keep the\nZ unit's density at 2.50 uA")

mirror.nmos("MND", "vnr", "vnr", "vss", "vss", "4u", "240u", count=5)
mirror.nmos("MNO", "pds", "vnr", "vss", "vss", "4u", "240u", count=2, beside=True,
            note="1.0 uA into the PMOS line\n"
                 "long units at 0.7 V overdrive keep their\n"
                 "flicker out of the trim current\n"
                 "4u x 240u halves the 5:2 error, which scales every step")
mirror.cpara("CW3", "vnr", "10f", note="estimated wire load")

loop.pmos("MPD", "pds", "vpd", "vdd", "vdd", "3u", "240u", count=10,
          note="unit = 1 LSB = I_Z / 100 = 2.5 mV on R_out\n"
               "3u x 240u per unit keeps the overdrive of 1.5u x 120u\n"
               "and halves the kit's 3 nm width error, which set most\n"
               "of that unit's 0.18 % sigma (0.09 % now)")
loop.ammeter("Vdloop", "pds", "pdg", note="0 V loop probe for the stability bench")
loop.pmos("MF", "vss", "pdg", "vpd", "vpd", "100u", "1u",
          note="follower onto the 100 pF of unit gates\n"
               "own well on its source keeps pds above MNO's saturation at 3.0 V")
loop.pmos("MFB", "vpd", "vpz", "sfb", "vdd", "5u", "4u",
          note="2.5 uA through MF, as MR")
loop.rppd("RFB", "vdd", "sfb", "1u", "640u")
loop.cmim("CL0", "pds", "vss", "124e-6", "124e-6",
          note="23 pF with CL1's 17 pF, the loop's dominant pole:\n"
               "10 kHz at 68 deg or more, below the units' own\n"
               "right-half-plane zero near 50 kHz")
loop.cmim("CL1", "vdd", "pds", "107e-6", "107e-6", beside=True,
          note="the pair divides vdd as it ramps, so pds starts\n"
               "near its final value and vpd comes from above")
loop.cpara("CW4", "vpd", "20f", note="estimated wire load")
loop.cpara("CW6", "pds", "10f", note="estimated wire load", beside=True)
loop.text("MPD senses the line's current against MNO's 1.0 uA at pds, and MF drives vpd from it.\n"
          "vpd is pulled down on MF's current, so the line settles with the loop instead\n"
          "of slewing its 100 pF on 1 uA, and every line is biased at every code.")

elements.pmos("MP1", "dp[0]", "vpd", "vdd", "vdd", "3u", "240u",
              note="weights 1, 2, 4 and 8, and the sign element of 16")
elements.pmos("MP2", "dp[1]", "vpd", "vdd", "vdd", "3u", "240u", count=2)
elements.pmos("MP4", "dp[2]", "vpd", "vdd", "vdd", "3u", "240u", count=4)
elements.pmos("MP8", "dp[3]", "vpd", "vdd", "vdd", "3u", "240u", count=8)
elements.pmos("MP16", "vns", "vpd", "vdd", "vdd", "3u", "240u", count=16,
              note="always on into the sign mirror, so it is ready at every code")
elements.nmos("MSW", "dp[3:0]", "t[3:0]", "vset", "vss", "1u", "0.5u", count=4,
              note="switches and logic are 1u x 0.5u, their drop stays below 1 mV")
elements.nmos("MPARK", "dp[3:0]", "tb[3:0]", "vref", "vss", "1u", "0.5u", count=4,
              note="an element switched off parks its current on vref,\n"
                   "which the buffer holds within millivolts of vset,\n"
                   "so a code change barely moves the drains")
elements.cpara("CW7", "dp[0]", "20f", note="estimated wire loads")
elements.cpara("CW8", "dp[1]", "20f", beside=True)
elements.cpara("CW9", "dp[2]", "20f", beside=True)
elements.cpara("CW10", "dp[3]", "20f", beside=True)

sign.nmos("MSD", "vns", "vns", "ssd", "vss", "20u", "200u")
sign.nmos("MSS", "sink", "vns", "sss", "vss", "20u", "200u", beside=True,
          note="1:1 sink of MP16, sized for the -1 to 0 step where all bits toggle\n"
               "4000 um2 each, and 0.3 V across 187 kOhm of rppd divides dVt by about two\n"
               "four times the area of 10u x 100u halves the sink's ratio error,\n"
               "which set most of the step's 0.05 mV spread")
sign.rppd("RSD", "ssd", "vss", "2u", "1440u")
sign.rppd("RSS", "sss", "vss", "2u", "1440u",
          note="2u x 1440u, the same 187 kOhm at four times the area")
sign.nmos("MSW4", "sink", "t[4]", "vset", "vss", "1u", "0.5u")
sign.nmos("MPARK4", "sink", "tb[4]", "vref", "vss", "1u", "0.5u", beside=True,
          note="the sink is steered, not switched off:\n"
               "from vset for negative codes, from vref otherwise")
sign.cpara("CW5", "vns", "10f", note="estimated wire loads")
sign.cpara("CW11", "sink", "20f", beside=True)
sign.pmos("MPARKP", "dp[3:0]", "t[3:0]", "vref", "vdd", "1u", "0.5u", count=4,
          note="PMOS halves of the parking switches: while vdd ramps vref\n"
               "runs up near vdd, and the NMOS alone would let the drains float")
sign.pmos("MPARKP4", "sink", "t[4]", "vref", "vdd", "1u", "0.5u", beside=True)

if __name__ == "__main__":
    main(sheet)
