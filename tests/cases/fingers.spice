* four fingers and a dummy, as Magic writes a drawn pair of devices
.subckt pair vdd out in tail
X0 out in tail vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=3u l=0.5u pre_layout=0
X1 tail in out vdd sg13_hv_pmos ad=3p pd=8u as=1p ps=4u w=3u l=0.5u pre_layout=0
X2 out tail tail vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=3u l=0.5u pre_layout=0
X3 out in tail vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=5u
+ l=0.5u pre_layout=0
X4 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=3u l=0.5u pre_layout=0
C0 out vdd 1.5f
.ends pair
