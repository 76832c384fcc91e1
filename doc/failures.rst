Design failures
===============

Each failure met while the circuit was built, with its cause and the fix. Where no fix was made the note says so. Each note names the testbench and the run that gave its figures: a block testbench run by ``signoff sim`` while the block was designed, the first whole sign-off run of 2026-12-22, the CI run of the same day, or the runs of 2026-12-23 that the notes name. Figures of the whole circuit from 2026-12-23 on simulate the extracted conveyor, and all others come from schematic simulations.

Conveyor high-state offset
--------------------------
The first conveyor read -1.6 uA of readout offset in the high state (``conveyor_tb`` at tt). The X-leg PMOS works at 0.3 V there while the Z-leg PMOS works at 1.5 V, so their output conductances left a large systematic difference, and a longer channel still left 0.64 uA at L = 16 um. A cascode (MPQ) was placed on the Z leg, with its gate driven by a small replica diode on X, so that both legs see the same drain voltage in the high state. Driving the cascode from the pass PMOS gate instead cost 0.64 % of gain and was not kept.

Conveyor Z leg in the low state
-------------------------------
The Z-leg cascode MPQ sat in triode in the low state (Vds of 33 to 39 mV against a saturation voltage of about 150 mV, ``conveyor_tb`` at tt on the schematic of the first landing). Z is held at VREF = 1.5 V, above X at 1.4 V, so no PMOS cascode between the Z-leg drain and Z can hold that drain at X. The X-leg and Z-leg PMOS then worked at 1.59 V and 1.46 V, which left -90 nA of offset, and the offset moved by 0.46 uA for each volt of VREF and of VWEL. In the high state the replica diode (L = 2 um) and the cascode (L = 1 um) differed in length, which left zc 49 mV above X and -82 nA of offset. The X leg now has its own cascode (MPXQ). In the high state its gate is at VSS, so it acts as a switch, and the Z cascode follows a replica on X as before, now drawn at the cascode's length and current density. In the low state both cascodes take one fixed gate bias (MPK, MNK), so both drains sit near 2 V whatever VREF and VWEL are, and the replica and its matching sink on Z are switched off. ``conveyor_tb`` at tt on 2026-12-23 gives -17 nA (high) and -2.2 nA (low) of offset, and 14 and 9 nA per volt of VREF. Against the selected WE level the low state moves by 6 nA per volt. The high state still moves by 151 nA per volt of VWEH at tt (1,069 before) and by 256 nA per volt at ff and 0 C (``make crossings`` of the same day), because its bias PMOS works 0.3 V from VDDA, where its output resistance falls quickly, and the two drains still differ by about 10 mV.

Conveyor crossover with Ru = 100 Ohm
------------------------------------
In ``conveyor_tb``, with RE grounded and Ru = 100 Ohm, the conveyor loop crossed over at 48 to 250 kHz over the three corners, because the pass PMOS is a follower into about 100 Ohm and the loop loses a factor of gm times Ru. The architecture (*Lemwell architecture*, Budgets) expected about 1 MHz. In the whole core the control loop holds RE only up to its own crossover, so above it the conveyor sees about Ru + 1 kOhm and crossed over at 1 to 3 MHz (``stab_conveyor`` of the first sign-off run). No change was made for this.

Conveyor margin in the whole core
---------------------------------
The first whole sign-off run gave the conveyor loop 48 degrees at tt and 37 degrees at ff_hot (``stab_conveyor``, high state, Ru = 100 Ohm, cell current -10 uA, where the pass PMOS carries its largest current). With the cell closed the phase falls quickly above 1 MHz, and the 4 pF Miller capacitors put the crossover at 2.3 to 2.8 MHz. The Miller capacitors were raised to 8.2 pF (high state) and 6 pF (low state), which moves the crossover to about 1.2 MHz and gives 72 degrees at tt and 61 degrees at ff_hot in the CI run. The lowest closed-cell crossover is then about 0.8 MHz, still more than four times the control loop's highest, and X settles within 1.9 us after a state change.

