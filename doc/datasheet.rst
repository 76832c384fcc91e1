Lemwell datasheet
=================

Lemwell is a three-electrode potentiostat front end for SKY130 that holds the cell bias E = V(WE) - V(RE) from -1.2 V to +2.2 V on a 3.0 V supply and converts the cell current at +/-10 uA full scale. The working electrode is the X terminal of a second-generation current conveyor whose Y input is switched between two bench levels, 2.7 V and 1.4 V (the dynamic analog ground of *Wide Voltage Swing Potentiostat with Dynamic Analog Ground to Expand Electrochemical Potential Windows in Integrated Microsystems*, Section 3). The conveyor's Z output carries the cell current into a TIA held at VREF, so OUT = VREF - Rt x I(WE), with I(WE) positive out of the WE into the cell. A 6-bit trim DAC, a comparator and a successive-approximation search null the readout offset at start-up, once for each WE state.

.. code-block:: text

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

The conveyor is drawn and every row simulates its netlist extracted by Magic (capacitance only). The other blocks are simulated from their schematics with estimated wire loads. Each figure on this page names the run that made it.


Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Level
     - Function
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDD
     - supply
     - 1.8 V +/-10 %
     - logic, comparator output stage, level shifter inputs
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - WE, RE, CE
     - analog
     - 0.3 to 2.7 V
     - working, reference and counter electrodes
   * - VCMD
     - analog in
     - 0.3 to 2.7 V
     - RE set point, E = V(selected WE level) - VCMD
   * - VWEH, VWEL
     - analog in
     - 2.7 V, 1.4 V
     - WE levels
   * - VREF
     - analog in
     - 1.5 V
     - TIA and comparator reference
   * - IBIAS
     - analog in
     - 10 uA into the pin
     - master bias
   * - OUT
     - analog out
     - VREF +/- 1.2 V
     - VREF - Rt x I(WE) into 10 pF and 1 MOhm
   * - CLK
     - digital in
     - VDDD
     - 1 MHz
   * - RST_N
     - digital in
     - VDDD
     - asynchronous reset, calibration runs on release
   * - WE_SEL
     - digital in
     - VDDD
     - 1 selects the WE at VWEH
   * - CAL_DONE
     - digital out
     - VDDD
     - both trim codes stored and the cell closed, low whenever the cell is open
   * - OVERLOAD
     - digital out
     - VDDD
     - the bias or the reading cannot be trusted (see Overload flag)

Operation
---------

The cell is open while RST_N is low: the CE switch and the WE force switch are off, the control amplifier follows VCMD, and the conveyor senses X on its own side of the WE switch. RST_N must stay low until VDDA, VDDD and IBIAS are up and for 80 us after VDDA, because the trim DAC's reference takes about 30 us to settle from power-up (the first ``system`` run at tt, see *Design failures*). The system testbench releases RST_N 80 us after VDDA reaches its level.

