*ng_script
* one case of a loop broken by Vinject (loop gate to loop_break), Vreturn (loop_break to the loop's driver)
* and Iinject (into loop_break); the deck sets loop_gate and n, and this step writes case<n+1>

* old plots go first, so that a failed analysis leaves no vectors behind to be read as this case's
destroy all

* voltage injection
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 40 0.1 1g
let tv = -v(loop_break) / v($loop_gate)

* The first operating point after a change of case can land on a false solution with the loop
* dead (seen once at ss_cold), so a dead start is solved once more from that point. A loop that is
* still dead fails in the measure.
if mag(tv[0]) < 1
  echo "dead start after case $n: the voltage run began with |Tv| below 1 and was solved again"
  destroy $curplot
  ac dec 40 0.1 1g
  let tv = -v(loop_break) / v($loop_gate)
end
let injected_v = mag(v($loop_gate) - v(loop_break))
set voltage_plot = $curplot

* current injection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 0.1 1g
let ti = -i(vreturn) / i(vinject)
let injected_i = mag(i(vreturn) - i(vinject))

* both into one table; injected_v and injected_i read 1 when each run drove its own source
let tv = {$voltage_plot}.tv
let injected_v = {$voltage_plot}.injected_v
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
let k = $n + 1
set n = $&k
wrdata case$n tv_re tv_im ti_re ti_im injected_v injected_i
