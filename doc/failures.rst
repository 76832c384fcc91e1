Design failures
===============

Each failure met while the circuit was built, with its cause and the fix. Where no fix was made the note says so. Every figure here comes from a schematic simulation, and each note names the testbench that gave it: a block testbench run by ``signoff sim`` while the block was designed, the first whole sign-off run of 2026-12-22, or the CI run of the same day that the README reports.

Conveyor high-state offset
--------------------------
The first conveyor read -1.6 uA of readout offset in the high state (``conveyor_tb`` at tt). The X-leg PMOS works at 0.3 V there while the Z-leg PMOS works at 1.5 V, so their output conductances left a large systematic difference, and a longer channel still left 0.64 uA at L = 16 um. A cascode (MPQ) was placed on the Z leg, with its gate driven by a small replica diode on X, so that both legs see the same drain voltage in the high state. Driving the cascode from the pass PMOS gate instead cost 0.64 % of gain and was not kept.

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
Every point of the DC sweeps of ``bias_hi`` and ``bias_lo`` at tt needs dynamic gmin stepping in ngspice (about 1.6 s a point with the trim DAC in the circuit), also with 1 mV steps, with itl2 raised and with rshunt. The cause was not found. The bias sweeps were shortened to start 50 mV inside the window, which the figure definition allows, so that a run costs about 100 CPU seconds.

Trim DAC reference at power-up
------------------------------
In the first ``system`` run at tt, reset was released 14 us after VDDA and the low-state search stored code 3 where the calibration testbench finds 28, so the low-state reading was 0.78 uA (7.8 % FS) high. The DAC reference mirror carries 0.48 uA into the gates of 128 long unit devices and needs about 30 us after power-up to settle, so OUT did not follow the trial codes of the first search. The datasheet now requires RST_N to stay low for 80 us after VDDA, and the system testbench releases it at 80 us. A reference with a faster start would remove the wait, but it would take current from the 5 uA budget.
