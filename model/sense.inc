* The reference with the buffer's vss brought out, for the model's block benches

* The reference wired as blaref_open, with the buffer's vss through a
* sense source: below the loop bandwidth nearly all of the output current
* flows through the sink device MNO, which is the path that stops when MNO
* turns off. Instance names follow blaref_open, so its guess applies.
.subckt blaref_sense vdd vss dvdd speed trim[4] trim[3] trim[2] trim[1] trim[0] out v1 x vssbuf
xls_speed vdd dvdd vss speed fast fastb lvlshift
xls_trim4 vdd dvdd vss trim[4] t[4] tb[4] lvlshift
xls_trim3 vdd dvdd vss trim[3] t[3] tb[3] lvlshift
xls_trim2 vdd dvdd vss trim[2] t[2] tb[2] lvlshift
xls_trim1 vdd dvdd vss trim[1] t[1] tb[1] lvlshift
xls_trim0 vdd dvdd vss trim[0] t[0] tb[0] lvlshift
xbg vdd vss vbg vpz vpp bandgap
xbias vdd vss vpp fast fastb vbp_tail vbn_sink vbn_casc vbp_casc vbp_tcfc vbp_cg biasgen
xbuf vdd vssbuf vset out out vbp_tail vbn_sink vbn_casc vbp_casc vbp_tcfc vbp_cg fastb v1 v1 x x
+ buffer
xsc vdd vss vpz t[4] t[3] t[2] t[1] t[0] tb[4] tb[3] tb[2] tb[1] tb[0] vset out scaling
.ends blaref_sense