On release, the logic calibrates the WE state that WE_SEL does not select, then the selected one. For each bit it sets the trial code on one clock edge, registers the comparator output on the next and decides on the edge after, so a bit takes two cycles and the TIA and comparator have one cycle to settle. The comparator output is asynchronous and passes through that one register before any decision. During the search the trim DAC carries an extra half step (the logic's ``half`` output), so the stored code rounds to the nearest step. The logic then closes the WE force switch, the CE switch and the RE sense in that order and asserts CAL_DONE 36 clock cycles after the release. In operation the stored code follows WE_SEL. A change of WE_SEL opens the cell and drops CAL_DONE on the first edge that sees it past the synchroniser, switches the Y level and the code, waits four cycles and closes the cell again, with CAL_DONE. The held bias must lie between 0 V and +1.1 V at a WE_SEL change or a reset. The host moves VCMD by VWEL - VWEH only after CAL_DONE has fallen, because the cell stays closed in the old state for about two clock cycles while WE_SEL passes the synchroniser.

The comparator's second stage runs only while the cell is open, where the search needs it. With the cell closed its output is held low, so that it cannot toggle with OUT near VREF and couple into the shared bias of the loops.

.. list-table:: Start-up timing, 1 MHz clock
   :header-rows: 1

   * - Step
     - Clock edges after the release
   * - reset release synchronised
     - 1 and 2
   * - unselected WE state, mid code and half step set, cell open
     - 3
   * - first search: comparator registered on the even edges, a bit decided on each odd one
     - 6 to 17
   * - selected WE state and mid code set, X settles
     - 18 to 21
   * - second search
     - 22 to 33
   * - WE force switch, CE switch and RE sense closed in turn, CAL_DONE with the last
     - 34 to 36

The transimpedance Rt is not trimmed. It follows the res_high_po feedback resistor, and the host calibrates the gain once against a known current. The two WE states share the conveyor mirror, the Z leg and the TIA, so their transimpedances agree within the row tz_match below.

Electrical characteristics
--------------------------

The tables below are written by ``scripts/datasheet_table.py`` from one sign-off run of ``signoff/lemwell.toml``, whose report, verdict, date and commit the title of the second table gives. The corners are those of the configuration, in its order, and the vdd column is VDDA. Each value is the worst of the corner's runs, which is the one with the least margin to its limit. For mismatch rows it is the worst of the samples unless the row names a statistic. A row that a corner does not run is left blank there, and a row that gave no value reads not measured. The conditions column gives only what the configuration sets for the row (a changed supply, the mismatch samples), and the parameter's description gives the rest. The source column gives the netlist that the sign-off records for the row. It reads schematic where at least one block of the testbench is simulated from its schematic with estimated wire loads, and extracted where every block comes from its layout. The drawn conveyor is simulated from its extracted netlist in every testbench that holds it. The model, logic and flow rows name their own bench.

.. electrical characteristics, generated by scripts/datasheet_table.py: do not edit by hand

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
     - Parameters
   * - tt
     - tt
     - 3 V
     - 27 C
     - typical
     - vddd = 1.8, vwe_hi = 2.7, vwe_lo = 1.4
   * - ss_cold
     - ss
     - 3 V
     - 0 C
     - res high, cap high
     - vddd = 1.6, vwe_hi = 2.7, vwe_lo = 1.4
   * - ff_cold
     - ff
     - 3 V
     - 0 C
     - res low, cap low
     - vddd = 1.95, vwe_hi = 2.7, vwe_lo = 1.4
   * - ff_hot
     - ff
     - 3 V
     - 70 C
     - res low, cap low
     - vddd = 1.95, vwe_hi = 2.7, vwe_lo = 1.4

.. list-table:: CI run of 2026-12-23, commit 4ce02d3, sign-off report of lemwell (signoff 1.6c), SIGNOFF OPEN
   :header-rows: 1

   * - Parameter
     - Conditions
     - Limit
     - tt
     - ss_cold
     - ff_cold
     - ff_hot
     - Source
   * - function_tt: whole circuit from power-up with its logic, both WE states: current read, scaled by one transimpedance taken from a known current in the high state, against the current that the commanded bias drives through the bench cell
     -
     - ≤ 2 % FS
     - 0.17
     -
     -
     -
     - transistors, schematic
   * - function: whole circuit from power-up with its logic, both WE states: current read, scaled by one transimpedance taken from a known current in the high state, against the current that the commanded bias drives through the bench cell
     -
     - ≤ 2 % FS
     - 0.17
     - 0.164
     - 0.15
     - 0.179
     - transistors, schematic
   * - bias_hi: highest bias with the WE at 2.7 V that holds the command within 10 mV at +10 uA and -10 uA
     - worst of 10 samples
     - ≥ 2.2 V
     - 2.69
     - 2.69
     -
     - 2.68
     - transistors, schematic
   * - bias_hi_stretch: stretch goal for the highest bias with the WE at 2.7 V
     -
     - ≥ 2.4 V (stretch)
     - 2.69
     - 2.69
     - 2.69
     - 2.69
     - transistors, schematic
   * - bias_lo: lowest bias with the WE at 1.4 V that holds the command within 10 mV at +10 uA and -10 uA
     - worst of 10 samples
     - ≤ -1.2 V
     - -1.58
     - -1.58
     -
     - -1.58
     - transistors, schematic
   * - cal_residual_hi: readout offset magnitude with the WE at 2.7 V after the start-up calibration
     - worst of 10 samples
     - ≤ 100 nA
     - 17.2
     - 21.4
     -
     - 17.6
     - transistors, schematic
   * - cal_residual_lo: readout offset magnitude with the WE at 1.4 V after the start-up calibration
     - worst of 10 samples
     - ≤ 100 nA
     - 20.3
     - 18.6
     -
     - 19.2
     - transistors, schematic
   * - cal_cycles: 1 MHz clock cycles from reset release to the end of the calibration of both states
     - worst of 10 samples
     - ≤ 40 cycles
     - 36
     - 36
     -
     - 36
     - transistors, schematic
   * - tz_match: difference between the transimpedances of the two WE states
     - worst of 10 samples
     - ≤ 2 %
     - 0.0151
     - 0.0156
     -
     - 0.0174
     - transistors, schematic
   * - function_fine: whole circuit from power-up with its logic in the +/-1 uA range, both WE states: current read, scaled by one transimpedance of that range taken from a known current in the high state, against the current that the commanded bias drives through the bench cell
     -
     - ≤ 2 % FS
     - not measured
     - not measured
     - not measured
     - not measured
     -
   * - cal_residual_fine_hi: readout offset magnitude in the +/-1 uA range with the WE at 2.7 V after the start-up calibration
     - worst of 10 samples
     - ≤ 10 nA
     - not measured
     - not measured
     -
     - not measured
     -
   * - cal_residual_fine_lo: readout offset magnitude in the +/-1 uA range with the WE at 1.4 V after the start-up calibration
     - worst of 10 samples
     - ≤ 10 nA
     - not measured
     - not measured
     -
     - not measured
     -
   * - cal_cycles_fine: 1 MHz clock cycles from the selection of the +/-1 uA range to the end of its calibration of both states
     - worst of 10 samples
     - ≤ 2000 cycles
     - not measured
     - not measured
     -
     - not measured
     -
   * - tz_match_fine: difference between the transimpedances of the two WE states in the +/-1 uA range
     - worst of 10 samples
     - ≤ 2 %
     - not measured
     - not measured
     -
     - not measured
     -
   * - pm_control: worst phase margin of the control loop over Ru of 100 Ohm and 1 kOhm, both WE states and the bias window
     -
     - ≥ 45 deg
     - 90.9
     - 69.5
     - 90.2
     - 91.4
     - transistors, schematic
   * - pm_conveyor: worst phase margin of the conveyor loop over Ru of 100 Ohm and 1 kOhm, both WE states and the bias window
     -
     - ≥ 45 deg
     - 63
     - 66.3
     - 58.4
     - 53.4
     - transistors, schematic
   * - pm_tia: worst phase margin of the TIA loop with the conveyor output and its loads
     -
     - ≥ 45 deg
     - 56.1
     - 62.3
     - 50.8
     - 51
     - transistors, schematic
   * - overload_false: OVERLOAD asserted anywhere inside the bias window (-1.2 V to +2.2 V) with the bench cell at its full scale and at zero (-10, 0 and +10 uA in the +/-10 uA range, -1, 0 and +1 uA in the +/-1 uA range), in both WE states
     -
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - transistors, schematic
   * - overload_missed: cases outside compliance (CE needing to pass a rail, the conveyor unable to hold X, OUT beyond its range) in which OVERLOAD is not asserted within 10 us
     -
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - transistors, schematic
   * - iq: quiescent current of both supplies after calibration, clock running
     - vdd = 3.3
     - ≤ 800 uA
     - 259
     -
     -
     -
     - transistors, schematic
   * - wave_inl: worst integral non-linearity of the waveform DAC output at the control amplifier's input, against the line through its end codes
     - worst of 10 samples
     - ≤ 1 LSB
     - not measured
     - not measured
     -
     - not measured
     -
   * - wave_track: whole circuit with its logic, waveform written through the serial port: square wave on a staircase in each WE state on a microelectrode cell (1 nF double layer in parallel with 1 MOhm, Ru 1 kOhm, 1 kOhm CE to RE), bias E against its programmed value at every sample strobe
     -
     - ≤ 10 mV
     - not measured
     - not measured
     - not measured
     - not measured
     -
   * - wave_handover: bias E against its programmed value once the cell has closed again after the sequencer changes the WE state in the middle of a sweep
     -
     - ≤ 10 mV
     - not measured
     - not measured
     - not measured
     - not measured
     -
   * - model: worst difference between the model's current readout and the transistors'
     -
     - ≤ 1 % FS
     - 0.00855
     - 0.00939
     - 0.0098
     - 0.00889
     - model bench on transistors, schematic
   * - logic_bench: failed checks of the self-checking logic bench
     -
     - ≤ 0
     - 0
     -
     -
     -
     - RTL in Icarus
   * - logic_reset: outputs unknown after reset in Icarus
     -
     - ≤ 0
     - 0
     -
     -
     -
     - RTL in Icarus
   * - flow_violations: routing, DRC and antenna violations and unrouted nets left by the flow
     -
     - ≤ 0
     - 0
     -
     -
     -
     - OpenROAD flow, sky130hd
   * - flow_setup: worst setup slack at the slow corner with a 5% derate
     -
     - ≥ 0 ns
     - 798
     -
     -
     -
     - OpenROAD flow, sky130hd
   * - flow_hold: worst hold slack at the fast corner with a 5% derate
     -
     - ≥ 0 ns
     - 0.1
     -
     -
     -
     - OpenROAD flow, sky130hd
   * - kick_ringing: OUT peak-to-peak from 18 to 28 us after a 20 fC kick into the TIA summing node or the WE, in each WE state at E = +0.5 V and zero cell current, cell closed
     -
     - ≤ 0.1 mV
     - 4.67e-06
     - 8.78e-06
     - 1.07e-06
     - 4.36e-06
     - transistors, schematic
   * - gm_control: least gain margin of the control loop by double injection at the ctrl_amp gate: distance of |T| below 0 dB wherever its phase crosses -180 degrees, over the cases of pm_control
     -
     - ≥ 10 dB
     - 25.1
     - 21.8
     - 22.3
     - 20.6
     - transistors, schematic
   * - gm_conveyor: least gain margin of the conveyor loop by double injection at the pass gate: distance of |T| below 0 dB wherever its phase crosses -180 degrees, over the cases of pm_conveyor, Ru of 10 MOhm, the WE pin alone and the open cell
     -
     - ≥ 10 dB
     - 13.3
     - 11.7
     - 13.9
     - 12.6
     - transistors, schematic
   * - gm_tia: least gain margin of the TIA loop by double injection at its input gate: distance of |T| below 0 dB wherever its phase crosses -180 degrees, both WE states at -10, 0 and +10 uA
     -
     - ≥ 10 dB
     - 39.7
     - 38.8
     - 33.6
     - 28.8
     - transistors, schematic
   * - cal_precharge_codes: trim codes with the double layer charged to +2.2 V and to -1.2 V at the reset release, against an uncharged run
     -
     - ≤ 1 LSB
     - 0
     - 0
     - 0
     - 0
     - transistors, schematic
   * - cal_precharge_rails: RE and CE stay between VSS and VDDA from the reset release on, in the charged and uncharged runs
     -
     - ≥ 0 V
     - 0.479
     - 0.48
     - 0.478
     - 0.468
     - transistors, schematic
   * - cal_x_settled: X against its WE level at the first decision of each search and at the reconnection
     - worst of 10 samples
     - ≤ 10 mV
     - 1.69
     - 1.66
     -
     - 1.72
     - transistors, schematic
   * - cal_settle: OUT against the level that it settles to with each trial code, at the edge that registers the comparator, worst of the 12 decisions; a quarter of the smallest trim step at OUT, 30 nA into 87 kOhm
     - worst of 10 samples
     - ≤ 0.65 mV
     - 0.433
     - 0.415
     -
     - 0.441
     - transistors, schematic
   * - system_cmd_order: CAL_DONE still high when the host's command crosses its midpoint at the change of the WE state (1), where the host waits for it to fall
     -
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - transistors, schematic
   * - system_drift: two successive readings in each WE state, 2 ms after the cell closes
     -
     - ≤ 0.2 % FS
     - 0.00225
     - 0.00143
     - 0.0023
     - 0.00317
     - transistors, schematic
   * - tz_ends: readout at -10 and +10 uA in both WE states against the line through -5 and +5 uA
     - worst of 10 samples
     - ≤ 0.5 % FS
     - 0.0975
     - 0.101
     -
     - 0.0888
     - transistors, schematic
   * - overload_detectors: cases outside compliance in which the detector of that condition (CE, X drive or OUT near its limit) never set, although the flag may have come from another
     -
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - transistors, schematic
   * - comparator_offset_sigma: input offset of the comparator with its bias cell, VREF through 1 kOhm, spread over the mismatch samples
     - sigma of 30 samples
     - ≤ 2 mV
     - 0.743
     - 0.734
     -
     - 0.757
     - transistors, schematic
   * - model_trim_range: worst offset after the model's search with the Z offset of each state moved across +/-0.45 uA, the random part of the offset budget, on the block parameters of the same run
     -
     - ≤ 100 nA
     - 16.1
     - 16.5
     - 16.2
     - 16.1
     - model bench on transistors, schematic
   * - model_out: worst difference between the model's OUT and the transistors' OUT at -10, 0 and +10 uA in both WE states, in % of the 1 V output full scale, with the model's transimpedance from the TIA's block run
     -
     - ≤ 1 % FS
     - 0.00884
     - 0.0102
     - 0.00848
     - 0.00789
     - model bench on transistors, schematic
   * - tia_rf_noise: output noise power of the res_high_po feedback resistor at 100 Hz against 4kT times the transimpedance, in the model's noise run
     -
     - ≥ 0.9, ≤ 1.1
     - 1
     - 1
     - 1
     - 1
     - model bench on transistors, schematic

.. end of the generated electrical characteristics

Offsets and calibration
-----------------------

The calibration testbench (``cal``) releases reset with the cell open and reads the readout offset at the mid code, before the search, and after both searches. Over its ten mismatch samples at each corner in the CI run of 2026-12-23 (commit 4ce02d3), the offset before calibration reached 225 nA (tt), 246 nA (ss_cold) and 194 nA (ff_hot) in magnitude in the high state and 209, 224 and 190 nA in the low state. After calibration the worst magnitude was 17.2, 21.4 and 17.6 nA in the high state and 20.3, 18.6 and 19.2 nA in the low state, against the specification's 100 nA (rows cal_residual_hi and cal_residual_lo).

The model's record of 1,000 draws of its parameters, with the spread of 30 mismatch samples of its block runs at tt, gives an offset before calibration of 94 nA sigma in each state and after it 12 nA sigma, with a worst of 39 nA and no draw over 100 nA (*Lemwell readout model*, Long records).

Transimpedance and drift
------------------------

The ``tz`` testbench of the CI run of 2026-12-23 (commit 4ce02d3) draws a known current from the WE pin in steps of 5 uA and reads OUT at the end of each 40 us level. It gives a transimpedance of 101.2 to 102.0 kOhm at tt, 112.5 to 113.4 kOhm at ss_cold and 89.3 to 90.0 kOhm at ff_hot over its mismatch samples, the same in both WE states within the row tz_match. The readings at +/-10 uA lie within 0.10 % FS of the line through +/-5 uA (row tz_ends).

After one calibration at 27 C, the model's drift record at tt moves the transimpedance by -1.28 % at 0 C and +2.40 % at 70 C, the res_high_po temperature coefficient, and the offsets by less than 9 nA (*Lemwell readout model*, Long records). The function rows take their transimpedance in the same run and temperature, so they do not see this drift, and the host must calibrate the gain at the temperature of use.

Readout error
-------------

.. image:: readout_error.png

The plot gives the readout error after calibration against the WE current, with the gain taken from the readings at -5 and +5 uA: the model over the full scale in 0.5 uA steps and the transistors at five points, from one run of the model bench at tt (``scripts/plot_model.py``). The error is almost all the offset left at zero current. The model's linearity record gives 0.004 % FS of non-linearity over the full scale (``make records`` of 2026-12-23 on the design before this release, *Lemwell readout model*, Long records).

Noise
-----

.. image:: noise_density.png

The noise is an estimate from ``.noise`` at the operating point of the calibrated readout, because ngspice has no periodic noise analysis and its devices are silent in a transient. The input is a current drawn from the WE pin with the bench cell closed, so the X voltage noise across the double layer counts as readout noise. At tt the input-referred density is 118 pA/rtHz at 1 Hz and 560 pA/rtHz at 1 kHz, and the RMS is 0.30 nA from 0.1 Hz to 10 Hz and 15.9 nA from 0.1 Hz to 1 kHz (model bench, ``signoff sim signoff/lemwell.toml model --corner tt`` of 2026-12-23). The conveyor dominates at every frequency. The control loop's own noise is not included.

Supply current
--------------

The row iq gives the quiescent current of both supplies at 3.3 V, typical, after calibration with the clock running, taken from a transient because a failed operating point would leave the latches unknown.

Overload flag
-------------

Three detectors of the ``overload`` block watch CE and OUT for a rail and the conveyor's X drive (the pass gate) for VDDA. Each is a 4/2 um transistor whose source sits on the watched node and whose gate comes from a replica biased by 1 uA through 150 kOhm of res_high_po, so it trips about 0.15 V from the rail, and each drives VDDD gates from a 0.5 uA load. CE near a rail means that the control loop has no compliance left, the pass gate near VDDA means that X cannot source the cell current, and OUT near a rail means that the reading is clipped. The pass gate needs no detector toward VSS, because at -30 uA it still sits at 0.16 V and X holds. The block draws 2.1 to 2.3 uA from VDDA at 3.0 V. The logic synchronises the detectors, asserts OVERLOAD after four consecutive samples with any detector set and releases it after four clear ones, so the flag follows a condition by about 6 to 7 us at 1 MHz.

.. list-table:: Detector trip points, distance from the rail (``overload_tb``, ``signoff sim`` on 2026-12-23)
   :header-rows: 1

   * - Corner
     - toward VSS
     - toward VDDA
   * - tt
     - 203 mV
     - 194 mV
   * - ss_cold
     - 223 mV
     - 198 mV
   * - ff_cold
     - 177 mV
     - 177 mV
   * - ff_hot
     - 187 mV
     - 188 mV

The ``overload`` testbench runs the whole circuit with its logic. Inside the window (E = +2.2 V and +0.5 V in the high state, +0.5 V and -1.2 V in the low state, each at -10, 0 and +10 uA) the flag must stay low. Outside compliance it must rise within 10 us: OUT clipped at +/-18 uA, CE forced past each rail by 100 kOhm of extra solution resistance, and X unable to source with 42 uA drawn from the WE. The bench cell keeps the 1 kOhm solution resistance and replaces the double layer by its Faradaic source, because a 2.6 uF double layer charged while the cell is open drives tens of microamps through Ru at each closure. At ff the transimpedance is about 87 kOhm, so +/-15 uA leaves OUT 0.2 V from the rail and the flag rightly low, which is why the clipped cases use +/-18 uA. Only the +/-10 uA range exists so far.

Bias window
-----------

.. image:: bias_error.png

The bias testbenches solve one operating point at zero cell current and then ramp the command slowly at +10 uA and at -10 uA on the DC equivalent of the bench cell, and the reach is the command at which the bias first misses 10 mV, interpolated. At tt the window ends at +2.687 V, with RE 22.8 mV above VSS and CE 12.8 mV above VSS, and at -1.579 V, with RE 31.3 mV below VDDA and CE 21.3 mV below VDDA (``signoff sim`` of ``bias_hi`` and ``bias_lo`` on 2026-12-23). These ends lie outside the pins' 0.3 to 2.7 V, so the guaranteed window is the specification's -1.2 V to +2.2 V, and the reach shows its margin. Each run costs 12 to 24 CPU seconds. The plot gives the bias error against the command near each end of the window at tt (``make plots``, ``scripts/plot_bias.py``).

Output range
------------

OUT swings VREF - Rt x I(WE) into 10 pF and 1 MOhm. In the ``tz`` testbench of the CI run of 2026-12-23 (commit 4ce02d3), OUT at +/-10 uA spans 0.47 to 2.54 V at tt, 0.36 to 2.66 V at ss_cold and 0.60 to 2.42 V at ff_hot. At the crossings of the corners Rt runs from 84.6 kOhm (ss at 0 C with the passives low) to 119.9 kOhm (ff at 70 C with the passives high), so full scale at OUT is +/-1.2 V, and the TIA stays on its line there (*Corner crossings*).

Cell range
----------

With the specification's double layer and Ru of 100 Ohm, the control loop holds the bias with 79.8 degrees of margin or more (ss_cold) for a CE-to-RE resistance up to 10 kOhm, at every bias and at +/-10 uA. At 100 kOhm it holds only with RE near mid-supply, and at 1 MOhm and above no case holds, because CE would leave the rails and the margin falls to 5 to 20 degrees. With 1 kOhm from CE to RE, every Ru from 1 kOhm to 10 MOhm holds with 53.1 degrees or more (ff_hot). The full record, failures included, is in *Cell range* (``make cell-range`` of 2026-12-23 at tt, ss_cold and ff_hot). That record was made before this release's conveyor compensation and before the loops were measured by double injection, and it has not been run again.

Loop stability
--------------

.. image:: loop_gain.png

Each loop is broken at its own pins of the analog core and measured by double injection. One AC run drives a series voltage source and gives Tv, a second injects a current into the break node and gives Ti, and the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2), from 0.1 Hz to 1 GHz. Every crossing of 0 dB is read and the least phase margin is reported, with the gain margin wherever the phase crosses -180 degrees, which must be 10 dB or more. A loop whose phase reaches -180 degrees while |T| is 1 or more fails. The control and conveyor testbenches meet every WE state, Ru and cell current together, with each command of 0.3, 0.5, 1.5 and 2.6 V in at least one case, and the conveyor also runs Ru = 10 MOhm, the WE pin alone and the open cell in both states. Every case crosses 0 dB once. Every testbench of the analog core or the whole circuit loads WE, RE and CE with 20 pF each to VSS, and the loop figures are taken with that load. The conveyor loop's gain margin is smaller with less capacitance from the electrode pins to VSS, as with on-chip electrodes. The plot gives the loop gain of each loop at tt in its case of least margin (``make plots``, ``scripts/plot_loops.py``).

