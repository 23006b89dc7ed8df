* Least current in the fold cascodes MN5A and MN5B after an event, as a
* share of each one's own rest current. The bench has set the vectors
* fold_a and fold_b (A), fold_rest0 and fold_rest1 (the rest window) and
* fold_from and fold_to (the judged window). Leaves fold_pct (percent, the
* lower of the two) and fold_ok.

let fold_ok = 0
let fold_pct = 0
let fold_rest = (time ge fold_rest0) & (time le fold_rest1)
let fold_judged = (time ge fold_from) & (time le fold_to)
let fold_nrest = mean(fold_rest)
let fold_njudged = mean(fold_judged)
let fold_traced = (length(fold_a) eq length(time)) & (length(fold_b) eq length(time))
if fold_traced & (fold_nrest gt 0) & (fold_njudged gt 0)
  let fold_rest_a = mean(fold_a*fold_rest)/fold_nrest
  let fold_rest_b = mean(fold_b*fold_rest)/fold_nrest
  if (fold_rest_a gt 0) & (fold_rest_b gt 0)
    let fold_least_a = vecmin(fold_a + 1*(1 - fold_judged))/fold_rest_a
    let fold_least_b = vecmin(fold_b + 1*(1 - fold_judged))/fold_rest_b
    let fold_pct = 100*(fold_least_a + (fold_least_b - fold_least_a)*(fold_least_b lt fold_least_a))
    let fold_ok = 1
  else
    echo "fold check failed: a cascode carries no current at rest"
  end
else
  echo "fold check failed: a current was not traced through the run, or the rest or judged window holds no sample"
end
