Start-up and power-down
=======================

The core has a zero-current state, and with both PNPs off its two resistor strings also balance at
low current, where the loop neither grows nor dies. ``cuarta_startup`` decides from its own copy of the
core current I whether the core is below its working range. While it is, the cell brings every slow node
of the loop near its working level, and once I has passed a release level it lets go and the loop
settles on its own. ``cuarta_pd`` buffers EN, parks every bias line in power-down and isolates IREF.

How the start-up decides
------------------------

Two copies of the core's PMOS unit at half its W/L sit on vp, each carrying I/4. One feeds a
diode-connected NMOS M1 stacked on a pnp_05v5 unit, so the gate line sits one VEB plus one VGS above ground.
The other, cascoded on the core's vpc, feeds the comparison node ``sense``, which M2 pulls down. M2's gate is that line and its source sees a res_high_po string RS of 26 segments (W 0.35 um, L 100
um, about 2.6 Mohm). M2 runs at M1's current density, so the two VGS cancel and M2 can sink up to VEB/RS.
While the copy current is below VEB/RS, M2 holds ``sense`` low and the decision inverter drives ``pull``
high. Once the copy current exceeds VEB/RS, ``sense`` rises and the pull lets go. At zero current the
copies leak, and the PNP's VEB at that leakage still exceeds the drop across RS, so the cell pulls from
the first instant.

The sense copy is cascoded because the core's branches are: until vpc has come down from VDD they carry
nothing, and an uncascoded copy released the cell too early.

The gate line must reach its level before the sense copy reaches its share of the release level, or M2
sinks too little and the cell lets go early. Nothing biases the line in power-down, so it starts from its
leakage level. The reference copy therefore carries as much as the sense copy, and M2 is as small as M1
(W 2 L 1), which keeps the line's node near 45 fF. With an I/16 copy and M2 at W 8 the line lagged by 1 to
2 us, and when warm the pull let go at a third of the working current (``doc/failures.rst``).

What the pull does
------------------

With gain in the core loop, pulling vp alone no longer starts the core. Power-down leaves g at VDD (MG
off), vn at ground and vpc near VDD, and once the pull let go the loop had to charge g and vn from the
tap imbalance, which took tens of microseconds. While ``pull`` is high the cell therefore:

- ties g, through a transmission gate, to a replica of MG that carries the current of a limited NMOS
  stack (about 1.6 uA at tt), so g sits at MG's working level and MG drives vp down through the NMOS
  mirror into MPD;
- pulls vpc down through a second limited stack, so the cascodes conduct at once;
- brings vn up with a source follower whose gate line is a replica of vn's working level, because the
  taps' gate area takes microseconds to charge from the x copy alone;
- shorts the 300 kohm filter on the tap copies' gate line, whose large-signal delay of a few
  microseconds would let MN2 drag g away while the copies lag.

The two limited NMOS stacks (vpc's and the replica's, 30 um2 of L 12 gate) take their gate from
``pullbuf``, two inverters after ``pull``, rather than from the long-L decision inverter itself. That
moves the release about 70 ns earlier and leaves vn about 15 mV lower when it comes, which took the worst
VREF wake-up of the sign-off corners from 20.2 to 19.3 us (``doc/failures.rst``).

