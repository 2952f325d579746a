Behavioural model
=================

``model/cuarta.va`` models the macro for the chip's own simulations and for records too long for the
transistors. It has the macro's eleven pins and no events or internal timers, so ngspice runs it in DC
and transient alike. ``make model`` compiles it with OpenVAF into ``build/model/cuarta.osdi``, which
ngspice loads with its ``osdi`` command before it reads a netlist that instantiates a card, for example

    Ndut VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF cuarta_fitted

Equations
---------

With dT = T - 27 C and dV = VDD - 1.8 V, and every pin read against half the supply through a tanh of
30 mV width:

    VREF = w_v * (vref0 + vref_t1 dT + vref_t2 dT^2 + vref_vdd dV)

    IREF = w_i * iref0_r * (1 + iref_t1_r dT + iref_t2_r dT^2 + iref_vdd_r dV) * (base_r + sum_k bit_k_r * TRIM_k)

    IDD  = (1 - w_v) * i_down + w_v * iq_r + IREF

where r is the range that RANGE selects (low or high) and the trim weights are fractions of the code 16
current. The wake states w_v and w_i follow A, which is 1 while EN is high and VDD is above 1.2 V, in
first order,

    tau_x(VDD) * dw_x/dt = A - w_x,    tau_x(VDD) = tau_x * exp(tau_x_v1 dV + tau_x_v2 dV^2)

The exponent keeps the time constant positive at any supply. VREF is driven through 1 kohm, so a 5 pF load
adds 5 ns. IREF is sourced from VDD and falls off once its headroom to VDD drops below about 0.3 V.

Fit
---

The model bench, ``python3 -m cuarta.model`` (bench ``model`` of ``signoff/cuarta.toml``), fits a card at
each sign-off corner from runs of the macro's own blocks (the extracted core and the other three
schematics) in the trim bench's fixture:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Runs
     - Fit
   * - base and bit weights, each range
     - all 32 codes at 27 C and 1.8 V
     - linear least squares on relative residuals, normalised to code 16
   * - iref0, t1, t2 and vdd terms, each range, and the four VREF terms
     - code 16 at 0, 17.5, 35, 52.5 and 70 C, each at 1.62, 1.8 and 1.95 V
     - least squares on relative residuals
   * - tau_vref and tau_iref with their supply terms
     - the wake bench's EN step at 1.62, 1.8 and 1.95 V, both ranges, at the corner's temperature
     - tau = t_settle / ln(1 / band), 1% for VREF and 2% for IREF, mean of both ranges, exactly through the
       three supplies
   * - iq and i_down
     - the wake bench's settled tail, and the idd bench's EN high and EN low, at the corner's supply
     - means

The bench then runs the model in the same fixture: IREF and VREF held at the trimmed codes at 0, 27 and
70 C at every supply, the wake-ups and the supply currents. It prints every point beside its transistor
figure, and ``model.iref_err_pct``, the largest IREF difference, which the row model_iref holds to 2%.

Results
-------

From the model bench at commit fc75a6e (``signoff sim signoff/cuarta.toml model --corner tt,ss,ff``, run
beside the whole sign-off run of that commit, whose own model bench could not import scipy), on the
extracted core and the schematics of the other blocks. Its
wake-ups run with the wake bench's 100 ns step and reltol of 1e-5:

.. list-table:: Model against transistors
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - IREF, largest difference (model_iref)
     - 0.033%
     - 0.043%
     - 0.028%
   * - VREF, largest difference
     - 0.009%
     - 0.006%
     - 0.017%
   * - Largest residual of the trim weights
     - 0.0005%
     - 0.0005%
     - 0.0005%
   * - Wake-up time, largest difference over both outputs, ranges and supplies
     - 0.02 us
     - 0.01 us
     - 0.02 us
   * - Fitted tau_vref and tau_iref at 1.8 V
     - 2.82 and 2.46 us
     - 3.92 and 3.68 us
     - 2.82 and 2.50 us

The trim law is linear in the units to four decimal places, so the code fit is exact to rounding. The
remaining IREF difference is the part of the temperature and supply dependence that the quadratic in dT
and the linear term in dV leave.

What the model leaves out
-------------------------

