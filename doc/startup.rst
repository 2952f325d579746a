Start-up and power-down
=======================

The core has a zero-current state, and with both PNPs off its two resistor strings also balance at
low current, where the loop neither grows nor dies. ``cuarta_startup`` holds the core at a current of its
own while vn comes up, lets go once vn is locked, and from then on only watches I, so that it can start a
core that died with EN high. ``cuarta_pd`` buffers EN, parks every bias line in power-down and isolates
IREF.

The cell described here is the seventh attempt's, drawn for the follower core. The sixth attempt's cell
compared a W 4 L 1 slice of MF with I/8 at about two sigma, decided on an inverter that could rest at
mid-rail, and took its pull from L 12 chains whose current followed VDD (design review W13, W17 and W19).
What failed on the way to this one is in the design failure notes.

How it pulls
------------

While ``pull`` is high, g is tied through a transmission gate to ``grep``, the drain of MGR, a replica of
the core's MG (W 4 L 4 lvt). MGR carries the pull current I_p, so MG carries it too, and the core runs at
I = I_p with g at MG's level for that current. I_p is VEB over RP, five res_high_po segments of the
start-up's kind (about 0.5 Mohm). MP (W 64 L 2 lvt) draws it through MGR, its gate is one VGS of M1R above
a pnp_05v5 unit, and M1R is fed by a copy of MGR at I_p/16. So the pull is referenced like the core, by
a VEB and a res_high_po, and not by VDD. MP runs at a quarter of M1R's current density, which adds about
46 mV to the VEB across RP and puts I_p near the working current at tt. This self-biased loop of small
devices is up within a few hundred ns of EN. Its kick XK pulls ``grep`` down while ``gate_r`` is low, and
its inverter runs from ``pull``, so it draws nothing once the cell has let go.

While the pull is on, a copy of I_p/4 also pulls vpc down so that the core's cascodes conduct at once, and
a 2I copy of vp boosts vn until the first lock, as in the sixth attempt.

How it decides
--------------

