* schematic of the drawn pair in fingers.spice
.subckt pair vdd out in tail
XMA out in tail vdd sg13_hv_pmos w=8u l=0.5u ng=2 m=1
XMB[1] out tail tail vdd sg13_hv_pmos w=3u l=0.5u ng=1 m=1
XMB[0] out tail tail vdd sg13_hv_pmos w=3u l=0.5u ng=1 m=1
.ends
