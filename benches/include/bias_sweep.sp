* the bias window sweep of both states, with the loops joined

Vbreak_ca ca_gate ca_sense 0
Vbreak_x x_gate x_drive 0
Vbreak_tz tz_gate tz_sense 0

.control
set num_threads=1

* with the default tolerance a cold start near the end of the window can fail gmin and source
* stepping and end in ngspice's transient fallback, away from the dc solution
option reltol=1e-4
save we re weh_source wel_source cmd_source hi_source vwe_meter#branch

* the command moves away from the selected WE level
op
let high = v(hi_source) gt 0.1
let level = high * v(weh_source) + (1 - high) * v(wel_source)
let direction = 1 - 2 * high
let start = v(cmd_source)
set level = "$&level"
set direction = "$&direction"
set command = "$&start"
set last_held = "$&start"
set step = 0.05
set fine = 0
set count = 0
echo "ecmd bias iwe" > plus.txt
echo "ecmd bias iwe" > minus.txt

* 50 mV steps to the first miss, then 10 mV steps from the last command held
* each op starts cold under the HSPICE compatibility mode, so the points are few
while 1
  alter vcmd dc = $command
  alter iset dc = 10u
  op
  let ecmd = $level - v(cmd_source)
  let bias = v(we) - v(re)
  let iwe = i(vwe_meter)
  if abs(iwe - 10u) > 0.1u
    echo "unsolved operating point: WE current $&iwe at command $command"
    quit 1
  end
  set ecmd = "$&ecmd"
  set bias_plus = "$&bias"
  set iwe_plus = "$&iwe"
  alter iset dc = -10u
  op
  let bias = v(we) - v(re)
  let iwe = i(vwe_meter)
  if abs(iwe + 10u) > 0.1u
    echo "unsolved operating point: WE current $&iwe at command $command"
    quit 1
  end
  set bias_minus = "$&bias"
  set iwe_minus = "$&iwe"
  let miss = (abs($bias_plus - $ecmd) gt 0.01) + (abs($bias_minus - $ecmd) gt 0.01)
  let next = $count + 1
  set count = "$&next"
  if miss > 0 and $fine = 0 and $count > 1
    set fine = 1
    set step = 0.01
    let next = $last_held + $step * $direction
    set command = "$&next"
  else
    echo "$ecmd $bias_plus $iwe_plus" >> plus.txt
    echo "$ecmd $bias_minus $iwe_minus" >> minus.txt
    if miss > 0 or $count > 60
      break
    end
    set last_held = "$command"
    let next = $command + $step * $direction
    set command = "$&next"
  end
end
echo "sweep_points = $count"
rusage time
.endc
