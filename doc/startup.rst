Start-up and power-down
=======================

The core has a zero-current state, and with both PNPs off its two resistor strings also balance at
low current, where the loop neither grows nor dies. ``cuarta_startup`` keeps pulling the mirror line
vp down for as long as its own copy of the core current I says the core is below its working range,
and lets go once I has passed a release level. ``cuarta_pd`` buffers EN, parks every bias line in
power-down and isolates IREF.

How the start-up decides
------------------------

Two scaled copies of the core's PMOS unit sit on vp. The smaller one (about I/14) feeds a
diode-connected NMOS M1 stacked on a pnp_05v5 unit, so the gate line sits one VEB plus one VGS above ground.
The larger one (about I/4) feeds the comparison node ``sense``, which M2 pulls down. M2's gate is that
line and its source sees a res_high_po string RS of 26 segments (W 0.35 um, L 100 um, about 2.6 Mohm).
M2 runs at M1's current density, so the two VGS cancel and M2 can sink up to VEB/RS. While the copy
current is below VEB/RS, M2 holds ``sense`` low, the decision inverter drives ``pull`` high and a
current-limited NMOS stack (1.6 uA at tt with vp at VDD) pulls vp down. Once the copy current exceeds
VEB/RS, ``sense`` rises and the pull lets go. At zero current the copies leak, and the PNP's VEB at that
leakage still exceeds the drop across RS, so the cell pulls from the first instant.

The release level is therefore VEB/RS scaled by the copy ratio. The core's PNP-off range ends where
the string voltage reaches a PNP's VEB, and its working current is VEB plus a PTAT term over the same
resistor type. Both levels track the resistor corner, and they fall with temperature as the PNP-off
range does. The slow, cold corner has high resistors and the fast, hot one low resistors, so the two
effects cancel and the levels at the three sign-off corners lie within 9% of each other.

While the pull is on, an NMOS shorts two more segments at the bottom of RS. When it lets go the string
grows, so the level at which the cell engages again lies about 10% below the release level. With EN
low, ``sense`` is held low, so the cell pulls as soon as EN rises, and an NMOS in the pull path keeps
it from fighting the power-down pull-up on vp.

Levels
------

The levels come from ``benches/blocks/startup_block.sp`` (schematic, by hand with the tt, ss and ff
sections, res and cap corners with the transistors). Part 1 sweeps the real core with its loop broken
at vpd and reports the working current and the top of the PNP-off range, that is the highest I below
the working point at which the loop does not grow. Part 2 ramps vp past the start-up alone and reads I
from two core units when ``pull`` crosses half the supply.

.. list-table:: Core currents and start-up levels (uA)
   :header-rows: 1

   * - Corner
     - Working I
     - PNP-off top, review mismatch
     - PNP-off top, review with MN2 weak
     - PNP-off top, MN2 1 mV weak
     - Release
     - Re-arm
   * - tt, 27 C, 1.8 V
     - 1.34
     - 0.37
     - 0.42
     - 0.44
     - 0.90
     - 0.80
   * - ss, 0 C, 1.62 V
     - 1.18
     - 0.42
     - 0.44
     - 0.46
     - 0.85
     - 0.76
   * - ff, 70 C, 1.95 V
     - 1.54
     - 0
     - 0.35
     - 0.38
     - 0.82
     - 0.73

The review mismatch is y's R3 0.2% high with MN2 0.2 mV stronger, and a 0 means that the loop grows at
every current. The deck's I is read from two ``cuarta_core_pu`` units, which run about 4% below the
cascoded branches of the core itself. Design runs outside the repository (the same sweep on a copy of
the core with an ammeter in branch a) put the highest PNP-off top, with MN2 3 mV weak, at 0.65 uA at
ff and 0 C, where the levels are 1.10 and 1.00 uA. At ss and 70 C the levels sink to 0.68 and 0.60 uA,
still twice that corner's PNP-off top of 0.34 uA. Twelve mismatch samples of the start-up and its meter
at tt (tt_mm, fixed seeds) gave a release of 0.897 uA with a sigma of 0.014 uA and a re-arm of 0.806 uA
with a sigma of 0.013 uA.

Once released, the start-up draws 0.32 uA at tt (0.30 at ss, 0.33 at ff).

Review case
-----------

Part 3 of the same deck runs the macro with the review mismatch applied to the real core's MN2 and to
the bottom segment of y's R3. Every case ends with the pull off and VREF at 1.048 to 1.051 V at all
three corners: an EN step, EN low for 1 us, zero current with EN high, partial states at 0.1, 0.3, 0.5
and 0.6 uA starting with the start-up released, and at 0.3 uA engaged, supply ramps of 10 us and 1 ms
with EN high, a ramp that lingers at 1.0 to 1.4 V for 500 us, and a supply step from 1.95 to 1.62 V.
VREF 40 us after each event lies between 1.024 and 1.054 V. A wider set of design runs (MN2 0.2 mV
and 1 mV weak as well, partial states in 0.1 uA steps, 78 runs) also ended in the working state every
time, with VREF never above 1.15 V and I never above 1.58 uA on the way.

The release is fast (1.4 to 2.5 us after EN), but the core then climbs from the release level to its
working point with a time constant of about 11 us, so VREF first stays within 1% of its final value
41 us after EN at tt (47 us at ff). This is the core's loop, and it is what the wake-up rows will see.
Two earlier versions of the start-up taught us where the speed limit of the cell itself lies. A pull
of 5 uA outran the release from partial states, and a comparison with I/8 into 5.4 Mohm lagged vp by
about 0.5 us, so from a partial state I reached 2 uA and VREF 1.48 V before the pull let go.

Power-down block
----------------

``cuarta_pd`` buffers EN with two inverters of L 1 um into ``en_buf`` and ``enb_buf``. PMOS devices of
L 2 um pull vp and vpt to VDD, and NMOS devices of L 1 um pull vn, vc, vsk, vnt and VREF to ground, all
when EN is low. Because the core's loop has a gain near one, a current of 1 nA into vp moves I by about
1%, so the off-state leakage into vp matters most. IREF leaves through an lvt transmission gate
(NMOS W 8, PMOS W 16, L 0.5), which drops 2.7 mV at 3.5 uA into the IREF load at ss, 0 C and 1.62 V
(IREF at 0.68 V).

The figures come from ``benches/blocks/pd_block.sp`` (schematic, by hand).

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
