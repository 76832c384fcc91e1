conveyor block testbench

.include ../include/conveyor_fixture.sp

.control
set num_threads=1
op
set supply = "$&v(vdda)"
set level_hi = "$&v(vweh_src)"
set level_lo = "$&v(vwel_src)"
set states = ( hi lo )
set currents = ( n10 0 p10 )
set pm_worst = 180
set fc_least = 1e12
set gain_least = 1e3
set iq_most = 0
set s = 1

foreach high 1 0
  set state = $states[$s]
  let hi_v = $high * $supply
  let hib_v = (1 - $high) * $supply
  let ylevel = $high * $level_hi + (1 - $high) * $level_lo
  set ylevel = "$&ylevel"
  alter vhi dc = $&hi_v
  alter vhib dc = $&hib_v
  alter von dc = $supply
  alter vonb dc = 0
  alter ru = 100

  * supply and dc transfer
  alter icell dc = 0
  op
  let iq_ua = -i(vdd) * 1e6
  echo "iq_ua_{$state} = $&iq_ua"
  if iq_ua > $iq_most
    set iq_most = "$&iq_ua"
  end

  dc icell -10u 10u 10u
  let err = abs(v(we) - $ylevel) * 1e3
  let x_err_mv = vecmax(err)
  let rout_ohm = abs(v(we)[2] - v(we)[0]) / (i(vwe)[2] - i(vwe)[0])
  let tz_gain = (i(vz)[2] - i(vz)[0]) / (i(vwe)[2] - i(vwe)[0])
  let z_offset_na = (i(vz)[1] - i(vwe)[1]) * 1e9
  let gate_n10 = v(gate)[0]
  let gate_p10 = v(gate)[2]
  let mirror_in = vecmax(v(xdut.a))
  echo "x_err_mv_{$state} = $&x_err_mv"
  echo "rout_ohm_{$state} = $&rout_ohm"
  echo "tz_gain_{$state} = $&tz_gain"
  echo "z_offset_na_{$state} = $&z_offset_na"
  echo "gate_v_n10_{$state} = $&gate_n10"
  echo "gate_v_p10_{$state} = $&gate_p10"
  echo "mirror_in_v_{$state} = $&mirror_in"

  * loop gain, closed cell at both ru and three cell currents
  foreach res 100 1k
    alter ru = $res
    set k = 1
    foreach cur -10u 0 10u
      set tag = $currents[$k]
      alter icell dc = $cur
      ac dec 20 0.01 1g
      let loop = -v(drive) / v(gate)
      let mag = abs(loop)
      let ph = 180 / pi * cph(loop)
      let gain_db = db(mag[0])
      let fc = -1
      meas ac fc when mag=1 fall=last
      if fc > 0
        meas ac ph_fc find ph at=fc
        let pm_deg = 180 + ph_fc
        let fc_khz = fc / 1e3
        echo "pm_deg_{$state}_r{$res}_{$tag} = $&pm_deg"
        echo "fc_khz_{$state}_r{$res}_{$tag} = $&fc_khz"
        if pm_deg < $pm_worst
          set pm_worst = "$&pm_deg"
        end
        if fc_khz < $fc_least
          set fc_least = "$&fc_khz"
        end
      else
        echo "crossover_failed_{$state}_r{$res}_{$tag} = 1"
        set pm_worst = 0
      end
      if gain_db < $gain_least
        set gain_least = "$&gain_db"
      end
      let next = $k + 1
      set k = "$&next"
    end
  end

  * loop gain, open cell
  alter icell dc = 0
  alter von dc = 0
  alter vonb dc = $supply
  ac dec 20 0.01 1g
  let loop = -v(drive) / v(gate)
  let mag = abs(loop)
  let ph = 180 / pi * cph(loop)
  let gain_db = db(mag[0])
  let fc = -1
  meas ac fc when mag=1 fall=last
  if fc > 0
    meas ac ph_fc find ph at=fc
    let pm_deg = 180 + ph_fc
    let fc_khz = fc / 1e3
    echo "pm_deg_{$state}_open = $&pm_deg"
    echo "fc_khz_{$state}_open = $&fc_khz"
    if pm_deg < $pm_worst
      set pm_worst = "$&pm_deg"
    end
  else
    echo "crossover_failed_{$state}_open = 1"
    set pm_worst = 0
  end
  echo "loop_gain_db_{$state}_open = $&gain_db"
  if gain_db < $gain_least
    set gain_least = "$&gain_db"
  end
  let next = $s + 1
  set s = "$&next"
end
echo "iq_ua = $iq_most"
echo "pm_worst_deg = $pm_worst"
echo "fc_closed_least_khz = $fc_least"
echo "loop_gain_least_db = $gain_least"

* readout offset against vref and the selected we level, cell closed
alter von dc = $supply
alter vonb dc = 0
alter icell dc = 0
alter ru = 100
foreach high 1 0
  let hi_v = $high * $supply
  let hib_v = (1 - $high) * $supply
  alter vhi dc = $&hi_v
  alter vhib dc = $&hib_v
  if $high = 1
    set state = hi
    set level_source = vweh
    set level = $level_hi
  else
    set state = lo
    set level_source = vwel
    set level = $level_lo
  end
  alter vz dc = 1.45
  op
  let offset = (i(vz) - i(vwe)) * 1e9
  set offset_below = "$&offset"
  alter vz dc = 1.55
  op
  let slope = ((i(vz) - i(vwe)) * 1e9 - $offset_below) / 0.1
  echo "z_offset_per_vref_na_v_{$state} = $&slope"
  alter vz dc = 1.5
  let shifted = $level - 0.05
  alter $level_source dc = $&shifted
  op
  let offset = (i(vz) - i(vwe)) * 1e9
  set offset_below = "$&offset"
  let shifted = $level + 0.05
  alter $level_source dc = $&shifted
  op
  let slope = ((i(vz) - i(vwe)) * 1e9 - $offset_below) / 0.1
  echo "z_offset_per_level_na_v_{$state} = $&slope"
  alter $level_source dc = $level
end

* state change with the cell open
alter vhi dc = $supply
alter vhib dc = 0
alter von dc = 0
alter vonb dc = $supply
alter icell dc = 0
tran 5n 24u
let xerr_lo = abs(v(xdut.x) - $level_lo)
let xerr_hi = abs(v(xdut.x) - $level_hi)
let t_lo = -1
let t_hi = -1
meas tran t_lo when xerr_lo=10m cross=last from=2u to=12u
meas tran t_hi when xerr_hi=10m cross=last from=12u to=24u
if t_lo > 0 and t_hi > 0
  let settle_lo_us = (t_lo - 2u) * 1e6
  let settle_hi_us = (t_hi - 12u) * 1e6
  echo "settle_us_hi_to_lo = $&settle_lo_us"
  echo "settle_us_lo_to_hi = $&settle_hi_us"
else
  echo "settle_failed = 1"
end
.endc

.end
