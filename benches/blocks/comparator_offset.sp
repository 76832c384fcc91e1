comparator input offset

.csparam vddd_v = {vddd}

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* master bias as at the IBIAS pin
Ibias 0 ibias 10u
Rbias ibias 0 10meg
Cbias ibias 0 1p
Xbias vdda 0 ibias vbn vbp bias

* tia output on inp, vref through its pin resistance on inn
Vout out 0 1.5
Vref ref 0 1.5
Rref ref inn 1k

Xdut vdda vddd 0 vbn vbp out inn comp vdda comparator

.control
set num_threads=1
save comp
let half = vddd_v / 2
set half = "$&half"

* both ends of the search range must decide
set low = 1.48
set high = 1.52
alter vout dc = $low
op
let low_decided = v(comp) lt $half
set low_decided = "$&low_decided"
destroy all
alter vout dc = $high
op
let high_decided = v(comp) gt $half
set high_decided = "$&high_decided"
destroy all

* bisection with one operating point a step, because a dc sweep needs gmin stepping at every point
if $low_decided and $high_decided
  let n = 0
  while n < 16
    let middle = ($low + $high) / 2
    alter vout dc = $&middle
    op
    if v(comp) > $half
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
    let n = n + 1
  end
  let offset_mv = (($low + $high) / 2 - 1.5) * 1e3
  echo "offset_mv = $&offset_mv"
else
  echo "offset_range_failed = 1"
end
.endc

.end
