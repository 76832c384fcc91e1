Design review
=============

The architecture (*Lemwell architecture*) was reviewed before design work by reading and arithmetic only, and a second reading of it added four cases. Each finding below names the failing case, its severity, the fix that was built or the reason for none, and the bench in this project that covers it. Figures quoted here come from the runs named in the README's results table.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The open cell floated on the WE, so moving X between levels with the double layer charged to +2.2 V or -1.2 V drove RE and CE past a rail and railed the search.
     - serious
     - The cell is opened with the CE switch and the WE force switch, and the X buffer senses X on its own side while open. The held bias must lie between 0 and +1.1 V at a WE_SEL change or a reset, and the host moves VCMD by VWEL - VWEH with WE_SEL.
     - ``cal_precharge`` (rows ``cal_precharge_codes`` and ``cal_precharge_rails``), ``system`` (WE_SEL change at +0.8 V)
   * - The res_high_po gain spread (87 to 112 kOhm) makes a function row against the nominal 100 kOhm fail by 12 % of full scale, and OUT needs +/-1.13 V.
     - serious
     - The gain is untrimmed and stated with its spread. The function figure takes one transimpedance from a known current in the high state.
     - ``system`` at every corner, ``tz`` prints each state's transimpedance
   * - The conveyor loop was checked only with the cell closed. With the cell open X carries only its own capacitance.
     - serious
     - The open cell is a case of the conveyor loop in both states.
     - ``stab_conveyor`` cases 37 and 38, ``cal`` prints X's swing in the last decision cycle
   * - Switching the Faradaic source on at reconnection needs milliseconds of settling, far beyond the CPU budget.
     - serious
     - The double layer starts at the charge of the first command and the Faradaic source is on from the start. Every run prints its CPU seconds and simulated span.
     - ``cpu_s`` and ``span_us`` of every bench, row ``system_drift``
   * - A plain search ends anywhere within one step, and the residual budget assumed half a step.
     - moderate
     - An extra half step is switched into the DAC's standing source during the search and released with the stored code, so the search rounds. A constant half step, as first planned, only moves the code (see the failure notes).
     - ``cal`` rows ``cal_residual_hi`` and ``cal_residual_lo``
   * - An upward X move of 1.3 V with the cell on X needed 4 us from the class-A leg.
     - moderate
     - The cell is off X during every move, and the unselected state is calibrated first.
     - row ``cal_x_settled`` (X within 10 mV of its level at the first decision of each search and at reconnection)
   * - At power-up the level shifters could close the CE switch on a dead VCMD, or the search could run on dead analog.
     - moderate
     - level_up comes up with its output low while VDDD is absent, and reset keeps the cell open.
     - ``level_up_tb`` (VDDD held at 0), ``system`` (VDDA, bias and levels first, VDDD 2 us later)
   * - The bias benches added +10 uA on top of the charge-transfer current.
     - moderate
     - The Faradaic source in the bias benches holds the total WE current at exactly +/-10 uA.
     - ``bias_hi`` and ``bias_lo`` print ``iwe0_ua`` and ``iwe1_ua``

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A WE switch with its n-well on one side forward-biases in one of the two states while the cell floats 1.3 V away from X, and the search nulls the diode current.
     - serious
     - The force switch, the sense switch and the local sense switch are each two PMOS in series, with sources and wells joined at the middle node.
     - ``cal`` (WE held at 2.7 V while the low state is searched), ``cal_precharge`` (WE at 1.4 V while the high state is searched)
   * - The loop benches left out the cell current, which moves the pass PMOS current between I0 - 10 uA and I0 + 10 uA.
     - serious
     - The conveyor legs carry about 19 uA, and every closed-cell case of ``stab_control`` and ``stab_conveyor`` runs at -10, 0 and +10 uA.
     - ``stab_control`` (36 cases), ``stab_conveyor`` (38 cases)
   * - No bench checked the readout at both ends of full scale.
     - moderate
     - ``tz`` reads -10, -5, 0, +5 and +10 uA in both states and holds the ends to the line through +/-5 uA (row ``tz_ends``). The model bench compares the model's readouts at -10, 0 and +10 uA in both states with the transistors', each with its gain taken from its own readings at -5 and +5 uA.
     - ``tz`` (row ``tz_ends``), ``model`` (row ``model``)
   * - A reading within 150 us of closing the cell sees the double layer settling through Ru.
     - serious
     - The system bench uses Ru = 100 Ohm and waits 2 ms after each closure with CLK stopped, so that ngspice takes long steps.
     - ``system`` (rows ``function_tt``, ``function`` and ``system_drift``)

Findings on the first landing
-----------------------------

