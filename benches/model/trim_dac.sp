trim dac weights into the tia input held at vref

.csparam vddd_v = {vddd}

Vdd vdda 0 {vdd}
Vbias vbias 0 {vdd}
Vddd vddd 0 {vddd}
.include ../include/bias_lines.sp

* code bits and the search half step
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vb6 b6 0 0
Rb0 b0 t0 1k
Rb1 b1 t1 1k
Rb2 b2 t2 1k
Rb3 b3 t3 1k
Rb4 b4 t4 1k
Rb5 b5 t5 1k
Rb6 b6 half 1k

Vhold out 0 1.5

Xdut vdda vddd 0 vbn vbp out t0 t1 t2 t3 t4 t5 half trim_dac

.control
set num_threads=1
save vhold#branch

* all off, then each input alone; input 6 is the half step
op
let sink = -i(vhold)
echo "point dac none $&sink"
destroy op1
foreach input 0 1 2 3 4 5 6
  alter vb$input dc = vddd_v
  op
  let sink = -i(vhold)
  echo "point dac $input $&sink"
  destroy op1
  alter vb$input dc = 0
end
.endc

.end
