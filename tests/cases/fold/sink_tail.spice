* sink_tail.inc on stand-in currents: sinks a and b, tail t (uA)
.param a=41 b=40 t=-30
va a 0 {a*1u}
vb b 0 {b*1u}
vt t 0 {t*1u}
r1 a 0 1
r2 b 0 1
r3 t 0 1
.control
op
let sink_a = v(a)
let sink_b = v(b)
let sink_tail_i = v(t)
.include $ROOT/benches/sink_tail.inc
if sink_tail_ok
  print sink_tail
end
.endc
.end
