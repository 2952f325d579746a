Design review
=============

The plan of the macro was read by reviewers who had only the requirements and the plan. They worked
concrete cases by hand and reported faults they could show. The table keeps each finding with its
severity, what was done about it and the test or run that now covers it. A second reading of the plan
later added R1. Where a covering row is still open, ``signoff/pending`` says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - DR1
     - With VREF taken from the top of R4 on tap y, a load current at VREF moved the loop's balance. At tt
       the DC resistance at VREF came out near -4.7 Mohm, so the 5 pF load made a right-half-plane pole or a
       40 us settling mode.
     - high
     - VREF is read out by the follower MN3, which copies x onto xr. Its own branch of m I flows through R4
       into xr, so the 5 pF sits outside the core loop and both taps get their full s I.
     - ``stab`` (loop_ringing) and ``wake`` (wake_vref, wake_iref) with the 5 pF MIM load, every corner
   * - DR2
     - Supply ripple reached VREF through the tap comparison. With copies of about 105 V early voltage and
       MN2's drain riding on vp, PSRR at 1 kHz and 1.62 V came to about 22 dB.
     - high
     - s cut to 0.5, every PMOS copy and MP_y the same self-cascode unit, MN1 to MN3 each under an NMOS
       cascode biased from vc so MN1 and MN2 see one drain voltage, and every copy whose drain moves with the
       supply under a PMOS cascode on vpc. The self-cascode alone reached about 400 V, short of what the loop
       needs (``doc/failures.rst``).
     - ``psrr`` (psrr_1k) at every corner, the supply points of ``trim``, ``vtc``
   * - DR3
     - At s = 2 a 1% copy error moved I by -17% to +23% and resistor pair errors by 10%, beyond the 32 codes.
     - high
     - s = 0.5, MN1 and MN2 of 300 um2 each, resistor strings of one unit segment, and a base of 56 LSB so the
       codes reach 0.78 to 1.21 times nominal.
     - ``trim`` with 20 mismatch samples (iref_trimmed_mismatch), iref_untrimmed reports the spread
   * - DR4
     - A dead core passed rows. At zero current iq_active read a few nA and PSRR read high.
     - high
     - Every bench checks VREF (0.8 to 1.2 V) and the supply current less IREF (4 to 40 uA) before it prints a
       figure, and prints none otherwise. Operating points come from transients.
     - the planted fault ``startup_undriven`` (the start-up's pull-down never driven), caught by iq_active
   * - DR5
     - The core loop is regenerative at DC and need not cross unity, so a phase margin can pass a bad loop.
     - medium
     - The row is the ringing after a small current step into vp with both outputs loaded. Tian's return
       ratio is printed beside it and the bench prints no figure when its DC value reaches 1.
     - ``stab`` (loop_ringing); ``tests/test_post.py`` checks the return ratio on a loop of known gain
   * - DR6
     - A start-up that lets go as soon as some current flows can leave the core in its dead zone.
     - medium
     - A level-sensitive start-up with hysteresis that engages again when the current collapses.
     - ``start`` (startup, startup_mismatch on 20 samples)
   * - DR7
     - The stretch wake-up needed a smaller R4, which pushed the core current and the total past 24 uA.
     - medium
     - VREF has its own branch, so m sets R4 without moving I. The wake line is the ss figure.
     - ``wake`` at three supplies per corner; the stretch rows are printed
   * - DR8
     - The Iref error budget did not add up and had no line for the range ratio or the load voltage.
     - medium
     - One code per range, the array's output resistance in the budget.
     - ``trim`` (iref_trimmed, iref_tc_1u, iref_tc_4u)
   * - DR9
     - Relaunching ngspice for every trim code would cost about 37 minutes of CI.
     - medium
     - The trim bench runs one ngspice session per corner or sample. Codes, supplies and ranges are stepped
       inside five transients of that session, so a whole trim run takes about a minute at tt.
     - the CI wall time that ``.ci/run`` prints
   * - DR10
     - A base of 54 LSB gives a largest step of 1.852%, above the 1.85% it was meant to stay under.
     - low
     - N0 = 56, a largest step of 1.79%.
     - ``trim`` (trim_step)
   * - DR11
     - res_high_po's heads carry no TC, so the plan's ratios gave about 111 ppm/C on Iref.
     - low
     - The ``restc`` deck measures the drawn segment shape and the ratios follow its figure.
     - ``make restc``, recorded in ``doc/restc.rst``; iref_tc_1u and iref_tc_4u
   * - R1
     - With both PNPs off the strings balance at low current, and mismatch can make that state stable
       (about 0.33 uA for a 0.2% R3 error and a 0.2 mV offset). A start-up that re-arms below it leaves the core
       there, and a supply step from 1.95 to 1.62 V can end there.
     - high
     - The start-up's release and re-arm levels are set by a PNP's VEB over a poly string, so they track the
       PNP-off edge. Measured on the core (``doc/startup.rst``): release 0.82 to 0.90 uA and re-arm 0.73 to
       0.80 uA, against PNP-off tops of 0.37 to 0.46 uA and working currents of 1.18 to 1.54 uA at tt, ss and ff.
     - ``start``: partial states, the supply step and EN toggled at every corner and on 20 mismatch samples
       (startup, startup_mismatch). The forced-mismatch starts from 0.1 to 0.6 uA run by hand in
       ``benches/blocks/startup_block.sp`` and are listed in ``signoff/pending``.
