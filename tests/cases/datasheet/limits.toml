kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.0
temp = 27
params = {vddd = 1.8}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.0
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.0
temp = 70
res = "low"
cap = "low"

[[spec]]
name = "residual"
figure = "cal.residual_na"
max = 100
unit = "nA"
about = "readout offset magnitude after the start-up calibration"
samples = 10
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name = "margin"
figure = "stab_tia.pm_deg"
min = 45
unit = "deg"
about = "worst phase margin of the TIA loop"

[[spec]]
name = "headroom"
figure = "conveyor_headroom.x_error_mv"
max = 10
unit = "mV"
about = "X against its level with the conveyor alone"

[[spec]]
name = "noise"
figure = "model.rf_noise_ratio"
min = 0.9
max = 1.1
about = "feedback resistor noise against 4kT/R"

[[spec]]
name = "iq"
figure = "iq.iq_ua"
max = 800
unit = "uA"
about = "quiescent current of both supplies"
corners = ["tt"]
at = {vdd = 3.3}
reason = "stated at 3.3 V, typical"

[[spec]]
name = "offset_sigma"
figure = "comparator_offset.offset_mv"
statistic = "sigma"
max = 2
unit = "mV"
about = "comparator offset over the mismatch samples"
samples = 30

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "failed checks of the logic bench"
corners = ["tt"]
reason = "logic simulation has no process corner"

[[spec]]
name = "drift"
figure = "system.drift_pct_fs"
max = 0.2
unit = "% FS"
about = "two successive readings"
