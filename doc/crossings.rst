Corner crossings
================

The specification judges every row at four corners, all at VDDA = 3.0 V: tt at 27 C, ss at 0 C with the resistors and capacitors high, and ff at 0 C and at 70 C with both low. Its ranges (VDDA 3.0 to 3.6 V, 0 to 70 C) also let the slow process meet the other end of the temperature range, either process meet the higher supply, and the passives move against the transistors. Each block testbench runs once at each of these crossings, outside CI, before the corners count as closed.

The crossings are the following. ss_hot moves the locked ss_cold corner to 70 C. ff_cold is now a locked corner itself, and it is kept here as a plain run because the sign-off configuration does not run the block testbenches. ss_cold_3v6 and ff_hot_3v6 raise the VDDA of ss_cold and ff_hot to 3.6 V. ss_rc_low is ss at 0 C with the resistors and capacitors low, and ff_rc_high is ff at 70 C with both high. VDDA is 3.0 V unless stated, and VDDD is 1.6 V with ss and 1.95 V with ff, as in the locked corners.

Running
-------

``make crossings`` builds the netlists and the conveyor's layout, then runs ``signoff sim`` on ``benches/crossings.toml`` once for each crossing, with every block testbench, on two cores. ss_hot, ss_cold_3v6 and ff_hot_3v6 take a locked corner and move its temperature or supply with ``--at``, and ff_cold takes its locked corner as it is. ss_rc_low and ff_rc_high need corners that the specification does not have, so ``benches/crossings.toml`` includes ``signoff/lemwell.toml`` and adds them. It is kept out of ``signoff/`` because CI runs every configuration there. Each crossing writes its runs to its own folder under ``build/crossings``, which ``CROSSINGS_OUT`` moves. The runs are nominal (``--samples 0``), so ``comparator_offset`` gives the systematic offset there.

The included configuration declares the drawn conveyor, so every crossing extracts it from ``build/layout/conveyor.gds`` with Magic, checks it against the schematic with Netgen (the circuits matched uniquely in all six runs) and simulates the extracted netlist, with capacitance only. The other blocks are simulated from their schematics.

The figures below come from one run of ``make crossings`` on 2026-12-23, started at 09:20 UTC on commit 77cba37 with no local change to the circuits. It took 13 minutes on two cores (23 CPU minutes). This run covers the conveyor with its compensation switches, the comparator with its ``en`` pin (held high by both comparator testbenches), and the overload block. It replaces the run of the same date that was made on the schematics before the conveyor was drawn.

Results
-------

Each block is judged on what it must do in the core, from *Lemwell architecture* (Budgets, Operation) and the block's function. The bias lines are held within 15 % of their share of IBIAS (2.5 uA for the NMOS probe, 2.0 uA for the PMOS probe), because the block testbenches feed ideal 10 uA lines. The CE switch may drop 10 mV at 10 uA, while the RE sense and park switches carry only gate current. The level shifter delay is held under a tenth of the 1 us clock cycle. The TIA must stay on its line at 11.3 uA with the highest transimpedance, and its summing node may move 0.36 mV where OUT reaches 0.35 and 2.65 V, which is 70 dB of gain. Each search step allows one clock cycle for the TIA to settle, and four cycles are allowed for X after a state change. The trim DAC range must exceed the 0.7 uA offset budget before calibration, and its INL must stay within the 15 nA non-linearity allowance of the residual budget. The comparator's systematic offset must stay within the 23 nA margin of that budget, which is 2 mV at OUT. X may stand 2 mV from its level, the allowances for loop gain and output resistance together, and the transimpedances of the two WE states must agree within 0.5 %.

