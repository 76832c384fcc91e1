Cell range
==========

The control loop holds RE at VCMD by driving CE through the cell, so the cell's resistances set what the loop must do. The solution resistance between CE and RE sets how far CE must move from RE to pass the cell current. Above the double layer's corner frequencies the loop's feedback factor is Ru / (Rsol + Ru), where Rsol is the resistance from CE to RE and Ru the uncompensated resistance from RE to the double layer (*Lemwell architecture*, Budgets). The specification's bench cell has Rsol = 1 kOhm and Ru from 100 Ohm to 1 kOhm. This record takes each resistance up to 10 MOhm, a decade at a time, and gives the control loop's phase margin, the CE voltage and whether the bias holds for every case.

Testbench
---------

``benches/range/cell_range_hi.sp`` and ``benches/range/cell_range_lo.sp`` load the analog core through ``benches/include/core_fixture.sp``, as the stability benches do, and share the sweep in ``benches/range/cell_range_sweep.sp``. Each case first solves the operating point and then runs an AC analysis from 0.1 Hz to 100 MHz with the loop broken at the ctrl_amp inverting gate by voltage injection, as ``stab_control`` does. The cases are:

- Rsol (CE to RE) of 1k, 10k, 100k, 1M and 10M Ohm, with Ru at 100 Ohm,
- Ru (RE to the double layer) of 1k, 10k, 100k, 1M and 10M Ohm, with Rsol at 1 kOhm,
- the double layer of 2.6 uF in parallel with 1 MOhm, in series with Ru,
- both WE states (VWEH = 2.7 V and VWEL = 1.4 V),
- VCMD of 0.5, 1.5 and 2.6 V, which is E = +2.2, +1.2 and +0.1 V in the high state and +0.9, -0.1 and -1.2 V in the low state,
- cell currents of -10, 0 and +10 uA, positive out of the WE into the cell.

The two resistances are swept one at a time with the other at its bench value, not as a grid. VCMD takes the ends and the middle of the window, as in the stability rows. A current that drops more than 1 V across Ru is not run (+/-10 uA with Ru of 1 MOhm and 10 MOhm), because it would put 10 V or more across the double layer, which no cell holds. Every other case is run, also where CE would have to leave the rails, and such a case is recorded as failed.

A case holds when all of the following are true:

- the operating point carries the set cell current within 0.1 uA,
- the bias E = V(WE) - V(RE) is within 10 mV of its command,
- CE lies between VSS and VDDA,
- the control loop has at least 45 degrees of phase margin.

The CE voltage that a case needs is VCMD minus the cell current times Rsol.

Running
-------

``make cell-range`` runs ``signoff sim`` on ``benches/range.toml`` at tt on two cores, with the output in ``build/cell_range/tt``. That configuration includes ``signoff/lemwell.toml`` and adds the two benches, and it is kept out of ``signoff/`` because CI runs every configuration there. ``RANGE_CORNER`` selects another corner, and ``RANGE_OUT`` moves the output. ``scripts/cell_range.py`` reads the case list and the loop gain tables of both runs, prints each failed case and the least margin of the cases that hold, and writes the table below to ``build/cell_range/tt/cell_range.rst``. The same script runs after each bench and prints its figures for that state alone.

Results
-------

The table comes from ``make cell-range`` on 2026-12-23 at tt (27 C, VDDA = 3.0 V), nominal. The conveyor was simulated from its netlist extracted by Magic from ``build/layout/conveyor.gds`` (capacitance only), and the other blocks from their schematics with estimated wire loads. The run took 17 CPU minutes (521 s for the high state and 507 s for the low state, about 6.6 s a case).

Each case that holds gives its phase margin in degrees, then its CE voltage in volts. "Not carried" marks a current that is not run. Any other entry is a failed case and says why: the CE voltage that the case needs where it lies outside the rails, a margin below 45 degrees, or a margin that could not be read.

