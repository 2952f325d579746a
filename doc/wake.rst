Where the wake-up spends its time
=================================

The wake-up from EN runs through three parts in series. The start-up pulls the core's lines until its copy
of the core current I passes the release level, and then lets go. The fast loop catches up within one or
two microseconds, and what it leaves settles along the core's slow mode, the common mode of the tap
comparison on vn. As the plan's section "Wake-up" puts it, the wake-up is about the release time, plus the
slow mode's time constant times ln of its release error over 1%, plus the other time constants (VREF's node
and the fast loop, about 1 us each). This record gives each part at the nine corner and supply points, so
that a revised core can be set beside today's.

How it is measured
------------------

The ``split`` bench runs one wake-up in the 4 uA range at code 16, with EN rising at 2 us, for 62 us, with
a maximum step of 10 ns and a relative tolerance of 1e-4. It saves VREF, IREF, I, vn, g, vp and the
start-up's ``pull``. I is read from the trim block's feed copy, one core unit on vp, which stays a
schematic when the core is extracted. The ``kick`` bench repeats the stab bench's kick, 100 nA out of vp at
40 us, with VREF, g, vn and I saved. Neither bench has a row, and ``signoff run`` leaves a bench without a
row out and notes so. Both are run, and the table printed, by

    make wake-split

which runs ``signoff sim signoff/cuarta.toml split --corner tt,ss,ff --at vdd=1.62,1.8,1.95``, then
``signoff sim signoff/cuarta.toml kick --corner tt,ss,ff --at vdd=1.8``, then ``python3 -m cuarta.split
table`` on both run folders. It fails when a figure is missing at any point.

- The release is the last fall of ``pull`` through half the supply, timed from EN.
- The release errors of I and of vn are their values at the release against their final values.
- The peaks are the largest VREF and IREF after the release over their final values, each with its time
  from EN where it leaves the settling band. IREF also spikes at EN's edge, to 4.5 to 15 times its final
  value for about 10 ns, and that spike is left out.
- The settling times run from EN to VREF within 1% and to IREF within 2%, measured as the ``wake`` bench
  measures them.
- The tail's time constant comes from a straight-line fit of the logarithm of the error's magnitude from
  0.3% down to 0.03% of the final value, after the error's last change of sign. Above 0.3% the fast
  loop's ringing still shows at tt and ff at 1.8 V. The fit must stay within 20% of one exponential, or
  no figure is given.
- The slow error is VREF's tail fit taken back to the release, the slow mode's share of the release error.
  The estimate is the plan's sum built from it, the release time plus the tail's time constant times
  ln(slow error / 1%).
- The kick's tail is the same fit from 10% down to 1% of the largest excursion after the kick.

Today's core
------------

These figures come from ``make wake-split`` at commit fc75a6e. The core is the extracted netlist of its
layout (parasitics c), and the start-up, trim and power-down blocks are schematics. The split runs at the
sign-off corners' own temperatures. The wake-up over 0 to 70 C is in the datasheet. Halving the maximum step
to 5 ns (the split command of ``make wake-split`` with ``--at maxstep=5n``, commit fc75a6e) moved no figure of
the table below by more than 0.4%, except vn's release error where it is near zero: at ss and 1.95 V from
+0.02% to +0.05% and at tt and 1.8 V from -0.095% to -0.092%.

.. list-table:: The wake-up's parts, 4 uA range, code 16 (times from EN)
   :header-rows: 1

   * - Corner, supply
     - Release (us)
     - I at release (%)
     - vn at release (%)
     - VREF peak (at us)
     - IREF peak (at us)
     - VREF 1% (us)
     - IREF 2% (us)
     - Tail, VREF / IREF / I (us)
     - Slow error (%)
     - Estimate (us)
   * - tt, 1.62 V
     - 3.87
     - -27.2
     - -3.4
     - 1.061 (5.64)
     - 1.251 (5.47)
     - 6.85
     - 7.77
     - 5.07 / 5.05 / 5.05
     - -2.3
     - 8.18
   * - tt, 1.8 V
     - 2.49
     - -26.6
     - -0.1
     - 1.118 (4.32)
     - 1.309 (4.20)
     - 13.04
     - 9.69
     - 4.65 / 4.64 / 4.64
     - +9.7
     - 13.06
   * - tt, 1.95 V
     - 1.98
     - -17.7
     - -1.3
     - 1.085 (3.93)
     - 1.223 (3.78)
     - 13.99
     - 10.65
     - 4.67 / 4.66 / 4.66
     - +13.3
     - 14.05
   * - ss, 1.62 V
     - 5.40
     - -21.7
     - -3.5
     - 1.000
     - 1.045 (7.31)
     - 12.52
     - 9.61
     - 5.00 / 5.08 / 5.09
     - -3.1
     - 11.13
   * - ss, 1.8 V
     - 3.32
     - -15.1
     - +0.7
     - 1.125 (5.25)
     - 1.340 (5.06)
     - 18.11
     - 14.44
     - 4.79 / 4.78 / 4.78
     - +22.1
     - 18.14
   * - ss, 1.95 V
     - 2.41
     - -6.6
     - +0.0
     - 1.115 (4.43)
     - 1.294 (4.25)
     - 17.82
     - 14.15
     - 4.79 / 4.79 / 4.79
     - +25.1
     - 17.85
   * - ff, 1.62 V
     - 2.88
     - -42.6
     - -4.7
     - 1.000
     - 1.067 (4.70)
     - 16.64
     - 13.43
     - 4.79 / 4.80 / 4.80
     - -17.6
     - 16.61
   * - ff, 1.8 V
     - 2.13
     - -39.1
     - -4.1
     - 1.006
     - 1.114 (3.94)
     - 13.00
     - 9.78
     - 4.81 / 4.82 / 4.82
     - -9.5
     - 12.95
   * - ff, 1.95 V
     - 1.74
     - -33.7
     - -4.9
     - 1.000
     - 1.085 (3.57)
     - 11.86
     - 8.80
     - 4.82 / 4.83 / 4.83
     - -8.1
     - 11.80

