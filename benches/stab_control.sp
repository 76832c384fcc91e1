control loop stability, double injection at the ctrl_amp inverting gate

.include include/core_fixture.sp

Vinject ca_gate loop_break dc 0 ac 1
Vreturn loop_break ca_sense 0
Iinject 0 loop_break dc 0 ac 0
Vbreak_x x_gate x_drive 0
Vbreak_tz tz_gate tz_sense 0

.csparam vddd_value = {vddd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save ca_gate loop_break vinject#branch vreturn#branch
set vddd_level = $&vddd_value
set loop_gate = ca_gate

* every WE state, Ru and cell current together, each command met with each of them at least once
* (the full grid of 48 would cost about 9 CPU minutes at each corner)
set hi_list = ( 1 1 0 0 1 1 0 0 1 1 0 0 )
set ru_list = ( 100 1000 100 1000 100 1000 100 1000 100 1000 100 1000 )
set command_list = ( 0.3 0.5 1.5 2.6 0.5 2.6 0.3 1.5 1.5 0.3 2.6 0.5 )
set current_list = ( -10 -10 -10 -10 0 0 0 0 10 10 10 10 )

set n = 0
foreach index 1 2 3 4 5 6 7 8 9 10 11 12
  let drive = $hi_list[$index] * $vddd_level
  alter vhi dc = $&drive
  alter r.xcell.ru = $ru_list[$index]
  alter vcmd dc = $command_list[$index]
  let amperes = $current_list[$index] * 1e-6
  alter iset dc = $&amperes
  source benches/include/double_injection.sp
  echo "case $n: we_hi $hi_list[$index], ru $ru_list[$index], vcmd $command_list[$index], cell current $current_list[$index] uA"
end
echo "cases = $n"
rusage time
.endc

.end