Half step of the trim DAC
-------------------------
*Lemwell architecture* (Budgets) gave the DAC a constant standing half step so that the search would round. A constant current only moves the code that the search finds, because the comparator decides on the same net current that the stored code leaves in operation, so the residual stayed on one side (0 to 30 nA, from the LSB of ``trim_dac_tb``). A second half-unit chain with its own steering pair was added, driven by the logic's ``half`` output. It is asserted from reset until the second search ends, so the standing source is 32 units during the search and 31.5 units in operation, and the search rounds to +/-15 nA.

Small devices of the trim DAC
-----------------------------
In ``trim_dac_tb``, single sinks sized from W = 1 to 32 um made bit 0 19 % light, and a narrow PMOS mirror from vbp moved its current by a factor of 2.2 between W = 1.7 and 2.6 um, because the kit's model bins change there. Every bit is built from repeated W = 2 um units, and the reference uses ten W = 22 um PMOS in series. The kit's g5v0d10v5 models also stop at L = 20 um, so longer devices are series stacks.

Control amplifier crossover
---------------------------
With 25 pF of Miller capacitance the control loop crossed over at 15.5 kHz in its weakest case in ``ctrl_amp_tb`` at tt. The capacitor was reduced to 20 pF, which gives 19 to 183 kHz over the 36 cases of that bench.

TIA loop broken at the second stage
-----------------------------------
The TIA loop was first broken at the gate of its second stage, with the Miller capacitor still across the break. The return ratio then held an inner loop through the first stage, the Miller capacitor and the feedback resistor, and its phase rose with frequency, which read as a margin of 420 degrees in ``stab_tia`` at tt. The break was moved to the input gate on the summing node, as for the control amplifier, so the loop gain is the ordinary one.

DC sweeps of the whole core
---------------------------
Every point of the DC sweeps of ``bias_hi`` and ``bias_lo`` at tt needed dynamic gmin stepping in ngspice (about 1.6 s a point with the trim DAC in the circuit), also with 1 mV steps, with itl2 raised and with rshunt. The conveyor alone showed the same in ``conveyor_tb``, and tying its idle nodes (p1, n1, pd, nd, ptail, ntail and the middle nodes of the WE switches) to a rail through 10 MOhm changed nothing, so floating nodes are not the cause. The cause is the HSPICE compatibility mode that the sign-off sets for the kit (``ngbehavior=hsa``). In that mode ngspice runs its whole operating-point search from a cold start at every point of a DC sweep, and the cold start of a circuit with these feedback loops needs gmin stepping. The same conveyor sweep of 22 points needed it at every point under ``hsa`` and at 4 points under ``ngbehavior=a``, and node sets taken from a solved point let the cold starts of that state converge directly. The mode is not the project's to change. The bias benches now step the command by 50 mV until the first miss and then by 10 mV from the last command held, so that they report the real reach with 13 to 16 points (25 and 43 CPU seconds at tt, on 2026-12-23).

Trim DAC reference at power-up
------------------------------
In the first ``system`` run at tt, reset was released 14 us after VDDA and the low-state search stored code 3 where the calibration testbench finds 28, so the low-state reading was 0.78 uA (7.8 % FS) high. The DAC reference mirror carries 0.48 uA into the gates of 128 long unit devices and needs about 30 us after power-up to settle, so OUT did not follow the trial codes of the first search. The datasheet now requires RST_N to stay low for 80 us after VDDA, and the system testbench releases it at 80 us. A reference with a faster start would remove the wait, but it would take current from the 5 uA budget.

Unsolved point at the end of the low window
-------------------------------------------
In the first whole run with the drawn conveyor (``.ci/run`` of 2026-12-23), ``bias_lo`` at ss_cold, mismatch sample 10, reported -1.38 V where the other samples reached -1.57 V. At -1.39 V dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice's transient fallback ended with 50 uA in the WE, which no DC solution of the held cell allows, so the point read as a miss. The same point solves with reltol = 1e-4 and holds the command within 2.9 mV. The bias benches now run at reltol = 1e-4, and a point whose WE current differs from the commanded 10 uA by more than 1 % ends the run with an error. All 60 bias runs then solved, and ``bias_lo`` reads -1.57 V or lower in every sample.

