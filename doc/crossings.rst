Corner crossings
================

The specification judges every row at three corners, all at VDDA = 3.0 V: tt at 27 °C, ss at 0 °C with the resistors and capacitors high, and ff at 70 °C with both low. Its ranges (VDDA 3.0 to 3.6 V, 0 to 70 °C) also let each process meet the other end of the temperature range, the higher supply, and passives that move against the transistors. Each block testbench runs once at each of these crossings, outside CI, before the corners count as closed.

The crossings are the following. ss_hot and ff_cold move the locked ss_cold and ff_hot corners to the other end of the temperature range. ss_cold_3v6 and ff_hot_3v6 raise their VDDA to 3.6 V. ss_rc_low is ss at 0 °C with the resistors and capacitors low, and ff_rc_high is ff at 70 °C with both high. VDDA is 3.0 V unless stated, and VDDD is 1.6 V with ss and 1.95 V with ff, as in the locked corners.

Running
-------

``make crossings`` runs ``signoff sim`` on ``benches/crossings.toml`` once for each crossing, with every block testbench, on two cores. The first four crossings take a locked corner and move its temperature or supply with ``--at``. The last two need corners that the specification does not have, so ``benches/crossings.toml`` includes ``signoff/lemwell.toml`` and adds them. It is kept out of ``signoff/`` because CI runs every configuration there. Each crossing writes its runs to its own folder under ``build/crossings``, which ``CROSSINGS_OUT`` moves. The runs are nominal (``--samples 0``), so ``comparator_offset`` gives the systematic offset there.

The figures below come from one run of ``make crossings`` on 2026-12-23. Every figure comes from a schematic simulation, because the run was made before the conveyor was drawn. Since then the crossings simulate the extracted conveyor, as every configuration that includes the main one does.

Results
-------