vn's level is x plus MN1's VGS at its current density. The replica builds the same sum from copies of
I: an I/4 copy feeds a pnp_05v5 unit QX and a res_high_po divider of 41 segments tapped at 10 (``xt``,
the tap's share of VEB, as x is of its branch), and an I/16 copy runs down through FD, the follower's
twin, and RD, an nfet_01v8 of W 4.5 L 1, into ``xt``. The follower F, W 2 L 1 like FD, has
its gate on the top of that stack, its source on vn and its drain on VDD through switches on EN and on
the pull. While vn is far below the replica's level F conducts strongly, and near the
level F's current falls away, so the pre-charge stops where vn belongs at any supply instead of after a
time. The copies follow vp, so the level rises with I while the pull holds and vn does not lead I, which
would let MN2 drag g away from the MG replica. Both copies and the follower are switched off with the
pull. The PMOS current from VDD that this replaced ran vn 85 mV past its level at 1.95 V and left it 60
mV short at 1.62 V (``doc/failures.rst``).

The release level is VEB/RS scaled by the copy ratio. The core's PNP-off range ends where the string
voltage reaches a PNP's VEB, and its working current is VEB plus a PTAT term over the same resistor type.
Both levels track the resistor corner, and they fall with temperature as the PNP-off range does.

While the pull is on, an NMOS shorts two more segments at the bottom of RS. When it lets go the string
grows, so the level at which the cell engages again lies 8 to 10% below the release level. With EN
low, ``sense`` is held low, so the cell pulls as soon as EN rises, and NMOS switches on EN in the pull
paths keep them from fighting the power-down pull-ups.

Levels
------

The levels come from ``benches/blocks/startup_block.sp`` (schematic, run by hand with the tt, ss and ff
sections of the sign-off corners prepended). Part 1 forces vp on the real core with g held near its
working level, reads I from two core units and the net current into g, and reports the working current
and the top of the PNP-off range, that is the highest I below the working point at which the loop does
not grow. Part 2 ramps vp past the start-up alone (vpc, g and vn held by sources) and reads I when
``pull`` crosses half the supply. The release and re-arm columns come from part 2 at commit 766a550, run
with part 1 cut to its nominal sweep, and halving part 2's step from 0.5 to 0.25 us moved none of them by
more than 0.13%. The other columns come from the earlier runs of part 1 on the same core. The comparison
branch was not changed afterwards, and part 2 was not run again on the present start-up.

.. list-table:: Core currents and start-up levels on the loop with gain (uA)
   :header-rows: 1

   * - Corner
     - Working I
     - PNP-off top, review mismatch
     - PNP-off top, review with MN2 weak
     - PNP-off top, MN2 1 mV weak
     - Release
     - Re-arm
   * - tt, 27 C, 1.8 V
     - 1.42
     - 0.38
     - 0.45
     - 0.47
     - 0.86
     - 0.78
   * - ss, 0 C, 1.62 V
     - 1.25
     - 0.43
     - 0.46
     - 0.48
     - 0.79
     - 0.72
   * - ff, 70 C, 1.95 V
     - 1.65
     - 0
     - 0.38
     - 0.41
     - 0.80
     - 0.72

The review mismatch is y's R3 0.2% high with MN2 0.2 mV stronger, and a 0 means that the loop grows at
every current below the working point. At every corner the release lies well above the highest PNP-off
top and the re-arm below the lowest working current.

Review case
-----------

Part 3 of the same deck runs the macro with the review mismatch applied to the real core's MN2 and to
the bottom segment of y's R3: an EN step, EN low for 1 us, zero current with EN high, partial states at
0.1, 0.3, 0.5 and 0.6 uA starting with the start-up released, and at 0.3 uA engaged, supply ramps of 10 us
and 1 ms with EN high, a ramp that lingers at 1.0 to 1.4 V for 500 us, and a supply step from 1.95 to
1.62 V. Every case that ran ended with the pull off and VREF at 0.909 to 0.912 V 40 us after its event:
all twelve at tt and ss, and eleven at ff, where the run was stopped before the supply step.

That deck applies only the stronger MN2, and the weaker one is the adverse sign. With the start-up's
decision inverter broken (the planted fault's netlist, tt, by hand), the released starts at 0.1 and 0.3
uA stayed at 0.08 and 0.11 V with MN2 0.2 mV weaker, while with it stronger every partial start still
reached 0.90 V. The ``forced`` bench (``python3 -m cuarta.forced``) therefore runs both signs in sign-off.
It finds MN2's fingers and y's R3 chain in the netlist that signoff simulates, so it works on the extracted
core, and feeds MN2's gate through a 0.2 mV source and the chain's bottom through a source that adds 0.2%
of the chain's drop. It then starts the macro from EN with no initial state and from core currents of 0.1,
0.3, 0.5 and 0.6 uA with the start-up released, and 0.3 uA engaged. In the whole sign-off run at commit
fc75a6e (``signoff run signoff/cuarta.toml``, extracted core) every case at tt, ss and ff ended with the
start-up released and VREF at 0.892 to 0.906 V, the lowest with MN2 weaker. The row
startup_forced_mismatch holds it to 0.8 to 1.2 V.

The wake-up itself is measured by the ``wake`` bench. With the start-up above, VREF is within 1% of its
settled value 6.9 to 18.0 us after EN at the three sign-off corners and supplies, and 4.7 to 18.0 us at
0 to 70 C (whole sign-off run at commit fc75a6e, extracted core; the figures are in the README and the
datasheet). The review case of part 3 was run before the buffer on ``pullbuf``, the present reference
branch and the follower pre-charge of vn were added, and was not repeated. The ``forced`` bench above covers it in sign-off.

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