A kick testbench puts 20 fC into the TIA summing node and into the WE in each state at E = +0.5 V and zero current, and OUT must ring by less than 0.1 mV from 18 us after the kick (row kick_ringing).

Conveyor headroom
-----------------

Every device in the conveyor's signal path stays in saturation in both WE states at both ends of full scale. The table gives Vds - Vdsat in millivolts at tt, and the least value over tt, ss_cold, ff_cold, ff_hot and the crossing ss at 70 C, all at VDDA = 3.0 V. The figures are taken from the conveyor's extracted netlist (capacitance only) by the ``conveyor_headroom`` testbench, run by ``signoff sim`` on 2026-12-23 on the layout of this release. The testbench finds the units of each schematic device in the extracted netlist by type, gate net and drain and source nets, and fails when a device's units do not add up to its drawn width. A device drawn as several units (MPX and MPZ as 16, MPQ and MPXQ as 25, MM1 and MM2 as 12) is given by its worst unit. At tt the extracted figures lie within 10 mV of the schematic's. In the high state the X-leg cascode MPXQ is a switch, and in the low state the replica and its sinks are switched off. Each first-stage pair idles in the state that uses the other.

The X-leg and Z-leg bias PMOS (MPX, MPZ) are the tightest devices in the high state, because VDDA - VWEH leaves them 0.3 V and their overdrive is set by vbp. In the low state the second-stage NMOS (MN5) is the tightest, because its drain is the pass gate, about one gate-source voltage below X.

