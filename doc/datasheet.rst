Lemwell datasheet
=================

Lemwell is a three-electrode potentiostat front end for SKY130 that holds the cell bias E = V(WE) - V(RE) from -1.2 V to +2.2 V on a 3.0 V supply and converts the cell current at +/-10 uA full scale. The working electrode is the X terminal of a second-generation current conveyor whose Y input is switched between two bench levels, 2.7 V and 1.4 V (the dynamic analog ground of *Wide Voltage Swing Potentiostat with Dynamic Analog Ground to Expand Electrochemical Potential Windows in Integrated Microsystems*, Section 3). The conveyor's Z output carries the cell current into a TIA held at VREF, so OUT = VREF - Rt x I(WE), with I(WE) positive out of the WE into the cell. A 6-bit trim DAC, a comparator and a successive-approximation search null the readout offset at start-up, once for each WE state.

Every figure on this page was simulated on the schematics (no layout exists yet). The run that made each one is named in the results table of the README.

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
     - VREF +/- 1.13 V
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
     - both trim codes stored, cell closed

Operation
---------

The cell is open while RST_N is low: the CE switch and the WE force switch are off, the control amplifier follows VCMD, and the conveyor senses X on its own side of the WE switch. RST_N must stay low until VDDA, VDDD and IBIAS are up and for 80 us after VDDA, because the trim DAC's reference takes about 30 us to settle from power-up. The system testbench releases RST_N 79 us after VDDA reaches its level.

On release, the logic calibrates the WE state that WE_SEL does not select, then the selected one, with two clock cycles a bit. During the search the DAC's standing current carries an extra half step, so the stored code rounds. The logic then closes the WE force switch, the CE switch and the RE sense in that order and asserts CAL_DONE 36 clock cycles after the release. In operation the stored code follows WE_SEL. A change of WE_SEL opens the cell, switches the Y level and the code, waits four cycles and closes the cell again. The held bias must lie between 0 V and +1.1 V at a WE_SEL change or a reset, and the host moves VCMD by VWEL - VWEH together with WE_SEL so that the bias does not move.

The transimpedance is not trimmed. It follows the res_high_po feedback resistor, and the ``tz`` testbench of the CI run of 2026-12-22 gives about 102 kOhm at tt, 90 kOhm at ff_hot and 113 kOhm at ss_cold. The host calibrates the gain once against a known current. The two WE states share the conveyor mirror, the Z leg and the TIA, so their transimpedances agree within 0.14 % at every corner in the same run.

Readout
-------

.. image:: system_tt.png

The plot shows the system testbench at tt (``make main`` of 2026-12-22, drawn by ``scripts/plot_system.py``): power-up with VDDA first, the calibration from RST_N to CAL_DONE, and the cell current read at 100 kOhm in the high state and, after a WE_SEL change at 2.36 ms, in the low state. The spikes are the cell closures, where OUT saturates for a few microseconds while the double layer takes up the reconnection. The readings are taken 2 ms after each closure.