The overload detectors must stay quiet wherever the core works inside compliance and trip before the watched node reaches its rail. Inside the bias window CE keeps at least 0.39 V from either rail on a 3.0 V supply (RE at 0.5 or 2.6 V, with 10 mV across the 1 kOhm from CE to RE), and the control amplifier can take CE to within about 25 mV of VDDA. A CE trip point must therefore lie between the amplifier's swing limit and the window limit, both read from ``ctrl_amp_tb`` at the same crossing (``ce_top_margin_v``, and the least of ``ce_hi_sink_v``, ``ce_hi_source_v`` and ``ce_lo_margin_v``). OUT must trip within 0.35 V of its rail, the end of the OUT budget. The X drive must trip nearer VDDA than the pass gate stands at +/-10 uA in either WE state in ``conveyor_tb`` at the same crossing. The outputs must stay under 0.1 V while every watched node is mid-range, and the CE detector must clear within one clock cycle after CE steps back.

.. list-table::
   :header-rows: 1
   :widths: 14 11 35 32 8

   * - Testbench
     - Crossing
     - Figures
     - Criterion
     - Result
   * - bias_tb
     - ss_hot
     - 2.42 and 2.09 uA
     - NMOS and PMOS lines within 15 % of 2.5 and 2.0 uA
     - met
   * - bias_tb
     - ff_cold
     - 2.53 and 2.09 uA
     - NMOS and PMOS lines within 15 % of 2.5 and 2.0 uA
     - met
   * - bias_tb
     - ss_cold_3v6
     - 2.39 and 2.22 uA
     - NMOS and PMOS lines within 15 % of 2.5 and 2.0 uA
     - met
   * - bias_tb
     - ff_hot_3v6
     - 2.54 and 2.17 uA
     - NMOS and PMOS lines within 15 % of 2.5 and 2.0 uA
     - met
   * - bias_tb
     - ss_rc_low
     - 2.39 and 2.08 uA
     - NMOS and PMOS lines within 15 % of 2.5 and 2.0 uA
     - met
   * - bias_tb
     - ff_rc_high
     - 2.54 and 2.10 uA
     - NMOS and PMOS lines within 15 % of 2.5 and 2.0 uA
     - met
   * - ctrl_amp_tb
     - ss_hot
     - 86.6 degrees (parked 75.6), 124.7 dB, 14.5 kHz, 0.07 mV
     - margin 45 degrees or more, parked too, gain 70 dB or more, lowest crossover 10 kHz or more, RE within 1 mV at +/-10 uA
     - met
   * - ctrl_amp_tb
     - ff_cold
     - 84.5 degrees (parked 70.0), 138.5 dB, 24.3 kHz, 0.03 mV
     - margin 45 degrees or more, parked too, gain 70 dB or more, lowest crossover 10 kHz or more, RE within 1 mV at +/-10 uA
     - met
   * - ctrl_amp_tb
     - ss_cold_3v6
     - 86.1 degrees (parked 76.5), 133.2 dB, 20.7 kHz, 0.09 mV
     - margin 45 degrees or more, parked too, gain 70 dB or more, lowest crossover 10 kHz or more, RE within 1 mV at +/-10 uA
     - met
   * - ctrl_amp_tb
     - ff_hot_3v6
     - 85.3 degrees (parked 69.9), 126.8 dB, 21.4 kHz, 0.04 mV
     - margin 45 degrees or more, parked too, gain 70 dB or more, lowest crossover 10 kHz or more, RE within 1 mV at +/-10 uA
     - met
   * - ctrl_amp_tb
     - ss_rc_low
     - 84.7 degrees (parked 70.5), 136.4 dB, 24.3 kHz, 0.02 mV
     - margin 45 degrees or more, parked too, gain 70 dB or more, lowest crossover 10 kHz or more, RE within 1 mV at +/-10 uA
     - met
   * - ctrl_amp_tb
     - ff_rc_high
     - 86.5 degrees (parked 75.2), 124.8 dB, 14.9 kHz, 0.12 mV
     - margin 45 degrees or more, parked too, gain 70 dB or more, lowest crossover 10 kHz or more, RE within 1 mV at +/-10 uA
     - met
   * - cell_switch_tb
     - ss_hot
     - 545 Ohm, 2.79 kOhm, 3 pA
     - CE switch 1 kOhm or less from 0.3 to 2.7 V, sense and park 10 kOhm or less, off leakage 1 nA or less
     - met
   * - cell_switch_tb
     - ff_cold
     - 384 Ohm, 1.94 kOhm, 2 pA
     - CE switch 1 kOhm or less from 0.3 to 2.7 V, sense and park 10 kOhm or less, off leakage 1 nA or less
     - met
   * - cell_switch_tb
     - ss_cold_3v6
     - 318 Ohm, 1.63 kOhm, 3 pA
     - CE switch 1 kOhm or less from 0.3 to 2.7 V, sense and park 10 kOhm or less, off leakage 1 nA or less
     - met
   * - cell_switch_tb
     - ff_hot_3v6
     - 276 Ohm, 1.41 kOhm, 4 pA
     - CE switch 1 kOhm or less from 0.3 to 2.7 V, sense and park 10 kOhm or less, off leakage 1 nA or less
     - met
   * - cell_switch_tb
     - ss_rc_low
     - 600 Ohm, 3.03 kOhm, 2 pA
     - CE switch 1 kOhm or less from 0.3 to 2.7 V, sense and park 10 kOhm or less, off leakage 1 nA or less
     - met
   * - cell_switch_tb
     - ff_rc_high
     - 389 Ohm, 1.98 kOhm, 3 pA
     - CE switch 1 kOhm or less from 0.3 to 2.7 V, sense and park 10 kOhm or less, off leakage 1 nA or less
     - met
   * - level_up_tb
     - ss_hot
     - 17 and 11 mV, at the rails, 6.0 ns
     - output under 0.1 V while VDDD is absent in either supply order, outputs within 0.1 V of the rails, delay under 100 ns
     - met
   * - level_up_tb
     - ff_cold
     - 14 and 11 mV, at the rails, 3.8 ns
     - output under 0.1 V while VDDD is absent in either supply order, outputs within 0.1 V of the rails, delay under 100 ns
     - met
   * - level_up_tb
     - ss_cold_3v6
     - 16 and 14 mV, at the rails, 5.2 ns
     - output under 0.1 V while VDDD is absent in either supply order, outputs within 0.1 V of the rails, delay under 100 ns
     - met
   * - level_up_tb
     - ff_hot_3v6
     - 21 and 9 mV, at the rails, 3.6 ns
     - output under 0.1 V while VDDD is absent in either supply order, outputs within 0.1 V of the rails, delay under 100 ns
     - met
   * - level_up_tb
     - ss_rc_low
     - 16 and 14 mV, at the rails, 5.7 ns
     - output under 0.1 V while VDDD is absent in either supply order, outputs within 0.1 V of the rails, delay under 100 ns
     - met
   * - level_up_tb
     - ff_rc_high
     - 21 and 9 mV, at the rails, 4.1 ns
     - output under 0.1 V while VDDD is absent in either supply order, outputs within 0.1 V of the rails, delay under 100 ns
     - met
   * - tia_tb
     - ss_hot
     - 69.4 degrees, 117.3 kOhm, OUT 0.175 to 2.825 V within 0.19 mV, 0.31 mV, 0.51 us
     - margin 45 degrees or more, OUT within 1 mV of its line at +/-11.3 uA, summing node within 0.36 mV at the swing ends, DAC step settled within 1 us
     - met
   * - tia_tb
     - ff_cold
     - 59.1 degrees, 86.5 kOhm, OUT 0.522 to 2.478 V within 0.01 mV, 0.19 mV, 0.26 us
     - margin 45 degrees or more, OUT within 1 mV of its line at +/-11.3 uA, summing node within 0.36 mV at the swing ends, DAC step settled within 1 us
     - met
   * - tia_tb
     - ss_cold_3v6
     - 71.2 degrees, 113.1 kOhm, OUT 0.222 to 2.778 V within 0.04 mV, 0.25 mV, 0.48 us
     - margin 45 degrees or more, OUT within 1 mV of its line at +/-11.3 uA, summing node within 0.36 mV at the swing ends, DAC step settled within 1 us
     - met
   * - tia_tb
     - ff_hot_3v6
     - 58.7 degrees, 89.8 kOhm, OUT 0.486 to 2.514 V within 0.01 mV, 0.23 mV, 0.27 us
     - margin 45 degrees or more, OUT within 1 mV of its line at +/-11.3 uA, summing node within 0.36 mV at the swing ends, DAC step settled within 1 us
     - met
   * - tia_tb
     - ss_rc_low
     - 58.7 degrees, 84.6 kOhm, OUT 0.543 to 2.457 V within 0.02 mV, 0.32 mV, 0.25 us
     - margin 45 degrees or more, OUT within 1 mV of its line at +/-11.3 uA, summing node within 0.36 mV at the swing ends, DAC step settled within 1 us
     - met
   * - tia_tb
     - ff_rc_high
     - 70.0 degrees, 119.9 kOhm, OUT 0.145 to 2.854 V within 0.26 mV, 0.19 mV, 0.52 us
     - margin 45 degrees or more, OUT within 1 mV of its line at +/-11.3 uA, summing node within 0.36 mV at the swing ends, DAC step settled within 1 us
     - met
   * - trim_dac_tb
     - ss_hot
     - 31.0 nA, DNL 0.027 LSB, INL 0.013 LSB, -974 to +979 nA, 0.045 us
     - step 24 to 36 nA, monotonic, INL 0.5 LSB or less, range beyond +/-0.7 uA, MSB step settled within 1 us
     - met
   * - trim_dac_tb
     - ff_cold
     - 30.3 nA, DNL 0.010 LSB, INL 0.005 LSB, -951 to +956 nA, 0.026 us
     - step 24 to 36 nA, monotonic, INL 0.5 LSB or less, range beyond +/-0.7 uA, MSB step settled within 1 us
     - met
   * - trim_dac_tb
     - ss_cold_3v6
     - 32.3 nA, DNL 0.027 LSB, INL 0.014 LSB, -1017 to +1017 nA, 0.043 us
     - step 24 to 36 nA, monotonic, INL 0.5 LSB or less, range beyond +/-0.7 uA, MSB step settled within 1 us
     - met
   * - trim_dac_tb
     - ff_hot_3v6
     - 30.4 nA, DNL 0.011 LSB, INL 0.006 LSB, -957 to +956 nA, 0.029 us
     - step 24 to 36 nA, monotonic, INL 0.5 LSB or less, range beyond +/-0.7 uA, MSB step settled within 1 us
     - met
   * - trim_dac_tb
     - ss_rc_low
     - 30.9 nA, DNL 0.026 LSB, INL 0.013 LSB, -969 to +975 nA, 0.044 us
     - step 24 to 36 nA, monotonic, INL 0.5 LSB or less, range beyond +/-0.7 uA, MSB step settled within 1 us
     - met
   * - trim_dac_tb
     - ff_rc_high
     - 30.2 nA, DNL 0.011 LSB, INL 0.006 LSB, -950 to +954 nA, 0.029 us
     - step 24 to 36 nA, monotonic, INL 0.5 LSB or less, range beyond +/-0.7 uA, MSB step settled within 1 us
     - met
   * - comparator_tb, comparator_offset
     - ss_hot
     - 0.44 and 0.58 us, at the rails, -0.045 mV
     - 0.5 mV of overdrive decided within 0.8 us each way, output at the VDDD rails with the input at 0.36 and 2.64 V, offset within 2 mV
     - met
   * - comparator_tb, comparator_offset
     - ff_cold
     - 0.37 and 0.52 us, at the rails, -0.045 mV
     - 0.5 mV of overdrive decided within 0.8 us each way, output at the VDDD rails with the input at 0.36 and 2.64 V, offset within 2 mV
     - met
   * - comparator_tb, comparator_offset
     - ss_cold_3v6
     - 0.38 and 0.56 us, at the rails, -0.035 mV
     - 0.5 mV of overdrive decided within 0.8 us each way, output at the VDDD rails with the input at 0.36 and 2.64 V, offset within 2 mV
     - met
   * - comparator_tb, comparator_offset
     - ff_hot_3v6
     - 0.40 and 0.61 us, at the rails, -0.055 mV
     - 0.5 mV of overdrive decided within 0.8 us each way, output at the VDDD rails with the input at 0.36 and 2.64 V, offset within 2 mV
     - met
   * - comparator_tb, comparator_offset
     - ss_rc_low
     - 0.39 and 0.53 us, at the rails, -0.035 mV
     - 0.5 mV of overdrive decided within 0.8 us each way, output at the VDDD rails with the input at 0.36 and 2.64 V, offset within 2 mV
     - met
   * - comparator_tb, comparator_offset
     - ff_rc_high
     - 0.41 and 0.58 us, at the rails, -0.055 mV
     - 0.5 mV of overdrive decided within 0.8 us each way, output at the VDDD rails with the input at 0.36 and 2.64 V, offset within 2 mV
     - met
   * - conveyor_tb
     - ss_hot
     - 75.9 degrees, 83.2 dB, 0.16 mV, 0.30 Ohm, 0.009 %, +24.7 nA, 0.93 V, 1.84 us
     - margin 45 degrees or more in every closed and open case, loop gain 70 dB or more, X within 2 mV of its level and 100 Ohm or less at +/-10 uA, states within 0.5 %, Z offset within 0.25 uA, mirror input under 1.1 V, X settled within 4 us
     - met
   * - conveyor_tb
     - ff_cold
     - 60.3 degrees, 89.9 dB, 0.14 mV, 0.11 Ohm, 0.001 %, +7.3 nA, 0.96 V, 1.28 us
     - margin 45 degrees or more in every closed and open case, loop gain 70 dB or more, X within 2 mV of its level and 100 Ohm or less at +/-10 uA, states within 0.5 %, Z offset within 0.25 uA, mirror input under 1.1 V, X settled within 4 us
     - met
   * - conveyor_tb
     - ss_cold_3v6
     - 84.5 degrees, 80.0 dB, 0.08 mV, 0.29 Ohm, 0.001 %, +4.1 nA, 1.00 V, 1.43 us
     - margin 45 degrees or more in every closed and open case, loop gain 70 dB or more, X within 2 mV of its level and 100 Ohm or less at +/-10 uA, states within 0.5 %, Z offset within 0.25 uA, mirror input under 1.1 V, X settled within 4 us
     - met
   * - conveyor_tb
     - ff_hot_3v6
     - 58.6 degrees, 92.1 dB, 0.17 mV, 0.10 Ohm, 0.001 %, +9.8 nA, 0.89 V, 1.47 us
     - margin 45 degrees or more in every closed and open case, loop gain 70 dB or more, X within 2 mV of its level and 100 Ohm or less at +/-10 uA, states within 0.5 %, Z offset within 0.25 uA, mirror input under 1.1 V, X settled within 4 us
     - met
   * - conveyor_tb
     - ss_rc_low
     - 59.3 degrees, 80.5 dB, 0.09 mV, 0.28 Ohm, 0.002 %, +10.2 nA, 1.00 V, 1.33 us
     - margin 45 degrees or more in every closed and open case, loop gain 70 dB or more, X within 2 mV of its level and 100 Ohm or less at +/-10 uA, states within 0.5 %, Z offset within 0.25 uA, mirror input under 1.1 V, X settled within 4 us
     - met
   * - conveyor_tb
     - ff_rc_high
     - 77.3 degrees, 88.4 dB, 0.16 mV, 0.17 Ohm, 0.007 %, +22.2 nA, 0.89 V, 1.43 us
     - margin 45 degrees or more in every closed and open case, loop gain 70 dB or more, X within 2 mV of its level and 100 Ohm or less at +/-10 uA, states within 0.5 %, Z offset within 0.25 uA, mirror input under 1.1 V, X settled within 4 us
     - met
   * - overload_tb
     - ss_hot
     - 237 and 214 mV, 237 and 214 mV, 214 mV, 0.00 mV, 4.9 ns
     - CE trip points inside the window limit and outside the amplifier's swing, OUT trip points within 0.35 V of the rails, drive trip point nearer VDDA than the drive at +/-10 uA, outputs under 0.1 V mid-range, CE detector clear within 1 us
     - met
   * - overload_tb
     - ff_cold
     - 177 and 177 mV, 177 and 177 mV, 177 mV, 0.00 mV, 3.8 ns
     - CE trip points inside the window limit and outside the amplifier's swing, OUT trip points within 0.35 V of the rails, drive trip point nearer VDDA than the drive at +/-10 uA, outputs under 0.1 V mid-range, CE detector clear within 1 us
     - met
   * - overload_tb
     - ss_cold_3v6
     - 231 and 205 mV, 231 and 205 mV, 205 mV, 0.00 mV, 3.0 ns
     - CE trip points inside the window limit and outside the amplifier's swing, OUT trip points within 0.35 V of the rails, drive trip point nearer VDDA than the drive at +/-10 uA, outputs under 0.1 V mid-range, CE detector clear within 1 us
     - met
   * - overload_tb
     - ff_hot_3v6
     - 183 and 192 mV, 183 and 192 mV, 192 mV, 0.00 mV, 1.0 ns
     - CE trip points inside the window limit and outside the amplifier's swing, OUT trip points within 0.35 V of the rails, drive trip point nearer VDDA than the drive at +/-10 uA, outputs under 0.1 V mid-range, CE detector clear within 1 us
     - met
   * - overload_tb
     - ss_rc_low
     - 172 and 161 mV, 172 and 161 mV, 161 mV, 0.00 mV, 5.2 ns
     - CE trip points inside the window limit and outside the amplifier's swing, OUT trip points within 0.35 V of the rails, drive trip point nearer VDDA than the drive at +/-10 uA, outputs under 0.1 V mid-range, CE detector clear within 1 us
     - met
   * - overload_tb
     - ff_rc_high
     - 243 and 235 mV, 243 and 235 mV, 235 mV, 0.00 mV, 4.2 ns
     - CE trip points inside the window limit and outside the amplifier's swing, OUT trip points within 0.35 V of the rails, drive trip point nearer VDDA than the drive at +/-10 uA, outputs under 0.1 V mid-range, CE detector clear within 1 us
     - met

