Design review
=============

The plan of the macro was read by reviewers who had only the requirements and the plan. They worked concrete
cases by hand and reported faults they could show. The table keeps each finding with its severity, what was
done about it and the test or run that now covers it. A second reading of the plan later added R1,
the review of the revised core loop added DR12 to DR16, the review of the drawn core and its wake-up added
W1 to W11, the review of the six attempts on the wake-up added W12 to W21, and wake-up and re-wake runs at
every temperature added T1 and T2. Where a covering row is still open, ``signoff/pending`` says so.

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
     - The row is the ringing of the gain node g after a small current step out of vp with both outputs
       loaded. Since the loop has gain (DR12 to DR16) it is a negative-feedback loop, and Tian's return ratio at
       the g/gate break gives its DC gain, crossover and unwrapped margin beside the ringing.
     - ``stab`` (loop_ringing, and the project's rows loop_gain and loop_phase_margin) at every corner;
       ``tests/test_measure.py`` checks the margins on loops of known poles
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
       PNP-off edge. With the gain loop the start-up also ties g to a replica of MG while it pulls, so the
       loop leaves the PNP-off range from its working level. The levels measured again on the new loop are in
       ``doc/startup.rst``.
     - ``start``: partial states, the supply step and EN toggled at every corner and on 20 mismatch samples
       (startup, startup_mismatch). ``forced``: the review's mismatch forced on the core as simulated
       (extracted or schematic), with MN2 0.2 mV stronger and weaker, EN from zero and starts from 0.1 to
       0.6 uA, at every corner (startup_forced_mismatch).
   * - DR12
     - With g on MN1's drain the x copy's increment reaches g at once while MN1's cancelling increment comes
       through vn, so above the vn pole the loop's sign flips: a right-half-plane zero near 30 to 40 kHz.
     - high
     - g is MN2's drain against the y copy, so the copy's fast increment and MN2's delayed one push g the same
       way, and MG with an NMOS mirror into vp's diode keeps the sign. The simulation then showed a second
       effect: the PNPs' transit time (about 1 us) delays the taps, which left a doublet near 30 kHz. A
       300 kohm filter on the tap copies' gate line takes it out (``doc/failures.rst``).
     - ``stab`` at every corner (loop_gain, loop_phase_margin, loop_ringing); wake_vref, wake_iref
   * - DR13
     - At the matched sizes vp carries 24 to 30 pF, and MPD at 1.5 uA puts the vp pole at 50 to 60 kHz.
     - high
     - s = 0.25, so only the x and y copies are large (288 um2 each, three W 6 L 16 in series); every other
       unit is W 4 L 16 with a W 8 L 1 cascode, and MPD is four units (2I). The loop's crossover sits at
       126 to 210 kHz with 72 to 90 degrees of margin (``stab``, tt, schematic runs while designing).
     - ``stab`` (crossover and margin printed at every corner), wake, iref_trimmed_mismatch
   * - DR14
     - The gain node starts far from its working level: power-down holds g at a rail and the start-up's
       current flows in MPD, so g needs tens of us and the start-up chatters.
     - high
     - While it pulls, the start-up ties g to a replica of MG carrying its pull current, pre-charges vn,
       pulls vpc down so that the cascodes conduct, and shorts the copies' filter. Power-down parks g at VDD.
       The sense copy is cascoded on vpc, so it releases only once the core's branches carry current.
       The two limited stacks take their gate from a buffer of the pull, which moved the release and
       brought the worst VREF wake-up of the sign-off corners under 20 us (``doc/failures.rst``).
     - ``start`` (every case, every corner, 20 samples) and ``wake``
   * - DR15
     - The untrimmed spread did not fit the trim span at ss: the budget left out the trim path, branch a
       against b and the MN1 to MN2 offset, and the crossings widen the span the codes must cover.
     - medium
     - The missing lines are in the budget, MN1 and MN2 are 300 um2 each, the nominal code is centred
       between the low and high resistor corners, and the untrimmed spread is a row of its own.
     - iref_trimmed_mismatch at tt, ss and ff; iref_untrimmed_sigma and vref_untrimmed_sigma (20 samples at
       tt); the crossings run (``doc/crossings.rst``)
   * - DR16
     - With gain the DC return ratio is large and positive, so a guard that stops at a regenerative ratio
       of 1 checks neither gain nor margin.
     - low
     - The break is at MG's gate, where the loop is one-way. Tian's T is positive for negative feedback,
       the bench prints no figure when 1 + T at DC is 0 or less or T at DC is below 10, and otherwise prints the
       DC gain, the crossover and the margin of the unwrapped phase at the worst of its unity crossings (a
       resonance can lift the magnitude above 1 again after the first).
     - ``stab`` at every corner; ``tests/test_measure.py`` (loop_margins)
   * - W1
     - The wake bench's 50 ns step did not resolve the release. At tt and 1.8 V it read 5.6 us against 8.1
       us at 10 ns, so the datasheet's typical was the step's figure.
     - high
     - The step is a parameter of the wake decks, and the relative tolerance is set in them, because at
       ngspice's default tolerance the settling time wanders by several percent whatever the step. The step
       is the largest at which halving it moves no wake figure by more than 2% at the nine points.
     - ``make wake-step``, recorded in ``doc/failures.rst`` (The wake bench's step); the convergence
       section of ``doc/wake.rst``
   * - W2
     - The wake-up fails on mismatch. At ss and 1.8 V, 6 of 20 samples took 20 us or more.
     - high
     - The wake-up's mismatch rows run 20 samples at ss and every supply. The core that removes the slow mode
       is not in the macro. Six attempts are in ``doc/failures.rst`` (The slow mode, by hand and in four
       attempts, and the entries after it). The fifth removes the slow mode in small signal, and the sixth,
       built and run through the sign-off, read 21.1 us here (not checked at half the step) but failed other
       rows.
     - wake_vref_mismatch, wake_iref_mismatch (open in ``signoff/pending``)
   * - W3
     - The release over-drives the core. At ss and 1.95 V VREF peaked at 1.65 times its final value and
       IREF at 2.4 times.
     - high
     - A project row holds VREF's peak during the wake-up to 1.10 of its final value.
     - wake_vref_peak at every corner and supply (open in ``signoff/pending`` while today's core misses it)
   * - W4
     - A short sleep wakes slower than a long one (11 to 16 us at tt after EN was low for 0.3 to 10 us,
       against 7.7 us for the first wake-up).
     - medium
     - A short bench wakes the macro again after EN was low for 0.3, 1, 3 and 10 us, with a project row at
       the wake limit.
     - rewake at every corner and supply
   * - W5
     - ``make typical`` failed on a fresh clone, because nothing built the core's GDS or the compiled model
       first.
     - medium
     - ``typical`` and ``sim`` build what they need.
     - a fresh clone's ``make typical`` before each landing
   * - W6
     - A larger copy fraction does not speed the slow mode, because vn sees gm1 / (1 + gm1 R_x) through
       tap x's resistance.
     - medium
     - s stays at 0.25. The slow mode was worked out again by hand with the tap resistance, and set beside
       the simulated tail and its sensitivities to the capacitance on vn and at g.
     - ``doc/failures.rst`` (The slow mode, by hand and in four attempts); ``stab`` prints the kick's tail
       (slow_tau_us) beside the loop's margins; ``make wake-split``
   * - W7
     - The wake budget added parallel terms. The release error (35 to 54%), the slow mode, VREF's node and
       the fast loop act in series.
     - medium
     - The budget is a cascade, release time plus the slow mode's time constant times ln of its release
       error over 1%, plus the other time constants. ``doc/wake.rst`` sets this estimate beside the settling
       time at the nine points.
     - ``make wake-split``; wake at every corner and supply and the mismatch rows
   * - W8
     - A larger s breaks the spread, the trim span and PSRR.
     - medium
     - s stays at 0.25.
     - iref_untrimmed_sigma on 20 samples and ``make spread`` on 100; iref_trimmed_mismatch at ff; psrr_1k
   * - W9
     - A lower-current readout makes VREF's node the slowest pole.
     - low
     - The readout keeps its current (m = 3.5).
     - wake at ss
   * - W10
     - MN3 on a gate line of its own loses x's slope in VREF, or delays VREF.
     - low
     - MN3 stays on vn.
     - vref_tc, wake
   * - W11
     - The release, not the slow mode, sets the worst wake-up. With the tap devices at a quarter of their
       area the kick's tail fell but the wake-up did not, because the release over-drove the core harder.
     - high
     - The wake-up's parts are recorded at the nine points, so that a revised core and start-up can be set
       beside today's. The candidate core of ``doc/failures.rst`` confirms it: its tail is 1 to 1.7 us, and
       its wake-up is set by the release.
     - wake_vref_peak; ``make wake-split`` (``doc/wake.rst``)
   * - W12
     - The follower core lost its supply rejection at ff to headroom: 27.3 dB at ff, 70 C and 1.62 V, because
       d1h rose to 1.02 V and left the x copy's cascode in triode.
     - high
     - In the seventh attempt a native XLV puts d1h 0.05 to 0.15 V below g, MG at L 8 keeps the y copy's
       cascode in saturation, and the PMOS cascodes are W 12 L 2. That reads 47.3 dB at ff on the schematic.
       The attempt is not in the macro, whose old core reads 43.7 dB on its extracted layout.
     - psrr_1k at every corner; the headroom table in ``doc/failures.rst`` (the follower's seventh attempt)
   * - W13
     - The follower's start-up could hold the core for good (3 of 100 samples at tt and 1.8 V).
     - high
     - The wake bench records the start-up's pull at its end, and ``make wake-hundred`` counts samples whose
       pull still holds or whose core is out of its working state. On the macro's core at tt and 1.8 V it
       found none of 100 holding. The seventh attempt's start-up decides through Schmitt inverters and a
       release latch that lets go once, with a timer for a core that never locks. On its own core none of
       100 samples held at tt and 1.8 V (schematic). That attempt is not in the macro.
     - ``make wake-hundred`` (recorded in ``doc/wake.rst``)
   * - W14
     - The old core cannot meet the wake-up over mismatch (22 of 120 runs over 20 us at ss).
     - high
     - Open. The seventh attempt, meant to replace the core, is not in the macro (``doc/failures.rst``).
     - wake_vref_mismatch, wake_iref_mismatch (open in ``signoff/pending``)
   * - W15
     - The follower core's spread was 3.0% for IREF and 2.96% for VREF.
     - high
     - Each device group's share was found first. The x and y tap copies dominate both, and MN3's sink,
       whose bias error the old core shares, dominates the rest of VREF's. Larger taps with a matched sink
       gave 1.90% and 1.58% on the schematic. Not in the macro, which keeps 2.43% and 2.33%.
     - iref_untrimmed_sigma, vref_untrimmed_sigma; ``make spread``; the share table in ``doc/failures.rst``
   * - W16
     - The follower core's gain node needed 1 pF against a limit cycle at ff.
     - medium
     - g keeps 1 pF. The seventh core's extracted layout settles in the core's TC bench at tt, ss and ff, but
       an earlier cut of it (XLV native at W 4 L 1, MG at L 4) still cycled at ff with 1 pF and 0.65 pF.
     - core_vref_tc (the core's TC bench starts the core away from its working point) at every corner
   * - W17
     - A lock comparison at about 2 sigma lets samples hold.
     - high
     - In the seventh attempt the lock compares MF with a quarter-width replica whose drain sits on VSS
       like MF's, through a differential pair. Locked, the replica's source sits 45 to 54 mV below vn on the
       schematic, about 7 sigma of the three devices' mismatch by hand from the kit's constants, and a
       latch takes the decision. Not in the macro.
     - ``make wake-hundred``; the start-up's levels in ``doc/startup.rst``
   * - W18
     - A headroom rule alone passes a core that fails PSRR.
     - medium
     - The ripple is budgeted per path by feeding each group of copies from a quiet supply with its VSG
       kept. On the seventh core at ff the core reads 50.5 dB with the x copy quiet and 54.7 dB with the
       VREF copies quiet, so the x copy's path meets 52 dB and the VREF copies' path does not.
     - psrr_1k; the substitution record in ``doc/failures.rst`` (the follower's seventh attempt)
   * - W19
     - The release's pull follows VDD, so the wake-up cascade does not close at ss, 0 C and 1.62 V.
     - high
     - The seventh attempt's pull is VEB over a poly resistor through a replica of MG, so it no longer
       follows VDD, and its nine points woke in 2.1 to 12.1 us on the schematic (not checked at half the step). ff at 70 C stays the
       slowest, because VEB over R falls with temperature and the pull holds the core about 24% low there.
       Not in the macro, and it fails the start bench from partial core currents and a 1 ms supply ramp.
     - wake at every corner and supply; ``make wake-split``
   * - W20
     - No bench measured the follower loop.
     - high
     - The seventh attempt's stab bench breaks the follower loop at XLV's gate (Tian's method in a copy of
       the run), and found 24 to 39 degrees. The margin is now taken at the worst of several unity
       crossings, because a resonance lifted this loop's gain above 1 again. The old core has no follower
       loop, so the macro's stab bench keeps its one break.
     - ``tests/test_measure.py`` (loop_margins); the follower's margins in ``doc/failures.rst``
   * - W21
     - The active-current budget was stale.
     - low
     - The seventh core draws 21.2 uA from the supply, IREF included, at tt and 1.62 V in the 1 uA range
       with the sixth attempt's start-up (the psrr bench's record, schematic), against a limit of 24 uA.
       Its start-up draws 0.28 uA after the release. The macro's old core draws 19.27 uA.
     - iq_active
   * - T1
     - Warm wake-ups let go early (tt, 70 C, 1.8 V: 26.2 us), because I/4 outran the start-up's I/16 reference.
     - high
     - Reference copy at I/4 and M2 at W 2.
     - wake_vref_temperature, wake_iref_temperature
   * - T2
     - vn's pre-charge from VDD over-drove the core at 1.95 V and fell short at 1.62 V (24.6 us; re-wakes 21.2 us when warm).
     - high
     - vn pre-charged by a follower from a replica of its level.
     - rewake_temperature, wake_vref_temperature