The lock detector compares MF with its replica XLR at a quarter of its width (W 4 L 1 lvt, gate on d1l,
body on its source, drain on VSS like MF's), which carries I/8 from two I/16 copies of vp. Once vn is
locked MF carries I, twice XLR's current density, so XLR's source ``vr`` sits about n UT ln 2 (23 mV at
27 C) below vn. While vn slews up, d1l is high and ``vr`` sits above vn. A differential pair (W 4 L 2,
tail I/8) compares vn with ``vr``.

Four signals decide, each through a Schmitt inverter, so that none can rest between the rails:

- ``level``: the sixth attempt's sense comparison, an I/4 copy cascoded on vpc against VEB over RS, high
  once I is above the release level;
- ``lock``: the pair above;
- ``settled``: high about 1.5 us after the first lock (a copy of I_p/8 charging 0.16 pF), so that the core
  has settled under the pull before it is let go;
- ``timeout_b``: low once a copy of I_p/38 has charged 0.25 pF from EN.

The first lock is latched and ends the vn boost. ``pull`` is one node of a latch of two NOR gates, the
other being ``released``. It lets go once, when ``settled``, ``lock`` and ``level`` are all high or on the
timeout. Only EN low, or ``level`` falling while released (I below the re-arm level, a core that died with
EN high), sets it again. EN's clear of ``released`` comes through a delay of about 20 ns, so that ``pull``
rises first. Once released the pair, the replica, the reference loop and the timer carry nothing, and the
cell draws the sense branch and its I/16 reference only.

The level's hysteresis string RH is ten segments (two in the sixth attempt), shorted while the pull is on,
so the re-arm level sits about 30% below the release level.

Hand figures beside the schematic
---------------------------------

We worked out each loop and level by hand at the two worst corners before drawing it, and set the
schematic's figures beside them. The schematic figures come from hand decks made from the wake bench's run
folders (range 0, 100 ns, reltol 1e-5) on commit 9b83383 less XGU and XVRD, which act only after the
release: the state just before the release (decks s5_ss_1.62 and s5_ff_1.95), the timer alone with the
settle input grounded (decks t9_ss_1.62 and t9_ff_1.95).

.. list-table:: Hand and schematic figures at ss, 0 C, 1.62 V and ff, 70 C, 1.95 V
   :header-rows: 1

   * - Figure
     - ss hand
     - ss schematic
     - ff hand
     - ff schematic
   * - VEB plus MP's density offset across RP (V)
     - 0.712
     - 0.728
     - 0.583
     - 0.579
   * - MP's drain-source voltage, grep less that (V)
     - 0.10
     - 0.087
     - 0.77
     - 0.82
   * - Pull current over working current (hand), VREF error at a release from the settled pull (schematic)
     - 1.05
     - +1.2%
     - 0.78
     - -17.3%
   * - vn less vr with vn locked (mV)
     - 21
     - 54
     - 27
     - 45
   * - Pair device XMA's drain-source voltage (V)
     - 0.33
     - 0.22
     - 0.94
     - 0.70
   * - Settle delay, first lock to release (us)
     - 1.0
     - 1.65
     - 0.9
     - 1.50
   * - Timer, EN to release with no lock (us)
     - 6.5
     - 10.9
     - 7.9
     - 6.5

The loop signs, by hand: the reference loop MGR, M1R, MP is positive with a gain of about 2.3 UT / (I_p RP),
0.09, so it has one working state and the zero state, which the kick leaves. vn above vr lowers ``ca`` and
raises ``lk``, which is ``lock`` (the schematic shows ``lk`` at 1.61 and 1.92 V once locked). Both latches
are two inverting gates in a ring, so they regenerate.

Where the hand figures miss: at ss MP keeps only about 4 UT, at the edge of saturation, so I_p loses a
few percent at 1.62 V. The lock margin is about twice the hand figure at every corner (52 mV at tt), so the
comparison has more than the n UT ln 2 we counted on; we have not looked into why. The
timer's copy (W 0.42 L 16) does not follow its W/L ratio to MGR (W 4 L 4): at ss it carries about 60% of
the hand figure and at ff about 120%, so the timer runs 6.5 to 10.9 us. The hand figure for the pull at ff
is right, and it is the main fault left: VEB over RP falls by about a quarter from 0 to 70 C while the
core's working current is flat, so at ff the pull holds the core about 24% low.

Release and re-arm levels
-------------------------

The level comparison was read on its own: a DC sweep of vp on the sense branch of this cell (its devices
copied into a scratch deck with RH's switch driven from a source, vpc at VDD less 1.05 V, two core units as
the meter of I), with the sign-off corners' sections prepended, schematic. The release level is I where
``sense`` crosses half the supply with RH shorted, the re-arm level the same with RH in the string. The
working current and the PNP-off tops at tt come from part 1 of ``benches/blocks/startup_block.sp`` on this
commit (schematic, by hand); those at ss and ff are the sixth attempt's table, since the core did not
change.

.. list-table:: Levels of the level comparison (uA)
   :header-rows: 1

   * - Corner
     - Working I
     - Highest PNP-off top
     - Release, hand / schematic
     - Re-arm, hand / schematic
   * - tt, 27 C, 1.8 V
     - 1.42
     - 0.47
     - 0.84 / 0.834
     - 0.60 / 0.590
   * - ss, 0 C, 1.62 V
     - 1.25
     - 0.48
     - 0.81 / 0.865
     - 0.63 / 0.614
   * - ff, 70 C, 1.95 V
     - 1.65
     - 0.41
     - 0.76 / 0.753
     - 0.54 / 0.531

The hand release level is the sixth attempt's measured one, since that branch did not change; the hand
re-arm level is the release level times 26/36, the string's two lengths. The re-arm level lies 0.11 to
0.13 uA above the highest PNP-off top and about half the working current, so a core stuck below its working
range sets the pull again and a working one never does.

Part 2 of the block deck, which ramps vp past the whole cell over 2 ms, now stops the timer (otherwise the
pull lets go every 7 us on the way down); it was started at tt and stopped after six minutes, so it has
no figure on this cell.

The wake-up
-----------

The wake bench on the macro's schematic, at the nine corner and supply points (``signoff sim
signoff/cuarta.toml wake --corner tt,ss,ff --at vdd=1.62,1.8,1.95 --schematic``, this cell at commit
9b83383, the sixth attempt's at commit 200f982). Each cell gives VREF within 1% and IREF within 2% in us,
and VREF's peak over its final value; the two ranges agree within 0.2 us and 0.001.

.. list-table:: Wake-up, this start-up against the sixth attempt's (schematic)
   :header-rows: 1

   * - Point
     - VREF 1%
     - IREF 2%
     - Peak
     - Sixth attempt, VREF / IREF / peak
   * - tt, 1.62 V
     - 10.5
     - 8.0
     - 1.000
     - 15.8 / 13.2 / 1.000
   * - tt, 1.8 V
     - 3.1
     - 2.5
     - 1.002
     - 9.7 / 7.6 / 1.019
   * - tt, 1.95 V
     - 1.5
     - 2.4
     - 1.008
     - 12.6 / 10.0 / 1.105
   * - ss, 1.62 V
     - 5.1
     - 6.2
     - 1.007
     - 20.1 / 17.0 / 1.000
   * - ss, 1.8 V
     - 9.7
     - 7.1
     - 1.021
     - 11.4 / 8.0 / 1.000
   * - ss, 1.95 V
     - 10.4
     - 7.4
     - 1.045
     - 14.7 / 11.4 / 1.119
   * - ff, 1.62 V
     - 12.6
     - 10.5
     - 1.000
     - 16.0 / 14.0 / 1.000
   * - ff, 1.8 V
     - 11.2
     - 9.1
     - 1.000
     - 12.5 / 10.4 / 1.000
   * - ff, 1.95 V
     - 10.2
     - 8.1
     - 1.000
     - 5.3 / 3.9 / 1.001

Every point meets the 20 us rows and the peak row, and all but ff at 1.62 V the bar of 12 us. The times
still scatter with supply (1.5 to 10.5 us at tt), because the release comes 1.9 to 2.8 us after EN (hand decks s5), before
VREF's node has always settled under the pull, and what is left of its error then settles with the core's
tail of about 3 us.

Over mismatch, 100 samples at tt and 1.8 V (``signoff sim signoff/cuarta.toml wake --corner tt --at
vdd=1.8 --schematic --samples 100``, commit 9b83383, fixed seed), no sample held: every sample's supply
current at 40 to 42 us lies within its range's mismatch spread (19.0 to 22.8 uA in the 1 uA range, where a
held pull adds several uA), and 99 woke within 11.4 us for VREF (median 5.6 us) and 7.8 us for IREF, none
later than 12 us, with peaks up to 1.077. Sample 74 gave no figure: its VREF drifts to 1.18 V with the
start-up released and the core settled, a fault of the core's VREF readout that the sixth attempt's
start-up shows on the same sample (design failure notes). At ss and 1.62 V the same command was still running when this was written: of the
first 39 samples none held, 4 woke later than 12 us for VREF (the worst 13.9 us) and none later than 20 us.