Every block met its criterion at every crossing, and no testbench lost a figure or reported a failed measurement.

Figures are given in the order of the criterion. The ``level_up_tb`` figures are the output while VDDA comes up alone, then the same with VDDD first, and the slowest of the four edges. The ``tia_tb`` figures include the transimpedance and OUT at +11.3 and -11.3 uA, and the distance from the line is taken at those two currents, against the line through OUT at zero current with the transimpedance measured between -10 and +10 uA. The conveyor's figures are the worst of its two WE states, and the states are compared by their Z-to-X current gain. The ``overload_tb`` figures are the CE trip points from VSS and from VDDA, the OUT trip points likewise, the drive trip point from VDDA, the outputs with every node mid-range and the CE detector's clearing time. The bounds of the overload criterion at each crossing are the following (mV).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Crossing
     - CE swing limit at VDDA
     - CE window limit
     - Drive from VDDA at +/-10 uA
   * - ss_hot
     - 26
     - 390
     - 1240
   * - ff_cold
     - 23
     - 390
     - 1294
   * - ss_cold_3v6
     - 25
     - 490
     - 1990
   * - ff_hot_3v6
     - 27
     - 490
     - 1748
   * - ss_rc_low
     - 23
     - 390
     - 1387
   * - ff_rc_high
     - 26
     - 390
     - 1144

