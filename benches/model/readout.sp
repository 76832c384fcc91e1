whole readout on transistors, offset search and readings in both WE states

.include ../include/core_fixture.sp
.csparam vddd_v = {vddd}
.param state=1 vcmd=2.2

Vbreak_ca ca_gate ca_sense 0
Vbreak_x x_gate x_drive 0
Vbreak_tz tz_gate tz_sense 0

.control
set num_threads=1
save out vref comp vwe_meter#branch
let threshold = vddd_v / 2

* E = +0.5 V in both states, the command moved by VWEL - VWEH in the low state
foreach state 1 0
  if $state = 0
    alter vhi dc = 0
    alter vcmd dc = 0.9
  end

  * the logic's search with the cell open, as at start-up: trial bit set, the half step in,
  * cleared when OUT is above VREF
  alter von dc = 0
  alter vhalf dc = vddd_v
  alter vt5 dc = vddd_v
  foreach bit 5 4 3 2 1 0
    op
    let above = v(comp) gt threshold
    echo "point search $state $bit $&above"
    if v(comp) > threshold
      alter vt$bit dc = 0
    end
    if $bit > 0
      let lower = $bit - 1
      alter vt$&lower dc = vddd_v
    end
    destroy op1
  end
  alter vhalf dc = 0
  alter von dc = vddd_v

  foreach current -10u -5u 0 5u 10u
    alter iset dc = $current
    op
    let iwe = i(vwe_meter)
    let out = v(out)
    let ref = v(vref)
    echo "point readout $state $&iwe $&out $&ref"
    destroy op1
  end
  alter iset dc = 0

  * clear the code for the other state
  foreach bit 5 4 3 2 1 0
    alter vt$bit dc = 0
  end
end
.endc

.end
