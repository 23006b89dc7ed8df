* The trim[0] level shifter latched against its pin: its xb node held at
* vss, so t[0] sits at vdd while the pin is low, as a transient operating
* point can leave it. vref moves by one trim step only and stays inside its
* own window, so only the check of the shifters against their pins sees it.
vstuck xref.xcore.xls_trim0.xb 0 0
.nodeset v(xref.xcore.xls_trim0.x)=3.3 v(xref.xcore.t[0])=3.3 v(xref.xcore.tb[0])=0