====  ====  ====  ========  =====  =================  ===============  =================
Rsol  Ru    WE    VCMD (V)  E (V)  -10 uA             0 uA             +10 uA
====  ====  ====  ========  =====  =================  ===============  =================
1k    100   high  0.5       +2.2   92 / 0.51          95 / 0.50        103 / 0.49
1k    100   high  1.5       +1.2   97 / 1.51          102 / 1.50       118 / 1.49
1k    100   high  2.6       +0.1   92 / 2.61          95 / 2.60        104 / 2.59
1k    100   low   0.5       +0.9   94 / 0.51          96 / 0.50        102 / 0.49
1k    100   low   1.5       -0.1   100 / 1.51         105 / 1.50       117 / 1.49
1k    100   low   2.6       -1.2   93 / 2.61          97 / 2.60        103 / 2.59
10k   100   high  0.5       +2.2   81 / 0.60          81 / 0.50        83 / 0.40
10k   100   high  1.5       +1.2   87 / 1.60          88 / 1.50        92 / 1.40
10k   100   high  2.6       +0.1   81 / 2.70          82 / 2.60        84 / 2.50
10k   100   low   0.5       +0.9   81 / 0.60          82 / 0.50        83 / 0.40
10k   100   low   1.5       -0.1   87 / 1.60          89 / 1.50        92 / 1.40
10k   100   low   2.6       -1.2   81 / 2.70          82 / 2.60        84 / 2.50
100k  100   high  0.5       +2.2   margin 43 deg      margin 43 deg    CE needs -0.50 V
100k  100   high  1.5       +1.2   55 / 2.50          55 / 1.50        56 / 0.50
100k  100   high  2.6       +0.1   CE needs 3.60 V    margin 44 deg    margin 44 deg
100k  100   low   0.5       +0.9   margin 43 deg      margin 43 deg    CE needs -0.50 V
100k  100   low   1.5       -0.1   55 / 2.50          55 / 1.50        56 / 0.50
100k  100   low   2.6       -1.2   CE needs 3.60 V    margin 44 deg    margin 44 deg
1M    100   high  0.5       +2.2   CE needs 10.50 V   margin 15 deg    CE needs -9.50 V
1M    100   high  1.5       +1.2   CE needs 11.50 V   margin 20 deg    CE needs -8.50 V
1M    100   high  2.6       +0.1   CE needs 12.60 V   margin 15 deg    CE needs -7.40 V
1M    100   low   0.5       +0.9   CE needs 10.50 V   margin 15 deg    CE needs -9.50 V
1M    100   low   1.5       -0.1   CE needs 11.50 V   margin 20 deg    CE needs -8.50 V
1M    100   low   2.6       -1.2   CE needs 12.60 V   margin 15 deg    CE needs -7.40 V
10M   100   high  0.5       +2.2   CE needs 100.50 V  margin 5 deg     CE needs -99.50 V
10M   100   high  1.5       +1.2   CE needs 101.50 V  margin 6 deg     CE needs -98.50 V
10M   100   high  2.6       +0.1   CE needs 102.60 V  margin not read  CE needs -97.40 V
10M   100   low   0.5       +0.9   CE needs 100.50 V  margin 5 deg     CE needs -99.50 V
10M   100   low   1.5       -0.1   CE needs 101.50 V  margin 6 deg     CE needs -98.50 V
10M   100   low   2.6       -1.2   CE needs 102.60 V  margin not read  CE needs -97.40 V
1k    1k    high  0.5       +2.2   91 / 0.51          93 / 0.50        97 / 0.49
1k    1k    high  1.5       +1.2   92 / 1.51          96 / 1.50        103 / 1.49
1k    1k    high  2.6       +0.1   91 / 2.61          94 / 2.60        98 / 2.59
1k    1k    low   0.5       +0.9   92 / 0.51          96 / 0.50        97 / 0.49
1k    1k    low   1.5       -0.1   94 / 1.51          102 / 1.50       103 / 1.49
1k    1k    low   2.6       -1.2   92 / 2.61          97 / 2.60        97 / 2.59
1k    10k   high  0.5       +2.2   77 / 0.51          78 / 0.50        79 / 0.49
1k    10k   high  1.5       +1.2   67 / 1.51          67 / 1.50        70 / 1.49
1k    10k   high  2.6       +0.1   76 / 2.61          77 / 2.60        79 / 2.59
1k    10k   low   0.5       +0.9   77 / 0.51          77 / 0.50        79 / 0.49
1k    10k   low   1.5       -0.1   67 / 1.51          65 / 1.50        70 / 1.49
1k    10k   low   2.6       -1.2   77 / 2.61          77 / 2.60        79 / 2.59
1k    100k  high  0.5       +2.2   70 / 0.51          72 / 0.50        73 / 0.49
1k    100k  high  1.5       +1.2   56 / 1.51          59 / 1.50        61 / 1.49
1k    100k  high  2.6       +0.1   69 / 2.61          71 / 2.60        73 / 2.59
1k    100k  low   0.5       +0.9   70 / 0.51          72 / 0.50        73 / 0.49
1k    100k  low   1.5       -0.1   56 / 1.51          59 / 1.50        61 / 1.49
1k    100k  low   2.6       -1.2   69 / 2.61          71 / 2.60        73 / 2.59
1k    1M    high  0.5       +2.2   not carried        71 / 0.50        not carried
1k    1M    high  1.5       +1.2   not carried        58 / 1.50        not carried
1k    1M    high  2.6       +0.1   not carried        70 / 2.60        not carried
1k    1M    low   0.5       +0.9   not carried        71 / 0.50        not carried
1k    1M    low   1.5       -0.1   not carried        58 / 1.50        not carried
1k    1M    low   2.6       -1.2   not carried        70 / 2.60        not carried
1k    10M   high  0.5       +2.2   not carried        71 / 0.50        not carried
1k    10M   high  1.5       +1.2   not carried        58 / 1.50        not carried
1k    10M   high  2.6       +0.1   not carried        70 / 2.60        not carried
1k    10M   low   0.5       +0.9   not carried        71 / 0.50        not carried
1k    10M   low   1.5       -0.1   not carried        58 / 1.50        not carried
1k    10M   low   2.6       -1.2   not carried        70 / 2.60        not carried
====  ====  ====  ========  =====  =================  ===============  =================

