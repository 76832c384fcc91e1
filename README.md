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

The conveyor is drawn (`layout/conveyor.tcl`, 527 × 168 µm) and passes DRC and LVS, and every transistor row simulates its netlist extracted by Magic (capacitance only). The other blocks are simulated from their schematics with estimated wire loads, so the sign-off report calls these figures "met on the schematic". The corners are tt (27 °C), ss_cold (ss, 0 °C), ff_cold (ff, 0 °C) and ff_hot (ff, 70 °C), all at VDDA = 3.0 V.

The figures below come from `signoff sim` runs of single testbenches on 2026-12-23 on the design of this release, with the conveyor extracted, at the corners named. The whole `.ci/run` was not run on the final commit in this session: a run of it on a clean clone at commit 85d879e was stopped after 50 minutes, because a clean build netlisted the comparator with another port order than the working tree's stale netlist, so its calibration runs failed their operating point (see *Design failures*, Port order of the comparator). The sign-off's total wall time and CPU minutes on the final commit are therefore not known yet. The single runs cost, per corner and in CPU seconds on a loaded machine: system 1,470 to 1,500, cal_precharge 820, stab_conveyor 300 to 360, stab_control 190 to 220, stab_tia 90 to 130, kick 80 to 110, overload 150 to 220, bias_hi and bias_lo 12 to 24 at light load and about 100 under load, and cal about 220 to 300.

| Row | Limit | Figure | Run |
|---|---|---|---|
| x_follow, conveyor alone into the TIA | ≤ 10 mV | 1.46 mV worst of 10 samples | `signoff run signoff/conveyor.toml`, all corners, SIGNOFF PASS |
| pm_conveyor, gm_conveyor | ≥ 45°, ≥ 10 dB | 53.4° (ff_hot), 11.7 dB (ss_cold) | stab_conveyor, four corners |
| pm_control, gm_control | ≥ 45°, ≥ 10 dB | 69.5° and 21.8 dB at ss_cold, 90.2° and 21.9 dB at ff_cold | stab_control |
| pm_tia, gm_tia | ≥ 45°, ≥ 10 dB | 50.8° (ff_cold), 28.8 dB (ff_hot) | stab_tia, four corners |
| kick_ringing | ≤ 0.1 mV | 8.8e-6 mV (ss_cold), 13.06 mV before the repair at ff_cold | kick, four corners |
| overload_false, overload_missed, overload_detectors | 0 | 0, 0, 0 | overload, four corners |
| bias_hi, bias_lo | ≥ 2.2 V, ≤ −1.2 V | 2.687 V, −1.579 V at tt | bias_hi, bias_lo |
| function_tt, system_drift, system_cmd_order | ≤ 2 % FS, ≤ 0.2 % FS, 0 | 0.17 % FS, 0.002 % FS, 0 | system at tt |
| function at 3.6 V, ff, 70 °C | ≤ 2 % FS | 0.21 % FS | system, outside CI (*Corner crossings*) |
| iq at 3.3 V | ≤ 800 µA | 259 µA | iq at tt |
| model, model_out | ≤ 1 % FS | 0.009, 0.009 % FS | model at tt |
| cal_settle | ≤ 0.65 mV | 0.41 mV over 10 samples at ss_cold | cal |
| logic_bench, logic_reset | 0 | 0, 0 | logic |
| flow_violations, flow_setup, flow_hold | 0, ≥ 0 ns | 0, 797.7 ns, 0.100 ns | flow, 237 cells |

The bias reach is where RE comes within 22.8 mV of VSS (high state) and 31.3 mV of VDDA (low state), a DC figure outside the pins' 0.3 to 2.7 V, so the guaranteed window is the specification's −1.2 V to +2.2 V. The readout model and its long records are described in `doc/model.rst`, and the cell range that the control loop drives in `doc/cell_range.rst`, whose record predates this release's conveyor compensation. The block testbenches were run again at the crossings of the corners on this design (`make crossings`, `doc/crossings.rst`), and every block met its criterion there. What is not met or not built is listed, with its reason, in `signoff/pending`, which CI prints: the ±1 µA range, the waveform DAC and sequencer, the drawn TIA and their faults, and the open items. Design failures met so far are in `doc/failures.rst`.

## Tools

The project needs `signoff`, the sign-off command of this workplace. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with the XSPICE d_cosim model and Icarus Verilog 13 (`ivlng`), xschem, Magic, Netgen and KLayout (for the conveyor's layout and its checks), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (its `read_slang` reads the SystemVerilog), the sky130A PDK under `$PDK_ROOT`, GNU make, and Python 3.11 with venv and NumPy, which the model's command bench imports. Python packages for the tests and plots (pytest, matplotlib, NumPy) are installed by make into `build/venv`.

## Use

On a fresh machine with the tools above, two commands do all the set-up:

```
make main    # whole-circuit transient at tt: prints its readings, writes build/main/system_tt.png
make test    # builds the netlists, the logic and the layout, passes the project's tests
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs: it installs its packages, runs `make test`, prints the pending list and runs `signoff run` on every configuration in `signoff/` (the conveyor, the TIA, the waveform DAC and the whole circuit). The main configuration holds the specification benches, the model's command bench (`model/bench.py`), the logic's self-checking bench and reset test in Icarus (`sim/logic_bench.sh`) and the OpenROAD flow of the calibration logic on sky130hd (`flow/run.sh`).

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