These cases were found at tt by reading the conveyor netlist and its operating points at +10 and -10 uA in both WE states, after the first landing. The figures in this table come from ``conveyor_tb`` and ``conveyor_headroom`` run by ``signoff sim`` on the conveyor's schematic on 2026-12-23, except the comparator's, which come from the CI run of the same day with the extracted conveyor.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - In the low state Z (at VREF = 1.5 V) sits above X (1.4 V), so the Z-leg cascode ran in triode at 33 to 39 mV, the two bias PMOS worked 130 mV apart, and the offset moved by 0.46 uA for each volt of VREF and VWEL after the calibration.
     - serious
     - The X leg has its own cascode (MPXQ), a switch in the high state. In the low state both cascodes share one fixed gate bias, so both bias PMOS drains sit near 2 V. The replica sink and its twin on Z are switched off in the low state (see the failure notes).
     - ``conveyor_tb`` (``z_offset_na_*``, ``z_offset_per_vref_na_v_*``, ``z_offset_per_level_na_v_*``), ``conveyor_headroom``
   * - The replica diode (L = 2 um) and the Z-leg cascode (L = 1 um) differ in length, which put zc 49 mV above X in the high state and left -82 nA of systematic offset.
     - moderate
     - The replica is drawn at L = 1 um and W = 4 um, the cascode's current density at 0.94 uA, and the cascode is 25 such units.
     - ``conveyor_tb`` (``z_offset_na_hi``, -17 nA at tt)
   * - Thin headroom at tt: MPZ and MPX at +108 and +156 mV of Vds - Vdsat in the high state, MPT and MN5 at +226 and +218 mV in the low state.
     - moderate
     - The PMOS pair is shorter (L = 5 um) and its tail switch wider, which lifts MPT to +306 mV, and the mirror cascode bias is raised, which lifts MM1 and MM2 from +141 to +227 mV. MPX and MPZ keep +150 to +162 mV, because VDDA - VWEH leaves them 0.3 V and their overdrive is set by vbp. MN5 keeps +218 mV, because its drain sits one gate-source voltage below X at the pass gate. The datasheet tabulates every signal-path device.
     - ``conveyor_headroom`` at tt, the corners and the crossings ss at 70 C and ff at 0 C
   * - Every DC point of the bias sweeps needed gmin stepping, so the sweeps were cut at 2.45 V and -1.45 V and reported the sweep's end as the reach.
     - moderate
     - The cause is the HSPICE compatibility mode of the sign-off, under which ngspice solves every DC point from a cold start. Floating idle nodes are not the cause. The bias benches step to the first miss, 50 mV at a time and then 10 mV, so they report the real reach.
     - ``bias_hi`` and ``bias_lo`` (``reach_v``, ``sweep_points``)
   * - The comparator's offset sigma was only estimated from its input pair's area in ``comparator_tb`` (0.80 mV at tt) and was not a row, though the residual budget rests on it.
     - minor
     - A row of the project's own holds the sigma over 30 mismatch samples at every corner to the specification's 2 mV. The CI run of 2026-12-23 gives 0.87, 0.86 and 0.88 mV at tt, ss_cold and ff_hot.
     - ``comparator_offset`` (row ``comparator_offset_sigma``)

Cases of the model, logic and flow
----------------------------------

These cases came up while the model, the logic's own testbenches and the flow were built. The figures come from ``signoff sim`` runs of the benches named, at tt on 2026-12-23, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The comparator output is asynchronous, and the six trim flip-flops and both code stores sampled it directly on the decision edge, so a change near that edge could leave them disagreeing.
     - serious
     - The comparator output passes through one register on the edge after the code is set, and the decision uses it on the edge after that. CAL_DONE still comes 36 cycles after the release, and the TIA and comparator now have one cycle to settle (see the failure notes).
     - ``cal`` (rows ``cal_residual_hi``, ``cal_residual_lo``, ``cal_x_settled``, ``cal_cycles``), ``logic`` (row ``logic_bench``)
   * - A slip in the trim DAC that leaves a bit dead or misweighted cannot be seen by the calibration rows, because the nominal offset lands on a code that still works.
     - serious
     - The model takes the DAC's bit weights from its block run and searches offsets across +/-0.45 uA in each state, the random part of the offset budget. The planted fault of bit 4's gates labelled as bit 3's raises that figure from 16 nA to 494 nA at tt.
     - ``model`` (row ``model_trim_range``), fault ``trim_dac_bit4_gates``
   * - Poly resistors can lose their noise in a simulator, which would make the noise estimate read low.
     - moderate
     - The model's noise run compares the feedback resistor's output noise with 4kT times the transimpedance. It reads 1.0001 at tt.
     - ``model`` (row ``tia_rf_noise``)
   * - A fully-on g5v0d10v5 NMOS switch gives negative noise in ``.noise``, so a density can read low or undefined.
     - moderate
     - The noise run uses the sparse solver, counts the parts whose density is undefined and leaves them out of the block shares, and fails if the readout's own density is undefined. At ss_cold the three NMOS switches that ``we_hi`` turns fully on read so, and the other devices' noise still sums to within 0.2 % of the total (CI run of 2026-12-23, commit 7cc8ca3, and the run of the same day at commit 97553f3, which counted them).
     - ``model``
   * - In operation the logic opens the cell and switches ``we_hi`` and the code on the same clock edge, so break-before-make rests on the delays through level_up.
     - moderate
     - No change. The system bench changes WE_SEL at +0.8 V and its low-state reading meets the function row, but the order of the switches within that edge was not measured.
     - ``system`` (row ``function``)
   * - The conveyor's measured loop gain rises back to about 0 dB between 50 and 100 MHz with its phase near -300 degrees in every ``stab_conveyor`` case at tt.
     - open
     - Not resolved. Its phase is far from -180 degrees there, and the voltage injection at the large pass gate probably causes it. A double-injection measurement has not been made.
     - ``stab_conveyor`` (``make plots``, ``doc/loop_gain.png``)
   * - With a CE-to-RE resistance of 100 kOhm the control loop keeps only 43 to 44 degrees at the ends of the window, and at 1 MOhm and above no case holds.
     - limit
     - No change, because the specified cell (1 kOhm) keeps 92 degrees or more. The datasheet states the cell range.
     - ``make cell-range`` (*Cell range*)
