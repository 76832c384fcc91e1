charge kicks into the TIA summing node and the WE, both states, zero cell current

.include include/core_fixture.sp
.param vcmd=0.9 state=0

Vbreak_ca ca_gate ca_sense 0
Vbreak_x x_gate x_drive 0
Vbreak_tz tz_gate tz_sense 0

* 20 fC each: 200 nA for 100 ns, one source at a time
Ikick_sum 0 tz_sense pulse(0 0 2u 1n 1n 100n 1)
Ikick_we 0 we pulse(0 0 2u 1n 1n 100n 1)

.control
set num_threads=1
save out vddd
op
let level = v(vddd)
set vddd_level = $&level

* E = +0.5 V in each state; OUT must answer the kick and be quiet 18 us later
set worst = 0
set landed = 1
foreach hi 1 0
  let drive = $hi * $vddd_level
  alter vhi dc = $&drive
  let command = 0.9 + 1.3 * $hi
  alter vcmd dc = $&command
  foreach node 1 2
    alter @ikick_sum[pulse] = [ 0 0 2u 1n 1n 100n 1 ]
    alter @ikick_we[pulse] = [ 0 0 2u 1n 1n 100n 1 ]
    if $node = 1
      alter @ikick_sum[pulse] = [ 0 200n 2u 1n 1n 100n 1 ]
    else
      alter @ikick_we[pulse] = [ 0 200n 2u 1n 1n 100n 1 ]
    end
    tran 10n 30u 0 20n
    meas tran answer pp v(out) from=1.9u to=4u
    meas tran ringing pp v(out) from=20u to=30u
    let answer_mv = answer * 1e3
    let ringing_mv = ringing * 1e3
    echo "we_hi $hi, kick $node (1 summing node, 2 WE): out answers $&answer_mv mV, rings $&ringing_mv mV from 20 to 30 us"
    if answer_mv < 1
      set landed = 0
    end
    let previous = $worst
    if ringing_mv > previous
      set worst = "$&ringing_mv"
    end
    destroy all
  end
end

* a kick that OUT did not see proves nothing, so the figure is left out
if $landed = 1
  echo "ringing_mv = $worst"
else
  echo "a kick did not reach OUT"
end
rusage time
.endc

.end
