# Lemwell

Lemwell is a self-calibrating, wide-swing three-electrode potentiostat IP for SKY130 (g5v0d10v5 devices, VDDA 3.0 to 3.6 V, 0 to 70 °C). It holds the cell bias E = V(WE) − V(RE) from −1.2 V to +2.2 V on a 3.0 V supply and reads the cell current at ±10 µA full scale. The working electrode is the X terminal of a second-generation current conveyor whose Y input switches between 2.7 V and 1.4 V, the dynamic analog ground of *Wide Voltage Swing Potentiostat with Dynamic Analog Ground to Expand Electrochemical Potential Windows in Integrated Microsystems* (Section 3). A control amplifier drives CE, a TIA converts the conveyor's Z current, and a 6-bit trim DAC, a comparator and a SystemVerilog successive-approximation search null the readout offset at start-up, once for each WE state.

```
  VCMD ──►┌──────────┐  ┌─────────────┐
          │ ctrl_amp ├─►│ cell_switch ├──► CE ─┐
  RE ◄────┤ (−)      │◄─┤ park / sense│◄── RE ◄┤  cell
          └──────────┘  └─────────────┘        │  CE─1k─RE─Ru─┬─2.6µF─┬─WE
  VWEH 2.7 ─┐          ┌──────────────┐        │              └─1MΩ───┘
  VWEL 1.4 ─┴─ Y sel ─►│   conveyor   │ X ◄────┘ WE
                we_hi ►│   (CCII)     │ Z ──┬──►┌─────┐
                we_on ►│              │     │   │ TIA ├──┬──► OUT = VREF − Rt·I(WE)
                       └──────────────┘     │   └─────┘  │
                       ┌──────────┐         │            │
          trim, half ─►│ trim_dac ├─────────┘   ┌────────▼───┐
                       └──────────┘             │ comparator │◄── VREF
  CLK RST_N WE_SEL ───► logic (SAR, Icarus) ◄───┴────────────┘
                        └─► level_up ─► switches, CAL_DONE
```

The pins, the operation and the start-up timing are in the [datasheet](doc/datasheet.rst). The leaf cells are xschem schematics in `xschem/`, the conveyor's layout is a Magic script in `layout/`, the top level is hand-written SPICE in `spice/`, the calibration logic is `rtl/lemwell_logic.sv`, and the testbenches are plain ngspice decks in `benches/`.

## Results

The conveyor is drawn (`layout/conveyor.tcl`, 453 × 144 µm) and passes DRC and LVS, and every transistor row simulates its netlist extracted by Magic (capacitance only). The other blocks are simulated from their schematics with estimated wire loads, so the sign-off report calls these figures "met on the schematic". The figures come from the CI run of 2026-12-23 at commit 97553f3 (`.ci/run` on a clean clone with an empty HOME, which ran `signoff run` on `signoff/conveyor.toml` and `signoff/lemwell.toml`). Both configurations ended SIGNOFF PASS, with every row met and the four planted faults caught, and the pending list is empty. Rows with mismatch show the worst of ten fixed-seed samples at each corner (tt 27 °C, ss 0 °C, ff 70 °C, all at VDDA = 3.0 V). That CI run took 24 minutes on 8 cores, of which the main configuration's rows took 22 minutes (158 CPU minutes of ngspice decks, plus the model bench, the logic benches and a 95 s flow). The [datasheet](doc/datasheet.rst) holds the same figures in its electrical characteristics, written by `scripts/datasheet_table.py` from that run.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| function_tt, readout error, both WE states | ≤ 2 % FS | 0.04 | | | transistors |
| function, readout error, both WE states | ≤ 2 % FS | 0.04 | 0.04 | 0.12 | transistors |
| bias_hi, highest bias held within 10 mV at ±10 µA | ≥ 2.2 V | 2.68 | 2.68 | 2.68 | transistors |
| bias_hi_stretch | ≥ 2.4 V | 2.68 | 2.68 | 2.68 | transistors |
| bias_lo, lowest bias held within 10 mV at ±10 µA | ≤ −1.2 V | −1.57 | −1.57 | −1.57 | transistors |
| cal_residual_hi, offset after calibration | ≤ 100 nA | 26 | 26 | 26 | transistors |
| cal_residual_lo | ≤ 100 nA | 26 | 20 | 24 | transistors |
| cal_cycles, reset release to CAL_DONE | ≤ 40 | 36 | 36 | 36 | transistors and RTL |
| tz_match, transimpedance of the two states | ≤ 2 % | 0.013 | 0.014 | 0.016 | transistors |
| pm_control | ≥ 45° | 91 | 91 | 91 | transistors |
| pm_conveyor | ≥ 45° | 69 | 70 | 60 | transistors |
| pm_tia | ≥ 45° | 59 | 65 | 53 | transistors |
| iq at 3.3 V | ≤ 800 µA | 267 | | | transistors |
| model, model against transistors at −10, 0, +10 µA | ≤ 1 % FS | 0.009 | 0.009 | 0.009 | model and transistors |
| logic_bench, logic_reset | 0 | 0, 0 | | | RTL in Icarus |
| flow_violations, flow_setup, flow_hold | 0, ≥ 0 ns | 0, 798 ns, 0.107 ns | | | OpenROAD flow, sky130hd |
| x_follow, conveyor alone into the TIA, X within its level at ±10 µA | ≤ 10 mV | 1.87 | 1.85 | 1.88 | transistors |