.. list-table:: Tail after the 100 nA kick at 1.8 V (us)
   :header-rows: 1

   * - Corner
     - VREF
     - g
     - vn
     - I
   * - tt
     - 4.74
     - 4.68
     - 4.74
     - 4.77
   * - ss
     - 4.87
     - 4.83
     - 4.87
     - 4.90
   * - ff
     - 4.63
     - 4.58
     - 4.63
     - 4.66

What the runs show
------------------

The last part of every wake-up is one exponential. The tails of VREF, IREF and I agree within 0.09 us at
each point, 4.64 to 5.09 us over the nine points, and the kick gives about the same time constant at each
corner (4.63 to 4.87 us for VREF), so the wake-up ends on the small-signal slow mode.

The estimate from the slow error comes within 0.06 us of the settling time at seven of the nine points. At
tt and ss at 1.62 V the slow error is only -2.3% and -3.1%, so the fast parts of the wake-up count: the
estimate reads 8.2 us against 6.9 at tt and 11.1 us against 12.5 at ss.

The start-up lands vn within 5% of its level at every point (-4.9 to +0.7%), and what is left of the slow
error follows the supply. At 1.8 and 1.95 V, tt and ss, VREF overshoots after the release (1.09 to 1.13
times its final value) and the slow error is +10 to +25%, although vn is within 1.3% and I is 7 to 27%
short, because g leaves the MG replica, whose current grows with the supply, and the fast loop carries I
past its working value. At ff I is 34 to 43% short at the release and VREF comes from below with a slow
error of -8 to -18%.

Convergence
-----------

Halving the maximum step from 10 to 5 ns at tt and 1.8 V moved the release by 0.02%, the VREF and IREF
settling times by 0.55% and 0.36% and the tail by 0.1%. At ss and 1.62 V the same moved the release by
0.01% and the settling times by 0.69% and 0.25% (``signoff sim signoff/cuarta.toml split --corner tt --at
tol=1e-3,1e-4 --at maxstep=10n,5n`` and ``signoff sim signoff/cuarta.toml split --corner ss --at vdd=1.62
--at maxstep=10n,5n``, commit 95a696b, extracted core).

The tolerance matters more than the step. At the default relative tolerance of 1e-3 the VREF settling
time at tt and 1.8 V read 8.11, 8.50, 8.83 and 8.61 us at steps of 10, 5, 2.5 and 1.25 ns, and the slow
error 2.5, 3.0, 3.3 and 3.1%. At 1e-4 it reads 8.08 and 8.12 us at 10 and 5 ns, and at 1e-5 and 10 ns 8.10
us (the tt command with ``--at tol=1e-3 --at maxstep=2.5n,1.25n`` and with ``--at tol=1e-5``). The slow
mode's share of the release is a few millivolts on vn, not many times the default tolerance on a 0.76 V
node, so the settling time wanders with it. Both benches therefore set 1e-4.

Over 100 mismatch samples
-------------------------

Twenty samples cannot see a failure of a few percent, so ``make wake-hundred`` wakes the macro over 100
mismatch samples at one corner and supply and counts the bad ones. A sample is holding when the start-up's
pull still sits above a tenth of the supply at the end of the run, not working when VREF or the core's
supply current is out of its window, and late when its VREF or IREF wake-up in either range passes 12 or
20 us. A sample whose records or figures can't be read fails the target.

On the macro as it stands (extracted core, tt, 1.8 V, wake bench at 100 ns and reltol 1e-5, ``make
wake-hundred JOBS=5`` at commit fc75a6e, about 15 minutes on five cores beside other runs) no sample held
and none was out of its working state. Sixty-seven woke later than 12 us and one later than 20 us, sample
28, whose VREF took 20.71 us in the 4 uA range with a peak of 1.057. VREF at the end of the runs lay
between 0.863 and 0.970 V. Sample 28 run again by hand at a 50 ns step, with signoff's start-up file, read
20.71 us again (0.01% apart), and its IREF wake-up moved by 0.08%. The start-up before the follower
pre-charge (commit 766a550) gave 35 samples later than 12 us and sample 28 at 21.71 us: the follower
lengthened the typical wake-up and shortened the worst (the design failure notes).

A core without the slow mode
----------------------------

The design failure notes describe a candidate core in which vn is driven by a follower, so that vn's charge
no longer passes through tap x, and a start-up that holds its pull until vn is locked. Its kick's tail is
1.3 to 1.7 us (scratch decks, not checked at half the step), and its wake-up at the nine points is 7.2 to 13.4 us for VREF with a peak of 1.07 at most
(bench ``candidate``, schematic, commit c561704). It no longer ends on one exponential, so ``make
wake-split``'s tail fit refuses it, and the wake bench's settling times are the figures to compare. What
is left of its wake-up is the release itself, 3 to 5 us after EN, and the recovery from a release 20 to 40%
below the working current at 1.62 V.
Its VREF TC is 99 to 730 ppm/C, from MN1's drain near triode rather than from the resistor ratios. A
version with MN1's drain matched to MN2's was built into the macro and run through the whole sign-off (commit
91ce6e0). Its kick's tail is 2.7 to 3.4 us (stab's ``slow_tau_us``, extracted core, not checked at half the step), since its gain node needs 1 pF to stay
out of a limit cycle, and it failed other rows (design failure notes).
