* blaref top level: leaf cells only, wired as in the block diagram

* The reference with its three loops left open, so that the loop-gain bench
* can break each of them: the follower's feedback from out to inn, the Miller
* loop from Cm1's plate c1 to v1 and the TCFC loop from Cm2's plate c2 to x.
* blaref below closes all three.
.subckt blaref_open vdd vss dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] out inn
+ c1 v1 c2 x

* pin level shifters, 1.2 V domain to vdd
xls_speed vdd dvdd vss speed fast fastb lvlshift
xls_trim4 vdd dvdd vss trim[4] t[4] tb[4] lvlshift
xls_trim3 vdd dvdd vss trim[3] t[3] tb[3] lvlshift
xls_trim2 vdd dvdd vss trim[2] t[2] tb[2] lvlshift
xls_trim1 vdd dvdd vss trim[1] t[1] tb[1] lvlshift
xls_trim0 vdd dvdd vss trim[0] t[0] tb[0] lvlshift

* bandgap
xbg vdd vss vbg vpz vpp bandgap

* buffer with its bias
xbias vdd vss vpp fast fastb vbp_tail vbn_sink vbn_casc vbp_casc vbp_tcfc vbp_cg biasgen
xbuf vdd vss vset inn out vbp_tail vbn_sink vbn_casc vbp_casc vbp_tcfc vbp_cg fastb v1 c1 x c2
+ buffer

* scaling to 1.000 V, listed last: the kit draws mismatch in the order the
* instances are expanded, so a change to this cell's devices leaves the
* other cells' draws as they were
xsc vdd vss vpz t[4] t[3] t[2] t[1] t[0] tb[4] tb[3] tb[2] tb[1] tb[0] vset out scaling
.ends blaref_open

.subckt blaref vdd vss dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref
xcore vdd vss dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] vref vref
+ v1 v1 x x blaref_open
xdecap vref vss decap
.ends blaref