Comparator sampled by the trim register
---------------------------------------
The comparator output is asynchronous, and each of the six trim flip-flops and both code stores sampled it directly on the decision edge, so a change close to that edge could leave them disagreeing. It now passes through one register one edge before each decision, which leaves the TIA and comparator one cycle to settle instead of two. In ``signoff sim`` of ``cal`` at ss_cold with 10 mismatch samples, the high-state code moved by 1 LSB in 2 samples, because OUT was still up to 0.96 mV from its final level at the new sample edge, and the worst residual stayed at 25.8 nA.

Mismatch draws of the model
---------------------------
The first record of 1,000 draws gave an offset sigma of 175 nA before calibration in the high state, where the 30 samples it was drawn from gave 94 nA. The parameters were drawn from their raw covariance, whose entries span about 40 decades (the transimpedance in ohms against currents in amperes), and the decomposition lost the small directions. The draws are now taken in units of each parameter's own spread, which gives 94 nA, and a test holds a small spread beside a large one.

State names in ngspice control loops
------------------------------------
The first model bench gave identical figures in both WE states, because ``if $state eq lo`` in the control section never held and the low state was never set. The decks now loop over the numbers 1 and 0 and compare them with ``=``.

Negative noise at ss_cold
-------------------------
In the first whole CI run with the model, the model bench stopped at ss_cold because three parts of its noise run were undefined. They are the thermal noise of the NMOS switches that ``we_hi`` turns fully on in the conveyor's replica and sink legs (the kit's model gives them negative thermal noise there), and the bench had been written to fail on any undefined density. The readout's own density was defined and the other devices' noise summed to within 0.2 % of it. The bench now counts such parts, leaves them out of the block shares, and fails only if the readout's density or the feedback resistor's is undefined.

Limit cycle through the comparator's bias
-----------------------------------------
At ff and 0 C with the cell closed, WE low, E = +0.5 V and zero cell current, a 20 fC kick into the TIA summing node or the WE started a 2.54 MHz oscillation of 13 mV peak-to-peak at OUT that did not decay (``kick`` at ff_cold on the design of commit 9fae272: 13.06 mV and 13.00 mV from 18 to 28 us after the kick, against about 1e-6 mV in the high state and at tt). Every loop read a plain margin there by voltage injection (control 99 degrees, conveyor 62 degrees, TIA 59 degrees), so no single loop was unstable. Opening the control loop or the TIA loop at AC stopped it, opening the conveyor loop did not, and with the comparator's input moved off OUT or its bias line vbn buffered it stopped too. The comparator sits at its threshold whenever the cell current is zero after calibration, so it toggled rail to rail at every swing of OUT, and each edge kicked the shared vbn line through the drains of its tail and pull-down devices. The kick moved the bias of the TIA and the control amplifier, and OUT crossed VREF again. A 200 kOhm and 2 pF filter on the comparator's vbn alone left 4.05 mV of ringing. The comparator's second stage is now switched off by ``en`` (the WE force switch's open phase) whenever the cell is closed, and it keeps the filter, which calms the bias during the search. The ringing is now under 2e-6 mV at ff_cold in every case.

Drawn units missing from the schematic
--------------------------------------
The schematic carried MPQ and MPXQ as single 100 um devices, while the layout draws MPQ as 25 units of 4/1 and MPXQ as four fingers of 25 um, so the extracted Z offset had the opposite sign of the schematic's (+14.0 against -16.9 nA in the high state, +14.8 against -2.2 nA in the low state) and the sensitivity to VWEH was +154 against -151 nA/V. The schematic now carries both as 25 units of 4/1, and the layout interleaves them in groups of five around the replica. ``conveyor_tb`` at tt on 2026-12-23 gives +19.7 nA (high) and -2.2 nA (low) on the schematic and +14.3 nA and -2.3 nA on the extracted netlist, and +199 and +157 nA per volt of VWEH. The extracted high-state sensitivity is +118, +84 and +244 nA/V at ss_cold, ff_cold and ff_hot. MSD's n-well sat on gp, 73 mV below its p+ at vbp in the high state, and is now on vbp.

