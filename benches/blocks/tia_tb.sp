tia block testbench

Vdd vdda 0 {vdd}
Vbias vbias 0 {vdd}

* bias lines
.include ../include/bias_lines.sp

Vref vref_src 0 1.5 ac 1
Rref vref_src vref 1k

* conveyor z and dac output
Iin 0 inn dc 0 pulse(0 30n 2u 10n 10n 1 2)
Cin inn 0 0.4p

Cload out 0 10p
Rload out 0 1meg

Xdut vdda 0 vbn vbp vref inn out inn tia

.control
set num_threads=1
save out inn vref i(Vdd)

* supply
op
let idd_ua = -i(Vdd) * 1e6
let out_zero = v(out)
let inn_zero = v(inn)
set out_zero = $&out_zero
set inn_zero = $&inn_zero
echo "idd_ua = $&idd_ua"
let offset_mv = (v(out) - 1.5) * 1e3
echo "out_offset_mv = $&offset_mv"

* swing and linearity
dc Iin -14u 14u 0.1u
let rt = (v(out)[40] - v(out)[240]) / 20u
let rt_kohm = rt / 1e3
echo "rt_kohm = $&rt_kohm"
meas dc out_neg_v find v(out) at=-11.3u
meas dc out_pos_v find v(out) at=11.3u
let sweep = -14u + 0.1u * vector(281)
let line = $out_zero - rt * sweep
let dev = abs(v(out) - line)
let ierr = abs(v(inn) - $inn_zero)
let i_top = -1
let i_bot = -1
meas dc i_top when v(out)=2.65
meas dc i_bot when v(out)=0.35
if i_top > -1 and i_bot > -1
  meas dc lin_top find dev at=i_top
  meas dc lin_bot find dev at=i_bot
  meas dc inn_top find ierr at=i_top
  meas dc inn_bot find ierr at=i_bot
  let lin_err_mv = max(lin_top, lin_bot) * 1e3
  let inn_err_mv = max(inn_top, inn_bot) * 1e3
  echo "lin_err_mv = $&lin_err_mv"
  echo "inn_err_mv = $&inn_err_mv"
else
  echo "swing_failed = 1"
end

* loop gain, ac injected at the + gate
ac dec 40 1k 1g
let loop = v(inn) / (v(vref) - v(inn))
let mag = abs(loop)
let ph = 180 / pi * cph(loop)
let fc = -1
meas ac fc when mag=1 fall=1
if fc > 0
  meas ac ph_fc find ph at=fc
  let pm_deg = 180 + ph_fc
  let fc_mhz = fc / 1e6
  echo "pm_deg = $&pm_deg"
  echo "fc_mhz = $&fc_mhz"
else
  echo "crossover_failed = 1"
end

* settling of one dac step
tran 2n 4u
meas tran out_before find v(out) at=1.9u
meas tran out_final find v(out) at=4u
let err = abs(v(out) - out_final)
let step_mv = (out_before - out_final) * 1e3
echo "step_mv = $&step_mv"
let t_last = -1
meas tran t_last when err=0.3m cross=last
if t_last > 0
  let settle_us = (t_last - 2u) * 1e6
  echo "settle_us = $&settle_us"
else
  echo "settle_failed = 1"
end
.endc

.end