The transistor rows simulate the drawn conveyor from its extracted netlist. The bias sweeps step the command until the bias first misses, so 2.68 V and −1.57 V are the real reach. The transimpedance is about 102 kΩ at tt, 113 kΩ at ss_cold and 90 kΩ at ff_hot. The project adds its own rows from the design reviews (`doc/design_review.rst`): trim codes with the double layer charged to +2.2 V and −1.2 V at reset within 1 LSB of the uncharged run (0 LSB at every corner), RE and CE inside the rails during those runs (0.47 V of margin or more), X within 10 mV of its level when the search decides and when the cell closes (2.1 mV), two successive readings within 0.2 % FS (0.004 % FS), the readout at ±10 µA within 0.5 % FS of the line through ±5 µA (0.08 % FS), the comparator's offset sigma over 30 samples within 2 mV (0.88 mV), the model's worst offset after its search with the offset moved across ±0.45 µA within 100 nA (16.5 nA), and the feedback resistor's noise within 10 % of 4kT/R (1.00).

The readout model and its long records (calibration over 1,000 mismatch draws, linearity and drift over temperature) are described in `doc/model.rst`, and the cell range that the control loop drives in `doc/cell_range.rst`. Each block testbench was also run once, outside CI, at the crossings that the specification's ranges allow (`make crossings`, recorded in `doc/crossings.rst`), and every block met its criterion there. What is not met or not built is listed, with its reason, in `signoff/pending`, which CI prints, and that list is now empty. Design failures met so far are in `doc/failures.rst`.

## Tools

The project needs `signoff`, the sign-off command of this workplace. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with the XSPICE d_cosim model and Icarus Verilog 13 (`ivlng`), xschem, Magic, Netgen and KLayout (for the conveyor's layout and its checks), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (its `read_slang` reads the SystemVerilog), the sky130A PDK under `$PDK_ROOT`, GNU make, and Python 3.11 with venv and NumPy, which the model's command bench imports. Python packages for the tests and plots (pytest, matplotlib, NumPy) are installed by make into `build/venv`.

## Use

On a fresh machine with the tools above, two commands do all the set-up:

```
make main    # whole-circuit transient at tt: prints its readings, writes build/main/system_tt.png
make test    # builds the netlists, the logic and the layout, passes the project's tests
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs: it installs its packages, runs `make test`, prints the pending list and runs `signoff run` on both configurations in `signoff/`. The main configuration holds the specification benches, the model's command bench (`model/bench.py`), the logic's self-checking bench and reset test in Icarus (`sim/logic_bench.sh`) and the OpenROAD flow of the calibration logic on sky130hd (`flow/run.sh`).

| Target | What it does |
|---|---|
| `make layout`, `make layout-png` | draws the conveyor into `build/layout/conveyor.gds`, and its picture `doc/conveyor_layout.png` |
| `make logic-bench` | the logic's self-checking bench and reset test |
| `make flow`, `make flow-png` | the calibration logic through the flow, and its picture `doc/logic_layout.png` |
| `make records` | the model's long records: calibration over 1,000 mismatch draws, linearity in 0.5 µA steps, drift from 0 °C to 70 °C (*Lemwell readout model*) |
| `make cell-range` | control loop margin and bias across cells from 1 kΩ to 10 MΩ (`doc/cell_range.rst`), `RANGE_CORNER` picks the corner |
| `make plots` | the datasheet's plots of bias error, loop gain, readout error and noise density at tt |
| `make crossings` | the block testbenches at the crossings of the corners (`doc/crossings.rst`) |

The datasheet's electrical characteristics are written by `scripts/datasheet_table.py` from a sign-off run, for example `build/venv/bin/python scripts/datasheet_table.py build/signoff/lemwell --run "CI run of DATE"`.

The figures that the benches write are computed by the `measure` package (bias reach, phase margin, calibration and readout figures, flow reports, CPU time) and the `model` package, which `tests/` checks against synthetic inputs with known answers.
