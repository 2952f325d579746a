Crossings of the ranges
=======================

The sign-off corners pair the slow process with low temperature, low supply and high resistors, and the
fast one with high temperature, high supply and low resistors. The specification's ranges also allow the
crossings below, where the passives move against the transistors or the supply against the temperature.
Each block's shortest bench ran once at each of them, outside CI, on the extracted core and the schematic
of the other three blocks. The corners are in ``doc/crossings/crossings.toml``, which takes the benches of
``signoff/cuarta.toml`` and has no rows of its own, and each figure came from

    signoff sim doc/crossings/crossings.toml BENCH --corner CORNER

with BENCH one of func, wake, stab, idd and trim.

.. list-table:: Crossings (extracted core)
   :header-rows: 1

   * - Figure
     - ff, 70 C, 1.62 V, low R and C
     - ss, 0 C, 1.62 V, low R and C
     - ff, 70 C, 1.62 V, high R and C
     - ss, 0 C, 1.95 V, high R and C
   * - VREF after wake-up (V)
     - 0.910
     - 0.910
     - 0.909
     - 0.910
   * - IREF at code 16, 4 uA range, from nominal (%)
     - +23.1
     - +24.0
     - -7.5
     - -6.4
   * - IREF after the 27 C trim, worst over supply and temperature (%)
     - 1.46
     - 1.05
     - 1.28
     - 1.15
   * - IREF TC after trim, 1 uA / 4 uA (ppm/C)
     - 79 / 74
     - 52 / 56
     - 80 / 72
     - 52 / 56
   * - Largest trim step (%)
     - 1.79
     - 1.79
     - 1.79
     - 1.79
   * - EN to VREF within 1% (us), start-up of commit fcb9edd
     - 17.7
     - 12.3
     - 24.1
     - 19.0
   * - EN to IREF within 2% (us), start-up of commit fcb9edd
     - 14.5
     - 9.7
     - 19.6
     - 15.4
   * - EN to VREF within 1% (us), earlier start-up
     - 17.0
     - 16.6
     - 22.7
     - 19.96
   * - EN to IREF within 2% (us), earlier start-up
     - 14.1
     - 14.4
     - 18.4
     - 16.6
   * - Loop gain, crossover (kHz), phase margin (deg)
     - 134, 186, 74
     - 2506, 267, 68
     - 149, 134, 81
     - 3047, 196, 73
   * - Ringing after the kick (%)
     - 0.0006
     - 0.0002
     - 0.004
     - 0.001
   * - Active current less IREF (uA)
     - 21.8
     - 22.1
     - 16.3
     - 16.6
   * - Power-down current (nA)
     - 2.7
     - 0.37
     - 2.7
     - 0.40

Every block works at every crossing, and every row that applies is met except the wake-up of VREF at ff,
70 C, 1.62 V with high resistors and capacitors (22.7 us against 20, and 24.1 us with the start-up's
buffered pull of commit fcb9edd). There the core approaches its working point from below, and the last 10%
of I takes about 20 us, the slow mode of vn described in ``doc/failures.rst``. That case is listed in
``signoff/pending``. The start-up change of commit fcb9edd acts only while the start-up pulls, so only the
wake rows were run again after it (``signoff sim doc/crossings/crossings.toml wake --corner CORNER`` for
each of the four); every other figure here comes from the earlier runs. The untrimmed IREF spans
-7.5% to +24% over the crossings, which the codes (0.78 to 1.21 of code 16) still cover, but only with 2.6%
to spare at the low-resistance corners. These runs were made with the first trim array, whose code 16 sat
6% above nominal at tt. The trim array was then resized (``doc/trim.rst``) and its code 16 moved to 3% above
nominal. Scaled from these runs, that puts the low- and high-resistance crossings near +21% and -10% and leaves 5 to 8% of the
span on each side. The crossings were not run again after that change.

The wake bench was later given a 100 ns step and a relative tolerance of 1e-5, since its old 50 ns step at
the default tolerance read some wake-ups several microseconds low. With the start-up of commit fc75a6e,
whose vn pre-charge is a follower from a replica of vn's level (``signoff sim doc/crossings/crossings.toml
wake`` at that commit, extracted core), VREF within 1% takes 16.6, 15.7, 18.0 and 17.8 us and IREF within
2% 13.4, 13.2, 13.4 and 14.1 us at ff hot with low supply, ss cold with low resistors, ff hot with high
resistors and ss cold with high supply. Halving the step moved the ff case with high resistors and the ss
case with high supply by 0.02% at most, and the other two were not run at half the step. VREF peaks at 1.12
times its final value at ss cold with high supply and at 1.00 at the other three.
