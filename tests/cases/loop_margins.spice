* loop_margins: known loops for the margin figures of benches/tian.inc
* T = k times seven first-order sections, each a low-pass (h = 0) or a
* high-pass (h = 1) at f; a section at 1e15 Hz is a wire in this sweep.
.param k=4
.param h1=0 h2=0 h3=0 h4=0 h5=0 h6=0 h7=0
.param f1=1e15 f2=1e15 f3=1e15 f4=1e15 f5=1e15 f6=1e15 f7=1e15

* the loop from b back to a, inverting so that T is k at low frequency
* when every section is a low-pass
bin n0 0 v=-{k}*v(b)
rb b 0 1meg

r1 n0 p1 1k
c1 p1 0 {1/(6.283185307*1k*f1)}
b1 n1 0 v=(1-{h1})*v(p1) + {h1}*(v(n0) - v(p1))
r2 n1 p2 1k
c2 p2 0 {1/(6.283185307*1k*f2)}
b2 n2 0 v=(1-{h2})*v(p2) + {h2}*(v(n1) - v(p2))
r3 n2 p3 1k
c3 p3 0 {1/(6.283185307*1k*f3)}
b3 n3 0 v=(1-{h3})*v(p3) + {h3}*(v(n2) - v(p3))
r4 n3 p4 1k
c4 p4 0 {1/(6.283185307*1k*f4)}
b4 n4 0 v=(1-{h4})*v(p4) + {h4}*(v(n3) - v(p4))
r5 n4 p5 1k
c5 p5 0 {1/(6.283185307*1k*f5)}
b5 n5 0 v=(1-{h5})*v(p5) + {h5}*(v(n4) - v(p5))
r6 n5 p6 1k
c6 p6 0 {1/(6.283185307*1k*f6)}
b6 n6 0 v=(1-{h6})*v(p6) + {h6}*(v(n5) - v(p6))
r7 n6 p7 1k
c7 p7 0 {1/(6.283185307*1k*f7)}
b7 a 0 v=(1-{h7})*v(p7) + {h7}*(v(n6) - v(p7))

* double injection at the break from a to b
vinj a b dc 0 ac 0
iinj 0 b dc 0 ac 0

.control
let fstart = 1
let fstop = 1g
set tian_v = vinj
set tian_i = iinj
set tian_a = a
set tian_b = b
op
.include $ROOT/benches/tian.inc
if margins_ok
  let pm_worst_deg = pm_worst
  let gm_db = gm
  print pm_worst_deg gm_db
end
if loop_ok
  let pm_deg = pm
  print pm_deg
end
.endc
.end
