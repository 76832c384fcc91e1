Lemwell datasheet
=================

Lemwell is a three-electrode potentiostat front end for SKY130 that holds the cell bias E = V(WE) - V(RE) from -1.2 V to +2.2 V on a 3.0 V supply and converts the cell current at +/-10 uA full scale. The working electrode is the X terminal of a second-generation current conveyor whose Y input is switched between two bench levels, 2.7 V and 1.4 V (the dynamic analog ground of *Wide Voltage Swing Potentiostat with Dynamic Analog Ground to Expand Electrochemical Potential Windows in Integrated Microsystems*, Section 3). The conveyor's Z output carries the cell current into a TIA held at VREF, so OUT = VREF - Rt x I(WE), with I(WE) positive out of the WE into the cell. A 6-bit trim DAC, a comparator and a successive-approximation search null the readout offset at start-up, once for each WE state.

The conveyor is drawn and every row simulates its netlist extracted by Magic (capacitance only). The other blocks are simulated from their schematics with estimated wire loads. Each figure on this page names the run that made it, and the README's results table gives the rest.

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
     - both trim codes stored, cell closed

Operation
---------

The cell is open while RST_N is low: the CE switch and the WE force switch are off, the control amplifier follows VCMD, and the conveyor senses X on its own side of the WE switch. RST_N must stay low until VDDA, VDDD and IBIAS are up and for 80 us after VDDA, because the trim DAC's reference takes about 30 us to settle from power-up. The system testbench releases RST_N 79 us after VDDA reaches its level.

On release, the logic calibrates the WE state that WE_SEL does not select, then the selected one, with two clock cycles a bit. During the search the DAC's standing current carries an extra half step, so the stored code rounds. The logic then closes the WE force switch, the CE switch and the RE sense in that order and asserts CAL_DONE 36 clock cycles after the release. In operation the stored code follows WE_SEL. A change of WE_SEL opens the cell, switches the Y level and the code, waits four cycles and closes the cell again. The held bias must lie between 0 V and +1.1 V at a WE_SEL change or a reset, and the host moves VCMD by VWEL - VWEH together with WE_SEL so that the bias does not move.

The transimpedance is not trimmed. It follows the res_high_po feedback resistor, and the ``tz`` testbench of the CI run of 2026-12-23 gives about 102 kOhm at tt, 90 kOhm at ff_hot and 113 kOhm at ss_cold. At the crossings of the corners it runs from 84.6 kOhm (ss at 0 C with the passives low) to 119.9 kOhm (ff at 70 C with the passives high), where full scale at OUT is +/-1.2 V, and the TIA stays on its line there (*Corner crossings*). The host calibrates the gain once against a known current. The two WE states share the conveyor mirror, the Z leg and the TIA, so their transimpedances agree within 0.016 % at every corner in the same run.

Conveyor headroom
-----------------