Gain margin of the open cell and the dry electrode
--------------------------------------------------
Measured by double injection, the open cell had 6.7 dB of gain margin at tt and 7.9 dB at ff_cold in the low state (``stab_conveyor``, extracted conveyor), and the WE carrying only its pin had 43.2 degrees at ff_hot. The nulling resistor's zero serves both cases in opposite directions: with X lightly loaded the loop crosses near the amplifier's gain-bandwidth and the zero flattens |T| where the phase reaches -180 degrees, while the dry electrode's follower pole near its crossover wants the zero low. Trials on the schematic at tt, ss_cold, ff_cold and ff_hot showed no single resistor that met 10 dB and 45 degrees in both (15 kOhm: 8.8 dB open, 10 kOhm: 41 degrees dry at tt). A capacitor of 10 pF on X improved the open cell but cost the dry electrode 10 degrees. A second resistor in parallel with each nulling resistor is now switched in while the cell is open, and the low-state resistor is 20 kOhm with the cell closed. An open-cell value of about 6 kOhm was tried first and lost gain margin again at ff_hot (9.3 dB), because the phase then falls faster near 8 MHz. The extracted conveyor now keeps 53.4 degrees and 11.7 dB or more over its 18 cases at the four corners. The y to n1 and y to p1 couplings that the review named are inside the input devices' own drain and gate bars, because moving the y track left both unchanged (22.4 and 10.5 fF), and they were kept.

Overload testbench cells
------------------------
The first overload testbench used the 2.6 uF double layer charged to each case's bias while the cell was open. About 10 mV between the forced charge and the loops' own X and RE then drove 10 uA through Ru = 1 kOhm at each closure, decaying over Ru Cdl = 2.6 ms, so the WE current read 20 uA instead of 10 uA and put X at its source limit inside the window. A 1 nF microelectrode cell turned the control loop's settling of RE into about 50 % overshoot of the WE current. The testbench cell now keeps the solution resistance and the Faradaic source alone. A CE held at a rail stays there about 4 us after the condition ends and then slews back at about 0.46 V/us, so the testbench leaves 9 to 12 us between the cases outside compliance.

Bias sweeps at +10 uA
---------------------
On mismatch samples at ss_cold the operating point of the bias testbenches at +10 uA failed gmin and source stepping and fell back to ngspice's transient start (36 to 62 CPU seconds), and one sample converged to a false point with WE at 0.23 V. The bias testbenches now solve the operating point at zero current and raise the current inside a slow transient ramp on the cell's DC equivalent. The same kind of false first operating point met the control loop's testbench once at ss_cold (case 11, low state, VCMD = 2.6 V, +10 uA), where the voltage-injection run found the loop dead at 0.1 Hz and the current-injection run of the same case did not. The shared injection step now solves such a dead start once more, and a loop that is still dead fails.

Port order of the comparator
----------------------------
The comparator gained its ``en`` pin and a symbol. The working tree's netlist of it was made before the symbol's pins were reordered, and the make rule depended on the schematic alone, so it kept the order ``inn en out`` while a clean build gave ``inn out en``. Every instance followed the stale order, so in the clean clone of a CI run the comparator's output drove the enable net and the calibration's operating point failed with a singular matrix at ``comp``. The instances now follow the clean order, and each netlist depends on its symbol too.

False point at the end of the transimpedance sweep
--------------------------------------------------
The ``.ci/run`` of commit b2a5df1 (2026-12-23) failed the row ``tz_ends`` with 77.7 % FS at ss_cold, mismatch sample 6. The ``tz`` testbench then swept the cell's held current in DC steps of 5 uA. In the low state the step from +5 to +10 uA failed dynamic gmin stepping, true gmin stepping and source stepping, and ngspice's transient fallback stopped with the 2.6 uF double layer only partly charged, WE at 1.26 V, 19.5 uA in the WE and OUT at 0.04 V. A direct operating point at +10 uA gives OUT = 0.375 V, and a 300 us transient from the false point moved WE by 8 mV, so the point was the fallback's and not a second state of the circuit. Steps of 1 uA avoided it but cost 500 to 600 CPU seconds a run, because every point under ``ngbehavior=hsa`` starts cold (see *DC sweeps of the whole core*). The testbench now draws the known current from the WE pin in a slow transient, 40 us a level, and reads OUT at the end of each level; it prints OUT's largest move over the last 10 us of any level (``settle_mv``). ``signoff sim`` of ``tz`` at ss_cold with 10 mismatch samples on 2026-12-23 gives 0.10 % FS at worst, 0.005 to 0.016 mV of settling, and 24 to 41 CPU seconds a run where the DC sweep took 100 to 155.
