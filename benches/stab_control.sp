control loop stability, broken at the ctrl_amp inverting gate

.include include/core_fixture.sp

Vbreak_ca ca_gate ca_sense dc 0 ac 1
Vbreak_x x_gate x_drive 0
Vbreak_tz tz_gate tz_sense 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save ca_gate ca_sense vddd
op
let level = v(vddd)
set vddd_level = $&level

* both states, both Ru, ends and middle of the window, cell current -10, 0 and +10 uA
set n = 0
foreach hi 1 0
  let drive = $hi * $vddd_level
  alter vhi dc = $&drive
  foreach ru 100 1000
    alter r.xcell.ru = $ru
    foreach command 0.5 1.5 2.6
      alter vcmd dc = $command
      foreach current -10u 0 10u
        alter iset dc = $current
        ac dec 20 0.1 100meg
        let loop = -v(ca_sense) / v(ca_gate)
        let tr = real(loop)
        let ti = imag(loop)
        let k = $n + 1
        set n = $&k
        wrdata case$n tr ti
        echo "case $n: we_hi $hi, ru $ru, vcmd $command, cell current $current"
      end
    end
  end
end
rusage time
.endc

.end
