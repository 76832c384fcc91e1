trim_dac block testbench

.csparam vddd_v = {vddd}

Vdd vdda 0 {vdd}
Vbias vbias 0 {vdd}
Vddd vddd 0 {vddd}

* bias lines
.include ../include/bias_lines.sp

* code bits from the logic
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0 pulse(0 {vddd} 1u 10n 10n 10 20)
Rb0 b0 t0 1k
Rb1 b1 t1 1k
Rb2 b2 t2 1k
Rb3 b3 t3 1k
Rb4 b4 t4 1k
Rb5 b5 t5 1k
Vhalf hb 0 0
Rhalf hb half 1k

* tia summing node
Vout hold 0 1.5
Rout hold out 1k
Cout out 0 0.4p

Xdut vdda vddd 0 vbn vbp out t0 t1 t2 t3 t4 t5 half trim_dac

.control
set num_threads=1
save all

* every code
let icode = vector(64)
let iq = vector(64)
let ilow = vector(2)
let dout = vector(2)
let k = 0
while k < 64
  let rest = k
  let bit = 0
  while bit < 6
    let level = vddd_v * (rest % 2)
    alter vb$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let icode[k] = -i(Vout)
  let iq[k] = -i(Vdd)
  destroy op1
  let k = k + 1
end

let lsb = (icode[63] - icode[0]) / 63
let lsb_na = lsb * 1e9
let zero_na = (icode[31] + icode[32]) / 2 * 1e9
let ideal = icode[0] + lsb * vector(64)
let inl_lsb = vecmax(abs(icode - ideal)) / lsb
let step = icode[1,63] - icode[0,62]
let dnl_lsb = vecmax(abs(step - lsb)) / lsb
let iq_ua = vecmax(iq) * 1e6
let i0_na = icode[0] * 1e9
let i31_na = icode[31] * 1e9
let i32_na = icode[32] * 1e9
let i63_na = icode[63] * 1e9
echo "lsb_na = $&lsb_na"
echo "zero_na = $&zero_na"
echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
echo "iq_ua = $&iq_ua"
echo "i0_na = $&i0_na"
echo "i31_na = $&i31_na"
echo "i32_na = $&i32_na"
echo "i63_na = $&i63_na"

* codes 31 and 32 with the search half step
let level = vddd_v
alter vhalf dc = $&level
let ihalf = vector(2)
let pick = 0
while pick < 2
  let rest = 31 + pick
  let bit = 0
  while bit < 6
    let level = vddd_v * (rest % 2)
    alter vb$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let ihalf[pick] = -i(Vout)
  destroy op1
  let pick = pick + 1
end
alter vhalf dc = 0
let zero_half_na = (ihalf[0] + ihalf[1]) / 2 * 1e9
let half_step_na = (icode[32] - ihalf[1]) * 1e9
echo "zero_half_na = $&zero_half_na"
echo "half_step_na = $&half_step_na"

* output resistance at both ends
let side = 0
while side < 2
  let level = vddd_v * side
  let bit = 0
  while bit < 6
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  alter vout dc = 1.49
  op
  let ilow[0] = -i(Vout)
  destroy op1
  alter vout dc = 1.51
  op
  let dout[side] = abs(ilow[0] + i(Vout))
  destroy op1
  let side = side + 1
end
alter vout dc = 1.5
let dout_na = vecmax(dout) * 1e9
echo "dout_na = $&dout_na"

* msb step, code 0 to 32
let bit = 0
while bit < 6
  alter vb$&bit dc = 0
  let bit = bit + 1
end
tran 2n 6u
let iout = -i(Vout)
meas tran i_final find iout at=6u
let err = abs(iout - i_final)
let t_last = -1
meas tran t_last when err=1n cross=last
if t_last > 1u
  let settle_us = (t_last - 1u) * 1e6
  echo "settle_us = $&settle_us"
else
  echo "settle_failed = 1"
end
.endc

.end