.. list-table::
   :header-rows: 1
   :widths: 9 21 10 10 10 10 30

   * - Device
     - Role
     - high, -10 uA
     - high, +10 uA
     - low, -10 uA
     - low, +10 uA
     - least (where)
   * - MPX
     - X-leg bias
     - 161
     - 153
     - 887
     - 887
     - 138 (ss at 70 C, high, +10 uA)
   * - MPXQ
     - X-leg cascode
     - switch
     - switch
     - 484
     - 459
     - 267 (ff_hot, low, +10 uA)
   * - MPZ
     - Z-leg bias
     - 172
     - 164
     - 886
     - 886
     - 158 (ss at 70 C, high, +10 uA)
   * - MPQ
     - Z-leg cascode
     - 1090
     - 1098
     - 372
     - 372
     - 178 (ff_hot, low, -10 uA)
   * - MPR
     - replica
     - 955
     - 955
     - off
     - off
     - 826 (ff_hot, high, -10 uA)
   * - MNR
     - replica sink
     - 1502
     - 1510
     - off
     - off
     - 1419 (ss_cold, high, -10 uA)
   * - MNY
     - Z-leg replica sink
     - 1364
     - 1364
     - off
     - off
     - 1341 (ss at 70 C, high, -10 uA)
   * - MPP
     - pass device
     - 1667
     - 1799
     - 348
     - 492
     - 304 (ss_cold, low, -10 uA)
   * - MM1
     - mirror input
     - 227
     - 339
     - 221
     - 328
     - 200 (ss_cold, low, -10 uA)
   * - MC1
     - mirror input cascode
     - 463
     - 346
     - 468
     - 360
     - 196 (ff_hot, high, +10 uA)
   * - MM2
     - mirror output
     - 228
     - 341
     - 223
     - 329
     - 201 (ss_cold, low, -10 uA)
   * - MC2
     - mirror output cascode
     - 1018
     - 999
     - 1018
     - 1002
     - 931 (ff_hot, high, +10 uA)
   * - MN1
     - X buffer NMOS pair
     - 250
     - 250
     - idle
     - idle
     - 223 (ss_cold, high, -10 uA)
   * - MN2
     - X buffer NMOS pair
     - 268
     - 267
     - idle
     - idle
     - 236 (ss_cold, high, +10 uA)
   * - MP3
     - NMOS pair load
     - 1036
     - 1036
     - idle
     - idle
     - 921 (ff_hot, high, -10 uA)
   * - MP4
     - NMOS pair load
     - 1019
     - 1019
     - idle
     - idle
     - 896 (ff_hot, high, -10 uA)
   * - MNT
     - NMOS pair tail
     - 1227
     - 1227
     - idle
     - idle
     - 1200 (ss_cold, high, -10 uA)
   * - MP1
     - X buffer PMOS pair
     - idle
     - idle
     - 1479
     - 1479
     - 1425 (ff_hot, low, -10 uA)
   * - MP2
     - X buffer PMOS pair
     - idle
     - idle
     - 1522
     - 1523
     - 1477 (ff_hot, low, -10 uA)
   * - MN3
     - PMOS pair load
     - idle
     - idle
     - 791
     - 791
     - 712 (ff_hot, low, +10 uA)
   * - MN4
     - PMOS pair load
     - idle
     - idle
     - 749
     - 748
     - 660 (ff_hot, low, +10 uA)
   * - MPT
     - PMOS pair tail
     - idle
     - idle
     - 306
     - 306
     - 236 (ss_cold, low, -10 uA)
   * - MP5
     - second stage
     - 1161
     - 1085
     - 2534
     - 2446
     - 928 (ff_hot, high, +10 uA)
   * - MN5
     - second stage
     - 1511
     - 1587
     - 219
     - 308
     - 125 (ss_cold, low, -10 uA)
   * - MPC
     - mirror cascode bias
     - 1462
     - 1462
     - 1462
     - 1462
     - 1401 (ss at 70 C, high, -10 uA)
   * - MNC
     - mirror cascode bias
     - 937
     - 937
     - 937
     - 937
     - 871 (ff_hot, high, -10 uA)
   * - MPK
     - leg cascode bias
     - 1936
     - 1936
     - 1936
     - 1936
     - 1895 (ss_cold, high, -10 uA)
   * - MNK
     - leg cascode bias
     - 787
     - 787
     - 787
     - 787
     - 708 (ff_hot, high, -10 uA)

