* 100 pF more on out in low-power mode only, so that low power has the
* lesser margin by several degrees (about 65 against 69 deg at tt)
cplant out 0 {(1-speed)*100p}
