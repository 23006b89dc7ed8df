#!/usr/bin/env python3
"""Device table of the buffer bias generator, typed out as xschem/biasgen.sch."""

from bias import BIAS_NETS
from schematic import Schematic, main

sheet = Schematic("biasgen", "Bias generator for the TCFC buffer, PTAT from vpp")
sheet.iopin("vdd", "vss")
sheet.ipin("vpp", "fast", "fastb")
sheet.opin(*BIAS_NETS)

# groups, column by column
master = sheet.group("Master: half a sink")
reference = sheet.group("Reference for the fixed cascode current")
cascode = sheet.group("Cascode line, fixed current")
sheet.column()
slaves = sheet.group("Slaves on vbn_sink")
sheet.column()
replicas = sheet.group("PMOS replica diodes")
wires = sheet.group("Estimated wire loads")

# Devices are listed in netlist order. The group only sets where a device
# is drawn.

# one P copy slice always on, eight fast-only slices from a local line
master.pmos("MPS", "ps", "vpp", "vdd", "vdd", "4.56u", "2u",
            note="P copy slice, 2.28 uA, always on")
master.pmos("MPSW", "nm", "vss", "ps", "vdd", "2u", "0.5u", beside=True,
            note="closed dummy")
master.pmos("MPSF", "psf", "vpl", "vdd", "vdd", "4.56u", "2u", count=8,
            note="eight slices, fast only, on vpl: their\ngate charge steps vpl, never vpp")
master.pmos("MPSWF", "nm", "fastb", "psf", "vdd", "4u", "0.5u", beside=True,
            note="drain switch on fast")
master.nmos("MN5R", "nm", "nm", "vbn_sink", "vss", "29.4u", "0.5u", ng=3,
            note="MN5 density, keeps the master's\ndrain as the sinks' was")
master.nmos("MN3R", "vbn_sink", "vbn_sink", "vss", "vss", "30u", "24u", ng=3,
            note="half an MN3 at 20.5 uA: tau of the\n17 pF line about 0.2 us at gm/Id 3.9")

# vbn_casc from its own stack at a fixed current, so that it does not step
# with the master's current when the mode changes
cascode.pmos("MPC", "vbn_casc", "vpp", "vdd", "vdd", "10u", "2u", note="P unit copy, 5 uA PTAT, both modes")
cascode.nmos("MNC5", "vbn_casc", "vbn_casc", "nc", "vss", "5u", "0.5u",
             note="vbn_casc about 1.7 V in both modes: the sinks keep\n0.3 V over saturation in fast mode, the pair\nkeeps its Vds in low power at 85 C")
cascode.nmos("MNC3", "nc", "nc", "vss", "vss", "40u", "24u", ng=4, beside=True,
             note="four MN3 fingers at 5 uA")

# one full P unit copy into the NMOS reference diode
reference.pmos("MPR", "nref", "vpp", "vdd", "vdd", "10u", "2u", note="P unit copy, 5 uA PTAT")
reference.nmos("MNR", "nref", "nref", "vss", "vss", "4.64u", "4u",
               note="reference diode for the NMOS slices")
reference.nmos("MNL", "vpl", "nref", "vss", "vss", "4.64u", "4u", note="5 uA into the local line")
reference.pmos("MPL", "vpl", "vpl", "vdd", "vdd", "10u", "2u", beside=True,
               note="local P line for the fast slices")
reference.nmos("MNK", "vbp_casc", "nref", "vss", "vss", "0.4u", "4u", count=2,
               note="fixed 1.0 uA in vbp_casc, both modes:\nMP7 keeps its Vds in low power")

# one MN3 finger each, cascoded like MN3A/B so every slave copies a sink
slaves.nmos("MNST", "st", "vbn_sink", "vss", "vss", "10u", "24u",
            note="6.8 uA fast, 0.76 uA low power")
slaves.nmos("MNSTC", "vbp_tail", "vbn_casc", "st", "vss", "5u", "0.5u", beside=True,
            note="MN5A density")
slaves.nmos("MNSC", "sc", "vbn_sink", "vss", "vss", "10u", "24u")
slaves.nmos("MNSCC", "vbp_tcfc", "vbn_casc", "sc", "vss", "5u", "0.5u", beside=True)
slaves.nmos("MNSG", "sg", "vbn_sink", "vss", "vss", "10u", "24u")
slaves.nmos("MNSGC", "vbp_cg", "vbn_casc", "sg", "vss", "5u", "0.5u", beside=True)
slaves.nmos("MNSK", "sk", "vbn_sink", "vss", "vss", "10u", "24u")
slaves.nmos("MNSKC", "vbp_casc", "vbn_casc", "sk", "vss", "5u", "0.5u", beside=True)

# replica diodes
replicas.pmos("MP0R", "pr", "vbp_tail", "vdd", "vdd", "9.07u", "2u",
              note="tail replica, 6.8 uA against 30 uA")
replicas.pmos("MP0CR", "vbp_tail", "vbp_casc", "pr", "vdd", "9.07u", "0.5u", beside=True,
              note="MP0C copy: MP0R sits at MP0's Vsd")
replicas.pmos("MP11R", "vbp_tcfc", "vbp_tcfc", "vdd", "vdd", "7.2u", "1u",
              note="TCFC source replica, 6.8 uA against 57 uA")
replicas.pmos("MP11G", "ncg", "ncg", "vdd", "vdd", "7.2u", "1u",
              note="own copy of MP11 for the vbp_cg stack,\nso vbp_tcfc stays referred to vdd")
replicas.pmos("MP12R", "vbp_cg", "vbp_cg", "ncg", "vdd", "11.7u", "0.5u",
              note="common-gate replica: vbp_cg = vdd - vsg11 - vsg12")
replicas.pmos("MPKR", "vbp_casc", "vbp_casc", "vdd", "vdd", "1.74u", "1.1u",
              note="diode at high density: vsg = vsd7 + vsg8")

for number, net in enumerate(BIAS_NETS + ["vpp"]):
    wires.cpara(f"CW_{net}", net, "20f", note="estimated wire load", beside=number % 2 == 1)

sheet.footnote("""\
One master, half a sink, sets vbn_sink: 20.5 uA in fast mode, 2.28 uA in low power. Only one slice
hangs on vpp; the eight fast slices sit on a local line, so their switching never reaches the bandgap. Every PMOS
bias line is a slave of vbn_sink through one MN3 finger, so the tail, the sinks, the TCFC source and the cascodes
all follow one gate voltage when the mode changes. The tail replica MP0R sits under its own cascode, at MP0's Vsd.
vbn_casc comes from a fixed 5 uA stack, about 1.7 V, and does not move with the mode. vbp_casc adds a fixed 1.0 uA so that MP7
keeps its headroom in low power. Buffer devices are not sliced: their gates follow these replica diodes, whose
density changes with the mode exactly as the buffer devices do.""")

if __name__ == "__main__":
    main(sheet)
