TIA loop stability with the conveyor output, broken at the input gate

.include include/core_fixture.sp

Vbreak_ca ca_gate ca_sense 0
Vbreak_x x_gate x_drive 0
Vbreak_tz tz_gate tz_sense dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save tz_gate tz_sense vddd
op
let level = v(vddd)
set vddd_level = $&level

* both states at E = +0.5 V, cell current -10, 0 and +10 uA
set n = 0
foreach hi 1 0
  let drive = $hi * $vddd_level
  alter vhi dc = $&drive
  let command = 0.9 + 1.3 * $hi
  alter vcmd dc = $&command
  foreach current -10u 0 10u
    alter iset dc = $current
    ac dec 20 0.1 100meg
    let loop = -v(tz_sense) / v(tz_gate)
    let tr = real(loop)
    let ti = imag(loop)
    let k = $n + 1
    set n = $&k
    wrdata case$n tr ti
    echo "case $n: we_hi $hi, cell current $current"
  end
end
rusage time
.endc

.end
