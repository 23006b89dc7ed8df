* Loop gain by double injection (Tian) at a break from net tian_a to net
* tian_b: tian_v is the series source from a to b, tian_i the shunt source
* into b, and the bench sets fstart and fstop. T = (Tv Ti - 1)/(Tv + Ti + 2),
* with Tv = -v(a)/v(b) under voltage injection and Ti = -ia/(ia + 1) under
* unit current injection (ia through tian_v), which counts the loading of
* both sides. It is written out below with no division by v(b) or ib, which
* can be exactly zero at low frequency. Leaves loop_ok, fc (Hz, the last fall
* of |T| through 1), pm (deg) and p2 (Hz, where the phase of T has fallen by
* 135 deg, or fstop if it never does). For a loop of any shape, including an
* inner loop whose |T| rises and falls again, it also leaves margins_ok,
* pm_worst (deg, the least over every crossing of |T| through 1) and gm (dB,
* the least distance of |T| from 1 wherever T crosses the negative real axis).
alter $tian_v acmag = 1
alter $tian_i acmag = 0
ac dec 40 $&fstart $&fstop
let tian_va = v($tian_a)
let tian_vb = v($tian_b)
set tian_plot = $curplot
alter $tian_v acmag = 0
alter $tian_i acmag = 1
ac dec 40 $&fstart $&fstop
let tian_ia = i($tian_v)
let tian_ib = tian_ia + 1
let tian_va = {$tian_plot}.tian_va
let tian_vb = {$tian_plot}.tian_vb
let tian_t = (tian_va*tian_ia - tian_vb*tian_ib)/(2*tian_vb*tian_ib - tian_va*tian_ib - tian_vb*tian_ia)
alter $tian_i acmag = 0

let f = real(frequency)
let tdb = 20*log10(abs(tian_t) + 1e-30)
let tph = 180/pi*cph(tian_t)
* fstart must lie below the dominant pole, where T is real and positive
let loop_ok = (tdb[0] gt 0) & (abs(tph[0]) lt 30) & (tdb[length(tdb) - 1] lt 0)

* unity crossing, interpolated in log frequency
let last = vecmax((tdb ge 0)*vector(length(f)))
let f1 = f[last]
let f2 = f[last + 1]
let share = tdb[last]/(tdb[last] - tdb[last + 1])
let fc = exp(ln(f1) + share*(ln(f2) - ln(f1)))
let pm = 180 + tph[last] + share*(tph[last + 1] - tph[last])

* non-dominant pole estimate
let below = tph lt -135
let p2 = vecmin(f + 1e30*(1 - below))
if p2 gt fstop
  let p2 = fstop
end

* margins at every crossing, for loops of any shape. The phase margin at a
* crossing is the angle between T and -1, which needs no unwrapping. At a
* crossing of the negative real axis with |T| above 1 the loop has a margin
* against a fall of its gain, so the distance from 1 counts either way.
let tian_lead = 180/pi*abs(ph(-tian_t))
let tian_re = real(tian_t)
let tian_im = imag(tian_t)
let tian_n = length(f)
let tian_units = 0
let tian_flips = 0
let pm_worst = 1000
let gm = 1000
let tian_k = 0
while tian_k lt tian_n - 1
  if (tdb[tian_k] ge 0) ne (tdb[tian_k + 1] ge 0)
    let tian_s = tdb[tian_k]/(tdb[tian_k] - tdb[tian_k + 1])
    let tian_pm = tian_lead[tian_k] + tian_s*(tian_lead[tian_k + 1] - tian_lead[tian_k])
    let tian_units = tian_units + 1
    if tian_pm lt pm_worst
      let pm_worst = tian_pm
    end
  end
  if ((tian_im[tian_k] ge 0) ne (tian_im[tian_k + 1] ge 0)) & (tian_re[tian_k] lt 0) & (tian_re[tian_k + 1] lt 0)
    let tian_s = tian_im[tian_k]/(tian_im[tian_k] - tian_im[tian_k + 1])
    let tian_gm = abs(tdb[tian_k] + tian_s*(tdb[tian_k + 1] - tdb[tian_k]))
    let tian_flips = tian_flips + 1
    if tian_gm lt gm
      let gm = tian_gm
    end
  end
  let tian_k = tian_k + 1
end

* A margin is only found between the sweep's ends, so T must have fallen
* below 1 by fstop, and the loop must have crossed both 1 and the axis.
let margins_ok = 0
if (tian_units ge 1) & (tian_flips ge 1) & (tdb[tian_n - 1] lt 0) & (vecmax(abs(tdb)) lt 1000)
  let margins_ok = 1
end
