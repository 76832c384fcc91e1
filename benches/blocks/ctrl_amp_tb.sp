ctrl_amp block testbench

.param vc=0.5 vwe=2.7 ru=100 itot=0
.param ifar={itot - (vc - itot*ru - vwe)/1e6}

Vdd vdda 0 {vdd}
Vbias vbias 0 {vdd}

* bias lines
.include ../include/bias_lines.sp

* cell loop, broken at the inn gate
* loop gain is -v(re)/v(inn), with inn on the gate side of Vinj
Vcmd vcmd 0 {vc}
Rcmd vcmd inp 1k
Xdut vdda 0 vbn vbp inp inn out ctrl_amp
Vinj inn re 0 ac 1
Rsw out ce 460
Cce ce 0 20p
Rs ce re 1k
Cre re 0 20p
Ru re dl {ru}
Cdl dl we 2.6u
Rct dl we 1meg
* faradaic source, set with each case so that the total WE current is the case current
Ifar dl we {ifar}
Cwe we 0 20p
Rwe we wesrc 100
Vwe wesrc 0 {vwe}

* parked follower, own supply and bias lines so the two loops stay apart
Vddp vddp 0 {vdd}
Vbiasp vbiasp 0 {vdd}
Ibnp vbiasp vbnp 10u
Rbnp vbnp 0 10meg
Cbnp vbnp 0 1p
Xbnp vbnp vbnp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
Ibpp vbpp 0 10u
Rbpp vbpp vbiasp 10meg
Cbpp vbpp vbiasp 1p
Xbpp vbpp vbpp vbiasp vbiasp sky130_fd_pr__pfet_g5v0d10v5 W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725
Vcmdp vcmdp 0 1.5
Rcmdp vcmdp inpp 1k
Xpark vddp 0 vbnp vbpp inpp innp outp ctrl_amp
Vinjp innp outp 0 ac 1
Coutp outp 0 20p

.control
set num_threads=1
save all

* supply at 3.3 V, parked
op
let supply = v(vddp)
set supply = $&supply
alter Vddp dc = 3.3
alter Vbiasp dc = 3.3
op
let iq_ua = -i(Vddp) * 1e6
echo "iq_ua = $&iq_ua"
alter Vddp dc = $supply
alter Vbiasp dc = $supply

* systematic offset as a follower, worst of three inputs
set offset_mv = 0
foreach vp 0.5 1.5 2.6
  alter Vcmdp dc = $vp
  op
  let os = (v(outp) - v(inpp)) * 1e3
  if abs(os) > abs($offset_mv)
    set offset_mv = $&os
  end
end
echo "offset_mv = $offset_mv"

* input pair offset from area, kit vth mismatch of 8.2 and 12 mV um per device
let pair_n_sigma_mv = sqrt(2) * 8.2 / sqrt(200 * 2)
let pair_p_sigma_mv = sqrt(2) * 12 / sqrt(200 * 3)
echo "pair_n_sigma_mv = $&pair_n_sigma_mv"
echo "pair_p_sigma_mv = $&pair_p_sigma_mv"

* open-loop gain and stability, parked with 20 pF
alter Vcmdp dc = 1.5
ac dec 20 1m 100meg
let tp = -v(outp) / v(innp)
let gain_db = vdb(tp)[0]
echo "gain_db = $&gain_db"
meas ac park_fc_hz when vdb(tp)=0 fall=last
meas ac park_phase_rad find vp(tp) at=park_fc_hz
let park_pm_deg = 180 + park_phase_rad * 180 / pi
let park_fc_khz = park_fc_hz / 1e3
echo "park_pm_deg = $&park_pm_deg"
echo "park_fc_khz = $&park_fc_khz"

* counter electrode headroom at +-10 uA
alter Vwe dc = 2.7
alter Vcmd dc = 0.5
foreach it -10u 10u
  let ifar = $it - (0.5 - $it * 100 - 2.7) / 1e6
  alter Ifar dc = $&ifar
  op
  let ce_v = v(ce)
  let err_mv = (v(re) - v(inp)) * 1e3
  set tag = sink
  if $it > 0
    set tag = source
  end
  echo "ce_hi_{$tag}_v = $&ce_v"
  echo "re_err_hi_{$tag}_mv = $&err_mv"
end
alter Vwe dc = 1.4
alter Vcmd dc = 2.6
let ifar = 10u - (2.6 - 10u * 100 - 1.4) / 1e6
alter Ifar dc = $&ifar
op
let ce_v = v(ce)
let ce_margin_v = v(vdda) - v(ce)
let err_mv = (v(re) - v(inp)) * 1e3
echo "ce_lo_source_v = $&ce_v"
echo "ce_lo_margin_v = $&ce_margin_v"
echo "re_err_lo_source_mv = $&err_mv"

* reach of the output, where RE falls 1 mV behind VCMD
let supply = v(vdda)
dc Vcmd 2.5 $&supply 2m
let lag = v(inp) - v(re)
meas dc ce_top_v find v(ce) when lag=1m cross=1
let ce_top_margin_v = v(vdda)[0] - ce_top_v
echo "ce_top_margin_v = $&ce_top_margin_v"
alter Vwe dc = 2.7
let ifar = -10u - (0.4 + 10u * 100 - 2.7) / 1e6
alter Ifar dc = $&ifar
* low end while sinking 10 uA
dc Vcmd 0.5 0 -2m
let lead = v(re) - v(inp)
meas dc ce_bottom_v find v(ce) when lead=1m cross=1

* control loop, every case
set pm_deg = 999
set fc_min_khz = 1e9
set fc_max_khz = 0
foreach we 2.7 1.4
  alter Vwe dc = $we
  foreach rv 100 1000
    alter Ru resistance = $rv
    foreach vcm 0.5 1.5 2.6
      alter Vcmd dc = $vcm
      foreach it -10u 0 10u
        let ifar = $it - ($vcm - $it * $rv - $we) / 1e6
        alter Ifar dc = $&ifar
        ac dec 20 10 100meg
        let tl = -v(re) / v(inn)
        meas ac loop_fc_hz when vdb(tl)=0 fall=last
        meas ac loop_phase_rad find vp(tl) at=loop_fc_hz
        let pmx = 180 + loop_phase_rad * 180 / pi
        let fkx = loop_fc_hz / 1e3
        echo "case we $we ru $rv vcmd $vcm icell $it pm $&pmx fc_khz $&fkx"
        if pmx < $pm_deg
          set pm_deg = $&pmx
          set pm_fc_khz = $&fkx
          set pm_we_v = $we
          set pm_ru_ohm = $rv
          set pm_vcmd_v = $vcm
          set pm_icell_a = $it
        end
        if fkx < $fc_min_khz
          set fc_min_khz = $&fkx
        end
        if fkx > $fc_max_khz
          set fc_max_khz = $&fkx
        end
      end
    end
  end
end
echo "pm_deg = $pm_deg"
echo "pm_we_v = $pm_we_v"
echo "pm_ru_ohm = $pm_ru_ohm"
echo "pm_vcmd_v = $pm_vcmd_v"
echo "pm_icell_a = $pm_icell_a"
echo "pm_fc_khz = $pm_fc_khz"
echo "fc_min_khz = $fc_min_khz"
echo "fc_max_khz = $fc_max_khz"
.endc

.end
