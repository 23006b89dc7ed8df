* Stage 1's weaker sink over the tail at an operating point. The bench has
* set sink_a, sink_b and sink_tail_i (A, device currents of any sign).
* Leaves sink_tail (the ratio) and sink_tail_ok.

let sink_tail_ok = 0
let sink_tail = 0
let sink_least = abs(sink_a) + (abs(sink_b) - abs(sink_a))*(abs(sink_b) lt abs(sink_a))
if (abs(sink_tail_i) gt 1n) & (sink_least gt 0)
  let sink_tail = sink_least/abs(sink_tail_i)
  let sink_tail_ok = 1
else
  echo "sink check failed: the tail or a sink carries no current"
end
