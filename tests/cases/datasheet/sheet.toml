include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["conveyor", "tia", "comparator"]
schematic = "build/xschem/{cell}.spice"

[[bench]]
name = "cal"
deck = "benches/cal.sp"

[[bench]]
name = "stab_tia"
deck = "benches/stab_tia.sp"

[[bench]]
name = "conveyor_headroom"
deck = "benches/blocks/conveyor_headroom.sp"

[[bench]]
name = "iq"
deck = "benches/iq.sp"

[[bench]]
name = "comparator_offset"
deck = "benches/blocks/comparator_offset.sp"

[[bench]]
name = "system"
deck = "benches/system.sp"

[[bench]]
name = "model"
cell = ["conveyor", "tia"]
command = "python3 -m model.bench"

[[bench]]
name = "logic"
command = "bash sim/logic_bench.sh"
no_corners = "logic simulation has no process corner"

[[cell]]
name = "conveyor"
layout = "build/layout/conveyor.gds"