Each block is judged on what it must do in the core, from *Lemwell architecture* (Budgets, Operation) and the block's function. The bias lines are held within 15 % of their share of IBIAS (2.5 uA for the NMOS probe, 2.0 uA for the PMOS probe), because the block testbenches feed ideal 10 uA lines. The CE switch may drop 10 mV at 10 uA, while the RE sense and park switches carry only gate current. The level shifter delay is held under a tenth of the 1 us clock cycle. The TIA must stay on its line at 11.3 uA with the highest transimpedance, and its summing node may move 0.36 mV where OUT reaches 0.35 and 2.65 V, which is 70 dB of gain. Each search step allows one clock cycle for the TIA to settle, and four cycles are allowed for X after a state change. The trim DAC range must exceed the 0.7 uA offset budget before calibration, and its INL must stay within the 15 nA non-linearity allowance of the residual budget. The comparator's systematic offset must stay within the 23 nA margin of that budget, which is 2 mV at OUT. X may stand 2 mV from its level, the allowances for loop gain and output resistance together, and the transimpedances of the two WE states must agree within 0.5 %.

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
     - 69.4 degrees, 117.3 kOhm, OUT 0.175 to 2.825 V within 0.22 mV, 0.31 mV, 0.51 us
     - margin 45 degrees or more, OUT within 1 mV of its line at +/-11.3 uA, summing node within 0.36 mV at the swing ends, DAC step settled within 1 us
     - met
   * - tia_tb
     - ff_cold
     - 59.1 degrees, 86.5 kOhm, OUT 0.522 to 2.478 V within 0.02 mV, 0.19 mV, 0.26 us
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
     - 58.7 degrees, 84.6 kOhm, OUT 0.543 to 2.457 V within 0.01 mV, 0.32 mV, 0.25 us
     - margin 45 degrees or more, OUT within 1 mV of its line at +/-11.3 uA, summing node within 0.36 mV at the swing ends, DAC step settled within 1 us
     - met
   * - tia_tb
     - ff_rc_high
     - 70.0 degrees, 119.9 kOhm, OUT 0.145 to 2.854 V within 0.33 mV, 0.19 mV, 0.52 us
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
     - 0.43 and 0.58 us, at the rails, -0.055 mV
     - 0.5 mV of overdrive decided within 0.8 us each way, output at the VDDD rails with the input at 0.36 and 2.64 V, offset within 2 mV
     - met
   * - comparator_tb, comparator_offset
     - ff_cold
     - 0.37 and 0.52 us, at the rails, -0.045 mV
     - 0.5 mV of overdrive decided within 0.8 us each way, output at the VDDD rails with the input at 0.36 and 2.64 V, offset within 2 mV
     - met
   * - comparator_tb, comparator_offset
     - ss_cold_3v6
     - 0.38 and 0.56 us, at the rails, -0.045 mV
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
     - 0.41 and 0.57 us, at the rails, -0.065 mV
     - 0.5 mV of overdrive decided within 0.8 us each way, output at the VDDD rails with the input at 0.36 and 2.64 V, offset within 2 mV
     - met
   * - conveyor_tb
     - ss_hot
     - 89.7 degrees, 83.1 dB, 0.17 mV, 0.30 Ohm, 0.001 %, -2.2 nA, 0.93 V, 1.37 us
     - margin 45 degrees or more in every closed and open case, loop gain 70 dB or more, X within 2 mV of its level and 100 Ohm or less at +/-10 uA, states within 0.5 %, Z offset within 0.25 uA, mirror input under 1.1 V, X settled within 4 us
     - met
   * - conveyor_tb
     - ff_cold
     - 90.0 degrees, 89.9 dB, 0.13 mV, 0.11 Ohm, 0.009 %, -28.8 nA, 0.96 V, 1.09 us
     - margin 45 degrees or more in every closed and open case, loop gain 70 dB or more, X within 2 mV of its level and 100 Ohm or less at +/-10 uA, states within 0.5 %, Z offset within 0.25 uA, mirror input under 1.1 V, X settled within 4 us
     - met
   * - conveyor_tb
     - ss_cold_3v6
     - 79.8 degrees, 80.0 dB, 0.08 mV, 0.29 Ohm, 0.002 %, -10.6 nA, 1.00 V, 1.27 us
     - margin 45 degrees or more in every closed and open case, loop gain 70 dB or more, X within 2 mV of its level and 100 Ohm or less at +/-10 uA, states within 0.5 %, Z offset within 0.25 uA, mirror input under 1.1 V, X settled within 4 us
     - met
   * - conveyor_tb
     - ff_hot_3v6
     - 89.5 degrees, 92.1 dB, 0.17 mV, 0.10 Ohm, 0.002 %, -4.8 nA, 0.89 V, 1.00 us
     - margin 45 degrees or more in every closed and open case, loop gain 70 dB or more, X within 2 mV of its level and 100 Ohm or less at +/-10 uA, states within 0.5 %, Z offset within 0.25 uA, mirror input under 1.1 V, X settled within 4 us
     - met
   * - conveyor_tb
     - ss_rc_low
     - 90.0 degrees, 80.6 dB, 0.10 mV, 0.28 Ohm, 0.007 %, -19.3 nA, 1.00 V, 1.13 us
     - margin 45 degrees or more in every closed and open case, loop gain 70 dB or more, X within 2 mV of its level and 100 Ohm or less at +/-10 uA, states within 0.5 %, Z offset within 0.25 uA, mirror input under 1.1 V, X settled within 4 us
     - met
   * - conveyor_tb
     - ff_rc_high
     - 89.7 degrees, 88.5 dB, 0.16 mV, 0.17 Ohm, 0.004 %, -9.4 nA, 0.89 V, 1.30 us
     - margin 45 degrees or more in every closed and open case, loop gain 70 dB or more, X within 2 mV of its level and 100 Ohm or less at +/-10 uA, states within 0.5 %, Z offset within 0.25 uA, mirror input under 1.1 V, X settled within 4 us
     - met

Figures are given in the order of the criterion. The ``level_up_tb`` figures are the output while VDDA comes up alone, then the same with VDDD first, and the slowest of the four edges. The ``tia_tb`` figures include the transimpedance and OUT at -11.3 and +11.3 uA. The conveyor's figures are the worst of its two WE states. Its testbench also prints the slope of the Z offset against the WE level, which no criterion here covers. In the high state that slope is -256 nA/V at ff_cold, against -151 nA/V at tt and -159 nA/V at ss_cold in runs of the same testbench at the locked corners.

The transimpedance follows res_high_po, and at ss_hot and ff_rc_high it is 117 and 120 kOhm, above the 112 kOhm that *Lemwell architecture* (Budgets) takes as its highest. Full scale at OUT is then +/-1.17 and +/-1.20 V, beyond the 0.35 to 2.65 V of the OUT budget and the VREF +/-1.13 V of *Lemwell datasheet* (Pins). The TIA stays within 0.4 mV of its line down to 0.145 V and up to 2.854 V into 10 pF and 1 MOhm, so the block meets its function there. At ss_rc_low it is 84.6 kOhm, below the 87 kOhm that the budget takes as its lowest.

The core's ``tz`` testbench was also run on 2026-12-23 at ss_hot, ss_rc_low and ff_rc_high, nominal and outside ``make crossings``. At ff_rc_high it reads +/-10 uA with OUT from 0.304 to 2.702 V, and at every one of the three the readout at +/-10 uA stays within 0.007 % FS of the line through +/-5 uA, against 0.5 % FS in the row ``tz_ends``.