The model reproduces each output's settling time at the three supplies, not the shape of the wake-up. The
transistors overshoot at 1.8 V and above (VREF up to 1.13 times its final value at ss and 1.8 V) and
approach from below at 1.62 V, and the model rises monotonically at every supply. Between the three
supplies the time constant is interpolated by its exponent, which the runs do not check. The supply
currents have no supply term, and the wake time constants no temperature term, since each corner fixes
both. The model has no mismatch, no supply rejection beyond the static vref_vdd and iref_vdd terms, no
recovery after a supply step and no start-up below 1.2 V.

Records
-------

Both records run on the card that ``make fit CORNER=...`` fits with the model bench, and each prints its
figures as ``name = value``:

    make trim-map CORNER=tt
    make duty CORNER=tt

``trim-map`` sweeps all 32 codes in both ranges at 0 to 70 C in steps of 10 C and at 1.62, 1.7, 1.8, 1.88
and 1.95 V (2,560 points, written to ``build/records/trim_map_CORNER/trim_map.csv``), chooses each range's
code at 27 C and 1.8 V as the trim bench does, and reports the chosen code's worst error over the map and the
largest step between neighbouring codes anywhere on it. ``duty`` runs 100 EN cycles with EN high for
50 us at periods of 100 us, 1 ms and 10 ms (4 uA range, code 16, 1.8 V, 27 C), and reports the average
supply current, including the delivered IREF and the pin buffers, and the slowest wake-up of the 100. The
duty run takes the card's wake-up and supply currents as fitted at the corner's own temperature, since
they have no temperature term.

Both ran at commit 9320f92 as ``make trim-map duty CORNER=CORNER`` for tt, ss and ff, each on the card
fitted by its own model bench run (model, fitted to the extracted core and the other blocks' schematics):

.. list-table:: Trim map, 32 codes, both ranges, 0 to 70 C, 1.62 to 1.95 V
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Code chosen at 27 C and 1.8 V, 1 uA and 4 uA
     - 14, 14
     - 23, 23
     - 4, 4
   * - IREF at code 16, 27 C, 1.8 V, over nominal, 1 uA and 4 uA
     - 1.035, 1.027
     - 0.917, 0.910
     - 1.204, 1.195
   * - Worst error of the chosen code over the map, 1 uA
     - 0.86% (40 C, 1.95 V)
     - 0.81% (40 C, 1.95 V)
     - 0.67% (60 C, 1.95 V)
   * - Worst error of the chosen code over the map, 4 uA
     - 0.74% (0 C, 1.62 V)
     - 0.80% (0 C, 1.62 V)
     - 1.01% (0 C, 1.62 V)
   * - Code 0 over nominal, across the map
     - 0.794 to 0.807
     - 0.703 to 0.715
     - 0.924 to 0.940
   * - Code 31 over nominal, across the map
     - 1.234 to 1.254
     - 1.092 to 1.110
     - 1.435 to 1.460
   * - Largest step between neighbouring codes
     - 1.785% (code 0 to 1)
     - 1.785% (code 0 to 1)
     - 1.785% (code 0 to 1)

In the 1 uA range the worst error lies at 40 C or 60 C, between the trim bench's temperatures, and at tt it
is 0.86% against the 0.81% that the bench's nine points give. Every error stays below 1.1%, so the finer
grid does not move the trimmed IREF near its 5% limit.

.. list-table:: Duty-cycled operation, 100 cycles of 50 us with EN high, 4 uA range, code 16, 1.8 V
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Average supply current, period 100 us
     - 11.55 uA
     - 10.22 uA
     - 13.42 uA
   * - Average supply current, period 1 ms
     - 1.156 uA
     - 1.022 uA
     - 1.345 uA
   * - Average supply current, period 10 ms
     - 116 nA
     - 103 nA
     - 137 nA
   * - Slowest wake-up of the 100, VREF and IREF
     - 5.61 and 5.87 us
     - 19.33 and 15.71 us
     - 4.98 and 6.01 us

The records were made on the cards of commit 9320f92, whose wake-up time constants were fitted to the
wake bench's old 50 ns step at the default tolerance, so the slowest wake-up above is that step's figure.
The wake bench now reads 13.01 and 9.65 us at tt, 18.05 and 14.43 us at ss and 12.98 and 9.78 us at ff (1.8 V,
whole sign-off run at fc75a6e). The records were not run again on the new cards. The trim map uses no wake-up figure.

The wake-up is the same in every cycle to 0.001 us, because 50 us with EN low puts the model fully to
sleep. The average current is the awake current (IREF plus the supply current less IREF) times the duty, plus
the power-down current of the card.
