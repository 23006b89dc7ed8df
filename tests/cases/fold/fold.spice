* fold.inc on two stand-in currents: a falls to 30% of its rest value, b to 50%
.param low_a=0.3 low_b=0.5 from=160n to=1u rest0=50n rest1=150n traced=1
va a 0 pwl(0 20u 200n 20u 250n {20u*low_a} 260n 20u 1u 20u)
vb b 0 pwl(0 40u 400n 40u 450n {40u*low_b} 460n 40u 1u 40u)
r1 a 0 1
r2 b 0 1
vtraced tr 0 {traced}
r7 tr 0 1
vfrom f 0 {from}
r3 f 0 1
vto e 0 {to}
r4 e 0 1
vrest0 r0 0 {rest0}
r5 r0 0 1
vrest1 r1 0 {rest1}
r6 r1 0 1
.control
tran 1n 1u
let fold_a = v(a)
if v(tr)[0] lt 0.5
  let fold_a = v(a)[0]
end
let fold_b = v(b)
let fold_rest0 = v(r0)[0]
let fold_rest1 = v(r1)[0]
let fold_from = v(f)[0]
let fold_to = v(e)[0]
.include $ROOT/benches/fold.inc
if fold_ok
  print fold_pct
end
.endc
.end
