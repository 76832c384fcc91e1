conveyor alone, X against its WE level at +10 and -10 uA into the TIA

Vdd vdda 0 {vdd}
Vbias vbias 0 {vdd}

* bias lines
.include include/bias_lines.sp

* we levels
Vweh weh_source 0 {vwe_hi}
Rweh weh_source vweh 1k
Vwel wel_source 0 {vwe_lo}
Rwel wel_source vwel 1k

* controls at vdda levels, cell closed
Vhi hi_source 0 {vdd}
Rhi hi_source we_hi 1k
Vhib hib_source 0 0
Rhib hib_source we_hi_b 1k
Von on_source 0 {vdd}
Ron on_source we_on 1k
Vonb onb_source 0 0
Ronb onb_source we_on_b 1k

* we pin, current drawn out of it
Cwe we 0 20p
Iload we 0 0

* readout
Vref ref_source 0 1.5
Rref ref_source vref 1k
Cout out 0 10p
Rout out 0 1meg

Xdut vdda 0 vbn vbp vweh vwel we_hi we_hi_b we_on we_on_b we z x_gate x_gate conveyor
Xtia vdda 0 vbn vbp vref z out z tia

* the tia schematic as a load, not a block of this configuration
.include ../build/bench/tia.spice

.control
set num_threads=1
save we out weh_source wel_source vdda
op
let supply = v(vdda)
set supply = "$&supply"

* one operating point for each case, since each point of a dc sweep starts cold here anyway
set worst = 0
foreach high 1 0
  if $high = 1
    set state = hi
  else
    set state = lo
  end
  let hi_v = $high * $supply
  let hib_v = (1 - $high) * $supply
  alter vhi dc = $&hi_v
  alter vhib dc = $&hib_v
  foreach current 10u -10u
    if $current = 10u
      set tag = {$state}_p10
    else
      set tag = {$state}_n10
    end
    alter iload dc = $current
    op
    let level = $high * v(weh_source) + (1 - $high) * v(wel_source)
    let error = abs(v(we) - level) * 1e3
    echo "x_error_mv_{$tag} = $&error"
    echo "out_v_{$tag} = $&v(out)"
    if error > $worst
      set worst = "$&error"
    end
  end
end
echo "x_error_mv = $worst"
rusage time
.endc

.end
