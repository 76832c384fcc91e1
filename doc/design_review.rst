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
     - closed
     - It was the ratio of source to load impedance at the pass gate, which voltage injection alone reads into the loop gain. Every loop is now measured by double injection, and every case of every stability testbench crosses 0 dB once.
     - ``stab_control``, ``stab_conveyor``, ``stab_tia``
   * - With a CE-to-RE resistance of 100 kOhm the control loop keeps only 43 to 44 degrees at the ends of the window, and at 1 MOhm and above no case holds.
     - limit
     - No change, because the specified cell (1 kOhm) keeps 92 degrees or more. The datasheet states the cell range.
     - ``make cell-range`` (*Cell range*)

Review of the built design
--------------------------

The built design, with the conveyor extracted, was reviewed by operating-point, AC, double-injection and transient runs, and the additions of *Lemwell architecture* (the +/-1 uA range, the overload flag, the waveform DAC and sequencer, the fourth corner) by reading and arithmetic. The fixes of the cases below are built unless the entry says otherwise. The figures come from ``signoff sim`` runs of the named testbenches on 2026-12-23 with the conveyor extracted, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ff and 0 C, WE low, E = +0.5 V and zero cell current, a 20 fC kick into the TIA summing node started a 2.54 MHz oscillation of 13 mV peak-to-peak at OUT that did not decay, while every loop read a plain margin alone.
     - serious
     - The comparator, sitting at its threshold whenever the current is zero, toggled with OUT and kicked the shared vbn line (see the failure notes). Its second stage is off while the cell is closed, and its bias comes through a 200 kOhm and 2 pF filter. The ff corner at 0 C (ff_cold) runs every row. The kick now leaves under 2e-6 mV of ringing at ff_cold, against 13.06 mV before.
     - ``kick`` (row ``kick_ringing``) at every corner
   * - With the WE carrying only its 20 pF pin, the conveyor loop had 43.2 degrees at ff_hot in the low state, and a 10 mV step at Y overshot by 33 %.
     - serious
     - The low-state nulling resistor is 20 kOhm (was 15 kOhm) with the cell closed, which puts its zero under the light-load crossover. The pin alone and Ru = 10 MOhm are cases of ``stab_conveyor`` in both states, and the least margin there is 53.4 degrees (ff_hot, low state).
     - ``stab_conveyor`` (rows ``pm_conveyor``, ``gm_conveyor``)
   * - The open cell had 5.6 dB of gain margin in the low state, no row checked gain margin, and the drawn conveyor lost about 10 degrees to wiring capacitance on n1, p1, zh, zl, gp and gn.
     - serious
     - A resistor in parallel with each nulling resistor is switched in while the cell is open (MZH, MZL), because the open cell's light load wants a lower zero than the dry electrode. Every loop is measured by double injection with every crossing and its gain margin, which must be 10 dB or more. The Miller capacitors' nets now reach them in lanes below the capacitors, so no track runs under a MIM and the zh to zl coupling of 11.7 fF is gone. The y to p1 and y to n1 couplings (22.4 and 10.5 fF) were traced to the drain and gate bars inside the input devices MP2 and MN2, since moving the y track changed neither, and they stay. The least conveyor gain margin is now 11.7 dB (ss_cold, dry electrode, low state).
     - ``stab_control``, ``stab_conveyor``, ``stab_tia`` (rows ``gm_control``, ``gm_conveyor``, ``gm_tia``)
   * - MSD's n-well was on gp, 73 mV below its p+ at vbp in the high state. The drawn MPQ and MPXQ differed from the schematic's single devices, which changed the sign of the extracted Z offset, and the replica MPR had no dummies.
     - serious
     - MSD's well is on vbp. The schematic carries MPQ and MPXQ as 25 units of 4/1 each, interleaved in groups of five and two around MPR, which has a dummy at the array pitch on each side. The headroom testbench finds each device's units in the extracted netlist and reports the worst unit.
     - ``conveyor`` configuration (DRC, LVS, row ``x_follow``), ``conveyor_tb``, ``conveyor_headroom``
   * - The fine range cannot reuse the coarse search, and a fine search within the 40-cycle start-up cannot settle.
     - serious
     - Not built yet. The fine range and its search are listed in ``signoff/pending``.
     - rows ``cal_residual_fine_*``, ``cal_cycles_fine``, ``tia_loop`` (pending)
   * - AUTO_WE in DAC codes mixed two frames, and a register write through a CLK-sampled port cost too much simulation.
     - serious
     - Not built yet. The waveform DAC, the serial port and the sequencer are listed in ``signoff/pending``.
     - rows ``wave_inl``, ``wave_track``, ``wave_handover``, ``wave_dnl`` (pending)
   * - The bias sweeps cost about 140 CPU seconds a run, 66 runs, and the reach of 2.68 V and -1.57 V lies where RE comes within 22 mV of VSS and 30 mV of VDDA.
     - serious
     - The bias testbenches solve one operating point at zero current, then ramp the command at +10 and -10 uA on the cell's DC equivalent and read the first miss of 10 mV. A run costs 12 to 24 CPU seconds, and each prints RE's and CE's distance from the rail at the reach. The datasheet states the window with those conditions.
     - ``bias_hi``, ``bias_lo`` (``reach_v``, ``re_rail_mv``, ``ce_rail_mv``, ``cpu_s``)
   * - With the +/-1 uA range, overload_false at +/-10 uA in the fine range would ask OUT for 10 V.
     - moderate
     - Each range is benched at its own full scale. Only the +/-10 uA range exists yet.
     - ``overload`` (rows ``overload_false``, ``overload_missed``)
   * - CAL_DONE stayed high while the cell was open after a WE_SEL change, and a host that moved VCMD with WE_SEL drove 28 uA and then -141 uA through the cell.
     - moderate
     - CAL_DONE falls on the edge that opens the cell after a WE_SEL change, and the host moves VCMD only after it has fallen, as the system testbench does.
     - ``logic`` (row ``logic_bench``), ``system``
   * - The model row took each side's gain from its own readings, so a factor of 2 in the model's R_T left it unmoved.
     - moderate
     - A row of the project holds the model's OUT against the transistors' OUT at -10, 0 and +10 uA in both states, in % of the 1 V output full scale, with R_T from the TIA's block run. A test shows that a doubled R_T reads 100 % FS there.
     - ``model`` (row ``model_out``)
   * - The datasheet's conveyor gain margin named no load, but the core and whole-circuit fixtures put 20 pF on every electrode pin, and less pin capacitance lowers the margin.
     - moderate
     - *Loop stability* and the row's description name the load.
     - none
