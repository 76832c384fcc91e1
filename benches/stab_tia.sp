TIA loop stability with the conveyor output, double injection at the input gate

.include include/core_fixture.sp

Vinject tz_gate loop_break dc 0 ac 1
Vreturn loop_break tz_sense 0
Iinject 0 loop_break dc 0 ac 0
Vbreak_ca ca_gate ca_sense 0
Vbreak_x x_gate x_drive 0

.csparam vddd_value = {vddd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save tz_gate loop_break vinject#branch vreturn#branch
set vddd_level = $&vddd_value
set loop_gate = tz_gate

* both states at E = +0.5 V, cell current -10, 0 and +10 uA
set n = 0
foreach hi 1 0
  let drive = $hi * $vddd_level
  alter vhi dc = $&drive
  let command = 0.9 + 1.3 * $hi
  alter vcmd dc = $&command
  foreach current -10u 0 10u
    alter iset dc = $current
    source benches/include/double_injection.sp
    echo "case $n: we_hi $hi, cell current $current"
  end
end
echo "cases = $n"
rusage time
.endc

.end