Every device in the conveyor's signal path stays in saturation in both WE states at both ends of full scale. The table gives Vds - Vdsat in millivolts at tt, and the least value over tt, ss_cold, ff_hot and the crossings ss at 70 C and ff at 0 C, all at VDDA = 3.0 V. The figures come from the ``conveyor_headroom`` testbench, run by ``signoff sim`` on the schematic on 2026-12-23. In the high state the X-leg cascode MPXQ is a switch, and in the low state the replica and its sinks are switched off. Each first-stage pair idles in the state that uses the other.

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
     - 162
     - 153
     - 861
     - 860
     - 139 (ss at 70 C, high, +10 uA)
   * - MPXQ
     - X-leg cascode
     - switch
     - switch
     - 515
     - 490
     - 298 (ff_hot, low, +10 uA)
   * - MPZ
     - Z-leg bias
     - 150
     - 142
     - 860
     - 860
     - 138 (ff_hot, high, +10 uA)
   * - MPQ
     - Z-leg cascode
     - 1116
     - 1124
     - 403
     - 403
     - 209 (ff_hot, low, -10 uA)
   * - MPR
     - replica
     - 956
     - 956
     - off
     - off
     - 827 (ff_hot, high, -10 uA)
   * - MNR
     - replica sink
     - 1492
     - 1501
     - off
     - off
     - 1407 (ss_cold, high, -10 uA)
   * - MNY
     - Z-leg replica sink
     - 1359
     - 1359
     - off
     - off
     - 1335 (ss at 70 C, high, -10 uA)
   * - MPP
     - pass device
     - 1668
     - 1802
     - 348
     - 494
     - 304 (ss_cold, low, -10 uA)
   * - MM1
     - mirror input
     - 227
     - 341
     - 222
     - 329
     - 201 (ss_cold, low, -10 uA)
   * - MC1
     - mirror input cascode
     - 462
     - 344
     - 467
     - 358
     - 194 (ff_hot, high, +10 uA)
   * - MM2
     - mirror output
     - 229
     - 343
     - 223
     - 331
     - 202 (ss_cold, low, -10 uA)
   * - MC2
     - mirror output cascode
     - 1018
     - 998
     - 1018
     - 1002
     - 931 (ff_hot, high, +10 uA)
   * - MN1
     - X buffer NMOS pair
     - 250
     - 250
     - idle
     - idle
     - 222 (ss_cold, high, -10 uA)
   * - MN2
     - X buffer NMOS pair
     - 268
     - 267
     - idle
     - idle
     - 235 (ss_cold, high, +10 uA)
   * - MP3
     - NMOS pair load
     - 1037
     - 1037
     - idle
     - idle
     - 922 (ff_hot, high, -10 uA)
   * - MP4
     - NMOS pair load
     - 1020
     - 1020
     - idle
     - idle
     - 896 (ff_hot, high, -10 uA)
   * - MNT
     - NMOS pair tail
     - 1227
     - 1227
     - idle
     - idle
     - 1199 (ss_cold, high, -10 uA)
   * - MP1
     - X buffer PMOS pair
     - idle
     - idle
     - 1481
     - 1481
     - 1426 (ff_hot, low, -10 uA)
   * - MP2
     - X buffer PMOS pair
     - idle
     - idle
     - 1523
     - 1524
     - 1478 (ff_hot, low, -10 uA)
   * - MN3
     - PMOS pair load
     - idle
     - idle
     - 791
     - 791
     - 713 (ff_hot, low, -10 uA)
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
     - 1162
     - 1084
     - 2535
     - 2445
     - 927 (ff_hot, high, +10 uA)
   * - MN5
     - second stage
     - 1511
     - 1588
     - 218
     - 308
     - 125 (ss_cold, low, -10 uA)
   * - MPC
     - mirror cascode bias
     - 1462
     - 1462
     - 1462
     - 1462
     - 1402 (ss at 70 C, high, -10 uA)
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

Conveyor layout
---------------

.. image:: conveyor_layout.png

The conveyor is drawn by ``layout/conveyor.tcl``, a Magic script that places the kit's own g5v0d10v5 devices, MIM capacitors and res_high_po resistors through the kit's generators and draws every wire explicitly. It occupies 453 x 144 um (65,267 um2 in the conveyor configuration of the CI run of 2026-12-23, which also found no DRC error and an LVS match). The picture is drawn from the script's GDS by ``scripts/plot_layout.py`` (``make layout-png``).

The devices stand in four rows around two routing channels. The matched devices are split into equal units and interleaved with a dummy at each end: MPX with MPZ and MM1 with MM2 as ABBAABBA, and MC1 with MC2, MN1 with MN2, MP1 with MP2, MP3 with MP4, MN3 with MN4 and MNR with MNY as ABBA. The Z-leg cascode MPQ is 25 units of the replica's size, placed 12 and 13 on either side of the replica MPR. Each PMOS sits in an n-well tied to its own source, and devices with the same source share one well. The Miller capacitors have their bottom plates on the zero-resistor side (zh, zl) and CY on VSS. The arrays are interleaved in one dimension only, and MPR is one unit off the centre of MPQ.

Readout
-------

.. image:: system_tt.png

The plot shows the system testbench at tt (``make main`` of 2026-12-23, with the extracted conveyor, drawn by ``scripts/plot_system.py``): power-up with VDDA first, the calibration from RST_N to CAL_DONE, and the cell current read at 100 kOhm in the high state and, after a WE_SEL change at 2.36 ms, in the low state. The spikes are the cell closures, where OUT saturates for a few microseconds while the double layer takes up the reconnection. The readings are taken 2 ms after each closure.