With the bench value of Ru (100 Ohm), every case holds up to Rsol = 10 kOhm, with 80.5 degrees of margin or more and the bias within 0.16 mV of its command. Rsol = 100 kOhm holds only with RE in the middle of the supply (VCMD = 1.5 V), with 55 to 56 degrees. At VCMD = 0.5 and 2.6 V the margin there is 43 and 44 degrees, and the current that drives CE toward the near rail needs CE at -0.5 or 3.6 V. With Rsol of 1 MOhm and 10 MOhm every case fails. At +/-10 uA they need CE at -99.5 to -7.4 V or at 10.5 to 102.6 V, and at 0 uA the margin is 15 to 20 degrees at 1 MOhm and 5 to 6 degrees at 10 MOhm. At 10 MOhm with VCMD = 2.6 V the loop gain already has -141 degrees of phase at 0.1 Hz, the lowest frequency of the sweep, so the margin measurement rejects it.

The margin falls with Rsol because the feedback factor Ru / (Rsol + Ru) falls, so the crossover moves down from 11 to 26 kHz at 1 kOhm to 3.1 to 6.1 kHz at 10 kOhm and 0.55 to 0.87 kHz at 100 kOhm. There it meets the phase that the double layer adds between its pole and its zero (612 Hz with Ru = 100 Ohm).

With Rsol at 1 kOhm every case holds for Ru from 1 kOhm to 10 MOhm, with 56 degrees of margin or more. The least margin is at VCMD = 1.5 V, where both input pairs of ctrl_amp conduct. The feedback factor approaches 1 as Ru grows, so the crossover rises to 0.35 to 0.65 MHz and the margin stops moving above Ru = 100 kOhm. The two WE states give margins within 6 degrees of each other and the same CE voltages.

Other corners
-------------

``make cell-range RANGE_CORNER=ss_cold`` and ``make cell-range RANGE_CORNER=ff_hot`` were run on the same day with the same netlists, at 0 C and 70 C with VDDA = 3.0 V. They took 13.6 and 9.4 CPU minutes. Every case holds or fails as at tt, except at ff_hot, where Rsol = 100 kOhm with VCMD = 0.5 V now holds at -10 and 0 uA with 45.1 degrees. Up to Rsol = 10 kOhm the least margin is 79.8 degrees at ss_cold and 80.8 degrees at ff_hot. At Rsol = 100 kOhm with VCMD = 1.5 V it is 54.3 and 55.7 degrees, and over the Ru sweep 59.6 and 53.1 degrees. The bias stays within 0.21 mV of its command in every case that holds. At ff_hot the case at Rsol = 10 MOhm and VCMD = 2.6 V gives 5 degrees, so the loop gain there can be read.
