tia transimpedance and offset with its output load

Vdd vdda 0 {vdd}
Vbias vbias 0 {vdd}
.include ../include/bias_lines.sp

Vref vref_source 0 1.5
Rref vref_source vref 1k

* conveyor z and trim dac output
Iin 0 inn 0
Cin inn 0 0.4p

* readout load
Cload out 0 10p
Rload out 0 1meg

Xdut vdda 0 vbn vbp vref inn out inn tia

.control
set num_threads=1
save out vref

foreach current -10u -5u 0 5u 10u
  alter iin dc = $current
  op
  let drive = $current
  let out = v(out)
  let ref = v(vref)
  echo "point tia $&drive $&out $&ref"
  destroy op1
end
.endc

.end
