conveyor loop stability, double injection at the pass PMOS gate

.include include/core_fixture.sp

Vinject x_gate loop_break dc 0 ac 1
Vreturn loop_break x_drive 0
Iinject 0 loop_break dc 0 ac 0
Vbreak_ca ca_gate ca_sense 0
Vbreak_tz tz_gate tz_sense 0

.csparam vddd_value = {vddd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save x_gate loop_break vinject#branch vreturn#branch
set vddd_level = $&vddd_value
set loop_gate = x_gate

* every WE state, Ru and cell current together, each command met with each of them at least once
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

* light loads at zero current: Ru of 10 MOhm, then the cell off the WE (Ru at 1 TOhm leaves only the 20 pF pin)
alter vcmd dc = 1.5
alter iset dc = 0
foreach ru 1e7 1e12
  alter r.xcell.ru = $ru
  foreach hi 1 0
    let drive = $hi * $vddd_level
    alter vhi dc = $&drive
    source benches/include/double_injection.sp
    echo "case $n: we_hi $hi, ru $ru, vcmd 1.5, cell current 0"
  end
end

* open cell: X carries only its own node
alter r.xcell.ru = 1000
alter von dc = 0
foreach hi 1 0
  let drive = $hi * $vddd_level
  alter vhi dc = $&drive
  source benches/include/double_injection.sp
  echo "case $n: we_hi $hi, cell open"
end
echo "cases = $n"
rusage time
.endc

.end
