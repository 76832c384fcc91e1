* the conveyor alone, biased and loaded as in the core, with its loop broken at the pass gate

Vdd vdda 0 {vdd}
Vbias vbias 0 {vdd}

* bias lines
.include bias_lines.sp

* we levels
Vweh vweh_src 0 {vwe_hi}
Rweh vweh_src vweh 1k
Vwel vwel_src 0 {vwe_lo}
Rwel vwel_src vwel 1k

* controls at vdda levels, we_hi steps 1 to 0 and back in the transient
Vhi hi_src 0 dc {vdd} pulse({vdd} 0 2u 10n 10n 10u 40u)
Rhi hi_src we_hi 1k
Vhib hib_src 0 dc 0 pulse(0 {vdd} 2u 10n 10n 10u 40u)
Rhib hib_src we_hi_b 1k
Von on_src 0 dc {vdd}
Ron on_src we_on 1k
Vonb onb_src 0 dc 0
Ronb onb_src we_on_b 1k

* bench cell, we current measured in vwe
Cwe we 0 20p
Vwe we cell 0
Ru cell dl 100
Cdl dl 0 2.6u
Rdl dl 0 1g
Icell dl 0 0

* tia holds z at vref
Vz z 0 1.5

* loop break between the buffer output and the pass gate
Vbreak gate drive dc 0 ac 1

Xdut vdda 0 vbn vbp vweh vwel we_hi we_hi_b we_on we_on_b we z drive gate conveyor
