* 100 pF more on out in fast mode only, so that fast mode has the lesser
* margin by several degrees (about 61 against 68 deg at tt)
cplant out 0 {speed*100p}
