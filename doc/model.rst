Lemwell readout model
=====================

The readout model (``model/lemwell_model.py``) describes OUT against the WE current in each WE state, the offset search that the logic runs at start-up, and the readout's input-referred noise. It is written in Python with NumPy, and each parameter carries its unit in its name. Currents are positive out of the WE into the cell.

Equations
---------

For WE state s (hi at 2.7 V, lo at 1.4 V), trim code c and the search input h (1 during the search, 0 afterwards):

.. code-block:: text

   I_Z   = I_Z0[s] + A[s] I_WE + B[s] I_WE^2          conveyor Z current into the TIA node
   I_DAC = I_D0 + sum_k c_k W_k + h W_H                trim DAC sink from the TIA node
   I_N   = I_Z - I_DAC                                 TIA input current
   OUT   = VREF + V_OST - R_T I_N - K_T I_N^2          TIA
   comp  = 1 when OUT - VREF > V_OSC                   comparator
   I_READ = (VREF - OUT) / R_G,   R_G = -(OUT(+5 uA) - OUT(-5 uA)) / 10 uA

The search starts at code 32 with h = 1, and for each bit from 5 down to 0 it clears the trial bit when comp is 1 and sets the next lower one, as ``rtl/lemwell_logic.sv`` does. The stored code is then used with h = 0. The DAC's extra half unit makes the stored code round to the nearest step, so the residual of an ideal search is at most half a step. The readout current I_READ takes its gain from the readings at -5 and +5 uA, as the host's gain calibration would.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Name in the model
     - Unit
     - Block run that gives it
   * - I_Z0, A, B
     - ``conveyor[s].offset_a``, ``gain``, ``curvature_per_a``
     - A, A/A, 1/A
     - conveyor alone, Z held at 1.5 V, WE current -10 to +10 uA in 5 uA steps, both states
   * - I_D0, W_0 to W_5, W_H
     - ``dac.zero_a``, ``bit_a``, ``half_a``
     - A
     - trim DAC into 1.5 V, every input low, then each input alone
   * - R_T, V_OST, K_T
     - ``tia.rt_ohm``, ``offset_v``, ``curvature_ohm_per_a``
     - Ohm, V, Ohm/A
     - TIA with 10 pF and 1 MOhm on OUT, input current -10 to +10 uA in 5 uA steps
   * - V_OSC
     - ``comparator_offset_v``
     - V
     - comparator with its bias cell, bisection of the input level (``benches/blocks/comparator_offset.sp``)

The curvatures come from a least-squares parabola through the five points of each run. The DAC weights assume that the bits add.

The model's bench
-----------------

``model/bench.py`` is the command bench ``model`` of the sign-off. At each corner it runs the four block decks (``benches/model/``) on the sign-off's netlist, with the drawn conveyor extracted, and writes the parameters to ``parameters.json`` in its run folder. It then runs the whole analog core on transistors (``benches/model/readout.sp``): the cell closed at E = +0.5 V in each state, the same search done with one operating point a bit and the real comparator, and readings at -10, -5, 0, +5 and +10 uA with the code that the transistors found. The figure ``agree_pct_fs`` is the worst difference between the model's current readout and the transistors' at -10, 0 and +10 uA in both states, against the 10 uA full scale, with each gain taken from its own readings at -5 and +5 uA. The bench also prints the parameters, both searches' codes and the figure ``trim_residual_na``, the worst residual after the model's search with the Z offset of each state moved across +/-0.45 uA, the random part of the offset budget. A bench run costs 60 to 95 CPU seconds.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise figures are an estimate from ``.noise`` at the operating point of the calibrated readout, not a measurement of the clocked circuit. ``benches/model/noise.sp`` holds the bias cell, the conveyor, the TIA and the trim DAC at mid code, with the bench cell closed in the high state, its resistors noiseless, and RE held where the control loop holds it. The noise of the control loop itself is not included. The input is a current drawn from the WE pin, so the X voltage noise across the cell's admittance is counted as readout noise, as a user would see it. The run uses the sparse solver, because KLU breaks ``.noise``. A fully-on g5v0d10v5 NMOS switch gets negative thermal noise from the kit's model, which the raw file holds as an undefined density. The bench counts such parts (``noise_negative_parts``) and leaves them out of the block shares, and it fails if the readout's own density or the feedback resistor's is undefined. At ss_cold the three NMOS switches that ``we_hi`` turns fully on in the replica and sink legs read so, and at tt and ff_hot none does. In that run the sum of the other devices' noise was within 0.2 % of ngspice's total at every frequency, so the negative parts hardly move the estimate. The bench prints the density at 1 Hz and 1 kHz and the RMS in 0.1 Hz to 10 Hz and in 0.1 Hz to 1 kHz, and it checks that the res_high_po feedback resistor makes its thermal noise: the row ``tia_rf_noise`` holds the resistor's output noise power at 100 Hz within 10 % of 4kT times the transimpedance.