The CE and OUT detectors trip at the same distances because their sensors share the rail references and sizes. The trip points lie between 161 and 243 mV from the rails, so the window limit is met with at least 147 mV to spare.

The conveyor's least margin is in the open-cell case of the high state at every crossing. It is 58.6 degrees at ff_hot_3v6, 59.3 at ss_rc_low and 60.3 at ff_cold, against 69.3 at tt, 81.0 at ss_cold and 57.5 at ff_hot in a run of the same testbench at the locked corners on the same day (``signoff sim benches/crossings.toml conveyor_tb --corner tt,ss_cold,ff_cold,ff_hot --samples 0 -j 3 --out build/crossings/locked_conveyor``). No crossing is worse than the locked ff_hot corner. The margin follows the capacitors, so ss with them low falls to that of ff. The testbench also prints the slope of the Z offset against the WE level, which no criterion here covers. In the high state that slope is 291 nA/V at ss_hot and 244 nA/V at ff_rc_high, against 157 nA/V at tt, 118 nA/V at ss_cold, 84 nA/V at ff_cold and 244 nA/V at ff_hot in the run at the locked corners. At VDDA = 3.6 V it falls to 12 nA/V at ss_cold_3v6 and 11 nA/V at ff_hot_3v6. The Z offset itself does not move with the passives, and its worst is +24.7 nA at ss_hot.

