input-referred current noise of the readout, high state, cell closed

.csparam vdd_v = {vdd}

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* master bias as at the IBIAS pin
Iibias 0 ibias 10u
Ribias ibias 0 10meg
Cibias ibias 0 1p
Xbias vdda 0 ibias vbn vbp bias

* levels through their source impedance
Vweh weh_source 0 {vwe_hi}
Rweh weh_source vweh 1k
Vwel wel_source 0 {vwe_lo}
Rwel wel_source vwel 1k
Vvref ref_source 0 1.5
Rvref ref_source vref 1k

* conveyor controls at vdda levels, trim code at mid scale
Vhi hi_source 0 {vdd}
Rhi hi_source we_hi 1k
Vhib hib_source 0 0
Rhib hib_source we_hi_b 1k
Von on_source 0 {vdd}
Ron on_source we_on 1k
Vonb onb_source 0 0
Ronb onb_source we_on_b 1k
Vlow low_source 0 0
Rt0 low_source t0 1k
Rt1 low_source t1 1k
Rt2 low_source t2 1k
Rt3 low_source t3 1k
Rt4 low_source t4 1k
Rhalf low_source half 1k
Vtop top_source 0 {vddd}
Rt5 top_source t5 1k

* bench cell with noiseless elements, RE held where the control loop holds it
Cwe we 0 20p
Vre re 0 2.2
Ru re dl 100 noisy=0
Cdl we dl 2.6u
Rct we dl 1meg noisy=0

* readout signal: a current drawn from the WE pin
Iin we 0 dc 0 ac 1

* readout load
Cout out 0 10p
Rout out 0 1meg noisy=0

Xconveyor vdda 0 vbn vbp vweh vwel we_hi we_hi_b we_on we_on_b we tz x_gate x_gate conveyor
Xtia vdda 0 vbn vbp vref tz out tz tia
Xtrim vdda vddd 0 vbn vbp tz t0 t1 t2 t3 t4 t5 half trim_dac

.control
set num_threads=1
option sparse
noise v(out) iin dec 10 0.1 1k 1
setplot noise1
set filetype=ascii
write noise.raw
.endc

.end