.. image:: noise_density.png

At tt (``signoff sim signoff/lemwell.toml model --corner tt`` of 2026-12-23) the density is 118 pA/rtHz at 1 Hz and 560 pA/rtHz at 1 kHz, and the RMS is 0.30 nA from 0.1 Hz to 10 Hz and 15.9 nA from 0.1 Hz to 1 kHz. The conveyor dominates at every frequency. Below 5 Hz its devices' flicker noise sets the floor, and above that the X voltage noise drives current through the double layer, whose 2.6 uF is 61 Ohm at 1 kHz. The feedback resistor's noise ratio was 1.0001.

Long records
------------

``make records`` runs the block decks alone (bench ``model_blocks`` of ``benches/records.toml``, kept out of CI) and then ``model/records.py``. The figures below come from the run of 2026-12-23 at tt.

.. list-table:: Calibration over mismatch
   :header-rows: 1

   * - Population
     - State
     - Offset before, worst
     - Offset before, sigma
     - Offset after, worst
     - Offset after, sigma
     - Over 100 nA
   * - 30 mismatch samples of the block runs
     - hi
     - 217 nA
     - 94 nA
     - 27 nA
     - 12 nA
     - 0
   * -
     - lo
     - 217 nA
     - 94 nA
     - 22 nA
     - 10 nA
     - 0
   * - 1,000 draws, seed 1
     - hi
     - 315 nA
     - 94 nA
     - 36 nA
     - 12 nA
     - 0
   * -
     - lo
     - 320 nA
     - 95 nA
     - 39 nA
     - 12 nA
     - 0

The draws take the mean and the covariance of the 30 sampled parameter sets, in units of each parameter's own spread, so the correlation between the DAC's standing current and its bits is kept. The offset before calibration is the readout at the mid code. The search never left more than 39 nA, well inside the 100 nA of the specification and the trim range.

The linearity record steps the WE current from -10 to +10 uA in 0.5 uA steps after the search. The worst readout error is 0.032 % FS in the high state and 0.024 % FS in the low state, and all but 0.004 % FS of it is the offset left at zero current.

.. image:: readout_error.png

The plot compares the model with the transistors' readings of the model bench at tt. The two differ by at most 0.009 % FS.

The drift record calibrates once at 27 C and then moves to 0 C and 70 C with the same codes.

.. list-table:: Drift after one calibration at 27 C
   :header-rows: 1

   * - Temperature
     - Offset, hi
     - Offset, lo
     - Transimpedance against 27 C
   * - 0 C
     - -8.8 nA
     - -0.4 nA
     - -1.28 %
   * - 27 C
     - -2.8 nA
     - -2.0 nA
     - 0
   * - 70 C
     - +6.6 nA
     - -4.2 nA
     - +2.40 %

The transimpedance moves by 3.7 % from 0 C to 70 C, which is the res_high_po temperature coefficient. The function rows take their transimpedance in the same run and temperature, so they cannot see this drift, and the host must calibrate the gain at the temperature of use or correct it.