The transimpedance follows res_high_po, and at ss_hot and ff_rc_high it is 117 and 120 kOhm, above the 112 kOhm that *Lemwell architecture* (Budgets) takes as its highest. Full scale at OUT is then +/-1.17 and +/-1.20 V, beyond the 0.35 to 2.65 V of the OUT budget and the VREF +/-1.13 V of *Lemwell datasheet* (Pins). The TIA stays within 0.3 mV of its line down to 0.145 V and up to 2.854 V into 10 pF and 1 MOhm, so the block meets its function there. At ss_rc_low it is 84.6 kOhm, below the 87 kOhm that the budget takes as its lowest.

The core's ``tz`` testbench was run at ss_hot, ss_rc_low and ff_rc_high only before the conveyor was drawn, and it was not repeated on the present design.

Whole circuit at VDDA = 3.6 V
-----------------------------

The whole circuit was run once at ff, 70 C, with the resistors and capacitors low and VDDA raised to 3.6 V, which is the locked ff_hot corner at the top of the supply range. The run was made on 2026-12-23 at 09:20 UTC, on the same commit as the crossings, with ``signoff sim signoff/lemwell.toml system --corner ff_hot --at vdd=3.6 --samples 0 -j 1 --out build/crossings/system_3v6``. It is nominal, starts from power-up with the logic in Icarus, and simulates the extracted conveyor and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Figure
     - Row
     - Limit
     - Value
   * - ``err_pct_fs``, readout error over both WE states
     - ``function``
     - 2 % FS or less
     - 0.208 % FS
   * - ``drift_pct_fs``, two successive readings in each WE state
     - ``system_drift``
     - 0.2 % FS or less
     - 0.0045 % FS
   * - ``cmd_moved_closed``, CAL_DONE high when the command crosses its midpoint
     - ``system_cmd_order``
     - 0
     - 0
   * - ``err_fine_pct_fs``, readout error in the +/-1 uA range
     - ``function_fine``
     - 2 % FS or less
     - not printed
   * - ``cpu_s``, CPU time of the deck
     - none
     -
     - 644 s

Every row that the run could judge was met. The readings were 3.802 uA in the high state and 3.821 uA in the low state, against 3.8 uA driven through the bench cell, with a transimpedance of 89.6 kOhm. The +/-1 uA range is not built, so the bench prints no ``err_fine_pct_fs`` and the row ``function_fine`` was not measured. The run took 11 minutes on one core.