Corner crossings
----------------

Each block testbench was run once, outside CI, at the crossings that the specification's ranges allow: ss at 70 C (ss_hot), ff at 0 C (ff_cold), ss_cold and ff_hot at VDDA = 3.6 V, and ss at 0 C with the passives low and ff at 70 C with them high (ss_rc_low, ff_rc_high). Every block met its criterion at every crossing (*Corner crossings*, which gives each figure and criterion, ``make crossings`` of 2026-12-23, run on the schematics before the conveyor was drawn).

.. list-table:: Block testbenches at the crossings
   :header-rows: 1

   * - Testbench
     - ss_hot
     - ff_cold
     - ss_cold_3v6
     - ff_hot_3v6
     - ss_rc_low
     - ff_rc_high
   * - bias_tb
     - met
     - met
     - met
     - met
     - met
     - met
   * - ctrl_amp_tb
     - met
     - met
     - met
     - met
     - met
     - met
   * - cell_switch_tb
     - met
     - met
     - met
     - met
     - met
     - met
   * - level_up_tb
     - met
     - met
     - met
     - met
     - met
     - met
   * - conveyor_tb
     - met
     - met
     - met
     - met
     - met
     - met
   * - tia_tb
     - met
     - met
     - met
     - met
     - met
     - met
   * - trim_dac_tb
     - met
     - met
     - met
     - met
     - met
     - met
   * - comparator_tb, comparator_offset
     - met
     - met
     - met
     - met
     - met
     - met

