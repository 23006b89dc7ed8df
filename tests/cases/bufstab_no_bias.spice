* The bias generator's vpp tied to vdd: its master and every slave are off,
* so the buffer's bias lines carry leakage only. Out still follows vset
* within 50 mV in fast mode, on under 1 nA.
vcut vpp vdd 0
