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

The figures below come from one `.ci/run` on a clean clone of commit 4ce02d3 with an empty HOME, on 2026-12-23 (the CI run of that date). It ended green: SIGNOFF PASS for the conveyor, OPEN for the whole circuit, the TIA and the waveform DAC, whose only open rows are the pending ones, and every planted fault caught. That run shared the machine with three single-thread simulation jobs of other work and took 47 minutes. The CI run of commit 4895289 on 2026-12-24, on a clean clone with an empty HOME and alone on the machine, gave the same value for every row of the table and took 17 minutes on 8 cores. Its ngspice runs printed 91.8 CPU minutes of analysis time (191 runs), and the whole run used 113 CPU minutes of user and system time, which also bounds the comparator offset, model and two fault testbenches whose runs print no analysis time. Both are within the budget of 35 minutes on 8 cores and 150 CPU minutes of analysis time. The largest shares of analysis time were cal (30 runs, 30.9 CPU minutes), stab_conveyor (8.5), stab_control and tz (6.9 each), overload (6.0) with its fault (5.3) and cal_precharge (5.3).

| Row | Limit | Figure | Where |
|---|---|---|---|
| x_follow, conveyor alone into the TIA | ≤ 10 mV | 1.82 mV | ff_hot, sample 4, `signoff/conveyor.toml`, SIGNOFF PASS |
| pm_conveyor, gm_conveyor | ≥ 45°, ≥ 10 dB | 53.4°, 11.7 dB | ff_hot, ss_cold |
| pm_control, gm_control | ≥ 45°, ≥ 10 dB | 69.5°, 20.6 dB | ss_cold, ff_hot |
| pm_tia, gm_tia | ≥ 45°, ≥ 10 dB | 50.8°, 28.8 dB | ff_cold, ff_hot |
| kick_ringing | ≤ 0.1 mV | 8.8e-6 mV (13.06 mV before the repair at ff_cold) | ss_cold |
| overload_false, overload_missed, overload_detectors | 0 | 0, 0, 0 | four corners |
| bias_hi, bias_lo | ≥ 2.2 V, ≤ −1.2 V | 2.683 V, −1.575 V | ff_hot, 10 samples |
| cal_residual_hi, cal_residual_lo, cal_cycles | ≤ 100 nA, ≤ 40 | 21.4 nA, 20.3 nA, 36 | ss_cold and tt, 10 samples |
| cal_settle, cal_x_settled | ≤ 0.65 mV, ≤ 10 mV | 0.44 mV, 1.72 mV | ff_hot, 10 samples |
| cal_precharge_codes, cal_precharge_rails | ≤ 1 LSB, ≥ 0 V | 0, 0.468 V | four corners |
| tz_ends, tz_match | ≤ 0.5 % FS, ≤ 2 % | 0.10 % FS, 0.017 % | ss_cold and ff_hot, 10 samples |
| function_tt, function | ≤ 2 % FS | 0.17 % FS, 0.18 % FS | tt, ff_hot |
| system_drift, system_cmd_order | ≤ 0.2 % FS, 0 | 0.003 % FS, 0 | ff_hot, four corners |
| function at 3.6 V, ff, 70 °C | ≤ 2 % FS | 0.21 % FS | outside CI (*Corner crossings*) |
| iq at 3.3 V | ≤ 800 µA | 259 µA | tt |
| model, model_out, model_trim_range | ≤ 1 % FS, ≤ 100 nA | 0.010 % FS, 0.010 % FS, 16.5 nA | ff_cold, ss_cold |
| comparator_offset_sigma | ≤ 2 mV | 0.76 mV | ff_hot, 30 samples |
| logic_bench, logic_reset | 0 | 0, 0 | Icarus |
| flow_violations, flow_setup, flow_hold | 0, ≥ 0 ns | 0, 797.7 ns, 0.100 ns | flow |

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
