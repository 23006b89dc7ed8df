* buffer, extracted by Magic
.subckt buffer vdd vss inp inn out fastb
X0 fa inn tail tail sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=1u
X1 inp fastb cap_cmim l=4.7u w=4.7u
Cw0 inp inn 2f
Cw1 inp vss 1.2e-14
Cw2 tail inn 3.5f
Cw3 out vdd 0.5p
Cw4 inn fastb
+ 1.6e-15
Cw5 tail vss 0
.ends buffer