Layout
------

.. image:: conveyor_layout.png

The conveyor is drawn by ``layout/conveyor.tcl``, a Magic script that places the kit's own g5v0d10v5 devices, MIM capacitors and res_high_po resistors through the kit's generators and draws every wire explicitly. It occupies 527 x 168 um (88,419 um2 in the conveyor configuration run on 2026-12-23 on the layout of this release, which also found no DRC error and an LVS match). The picture is drawn from the script's GDS by ``scripts/plot_layout.py`` (``make layout-png``).

The devices stand in four rows around two routing channels. The matched devices are split into equal units and interleaved with a dummy at each end: MPX with MPZ and MM1 with MM2 as ABBAABBA, and MC1 with MC2, MN1 with MN2, MP1 with MP2, MP3 with MP4, MN3 with MN4 and MNR with MNY as ABBA. The Z-leg cascode MPQ and the X-leg cascode MPXQ are 25 units each of the replica's size, interleaved in groups of five, with the replica MPR in the middle between a dummy on each side at the array pitch. Each PMOS sits in an n-well tied to its own source (the switches MSD and MZH to the side that they share with a bias or resistor node), and devices with the same source share one well. The Miller capacitors have their bottom plates on the zero-resistor side (zh, zl) and CY on VSS. The nets of the Miller capacitors leave the routing channel before the capacitors and reach their plates in lanes below them, so no track runs under a capacitor. The arrays are interleaved in one dimension only.

.. image:: logic_layout.png

The calibration logic goes through the kit's OpenROAD flow on sky130hd by ``flow/run.sh`` (``make flow``): 205 cells, 39 of them flip-flops, on a die of 110 x 110 um, with the slow and fast Liberty and a 5 % derate. The picture shows its routing layers (``make flow-png``, ``scripts/plot_flow.py``).

Readout
-------

.. image:: system_tt.png

The plot shows the system testbench at tt (``make main`` of 2026-12-23, with the extracted conveyor, drawn by ``scripts/plot_system.py``): power-up with VDDA first, the calibration from RST_N to CAL_DONE, and the cell current read at 100 kOhm in the high state and, after a WE_SEL change at 2.36 ms, in the low state. The spikes are the cell closures, where OUT saturates for a few microseconds while the double layer takes up the reconnection. The readings are taken 2 ms after each closure.