Halving the step at the slowest point (``signoff sim signoff/cuarta.toml wake --corner ff --at vdd=1.62
--at wake_step=50n --schematic``) moved VREF's settling time by at most 0.005 us (12.580 and 12.593 us in
the two ranges at 100 ns, 12.582 and 12.598 at 50 ns) and IREF's by at most 0.01 us (10.498 and 10.529
against 10.488 and 10.520), and left the peak at 1.000.

The re-wake bench, run at one supply per corner only (``signoff sim signoff/cuarta.toml rewake`` at tt and
ff at 1.62 V and at ss at 1.95 V, schematic, commit 9b83383), gives at worst 11.5 us at tt, 11.0 us at ff
and 17.6 us at ss, the last after EN was low for 1 us and in the 1 uA range only (8.8 us in the 4 uA
range). That case was not looked into; the other six points were not run.


Review case and forced bench
----------------------------

Part 3 of ``benches/blocks/startup_block.sp`` (the start cases under the review's mismatch) and the
``forced`` bench were run on the sixth attempt's cell, not on this one. Both set ``sense`` and ``pull`` by
``.ic`` for their partial states. Here ``pull`` is a node of the release latch, so ``pull`` at 0 with
``sense`` high starts the cell released, and a core below the re-arm level then sets the pull again.


Power-down block
----------------

``cuarta_pd`` buffers EN with two inverters of L 1 um into ``en_buf`` and ``enb_buf``. PMOS devices of
L 2 um pull vp, g and vpt to VDD, and NMOS devices of L 1 um pull vn, vc, vsk, vnt and VREF to ground, all
when EN is low. With gain in the loop a leakage into vp is divided by that gain, but one into g is not:
g integrates the tap imbalance, so 1 nA into g shifts the taps by about 0.3 mV and I by about 1%. The
pull-up on g is therefore an L 2 um device like the one on vp. IREF leaves through an lvt transmission gate
(NMOS W 8, PMOS W 16, L 0.5), which drops 2.7 mV at 3.5 uA into the IREF load at ss, 0 C and 1.62 V
(IREF at 0.68 V).

The figures come from ``benches/blocks/pd_block.sp`` (schematic, by hand) on the first cut, before the
loop had gain, and were not run again on the present core. The sign-off figures of the present design
(power-down current, active current) are in the README.

.. list-table:: Power-down and leakage
   :header-rows: 1

   * - Figure
     - tt, 27 C, 1.8 V
     - ss, 0 C, 1.62 V
     - ff, 70 C, 1.95 V
   * - Macro supply current, EN low (nA)
     - 0.10
     - 0.08
     - 1.0
   * - cuarta_pd and cuarta_startup alone, EN low (nA)
     - 0.02
     - 0.02
     - 0.09
   * - Largest pull-device leakage into a line, EN high (pA)
     - 1.2
     - 1.2
     - 2.7
   * - Net leakage into vp, EN high (pA)
     - 0.2
     - 0.2
     - 0.7
   * - Macro supply current less IREF, EN high, 4 uA range (uA)
     - 12.2
     - 10.8
     - 14.1

Note that SPICE names are case-blind, so the buffered enable ports of ``cuarta_pd`` are named
``en_buf`` and ``enb_buf``. A port ``en`` next to ``EN`` would short the buffer's input to its output.
