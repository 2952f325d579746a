Trim array
==========

``cuarta_trim`` turns the core current into IREF. A feed copy of the core's PMOS unit on vp drives two
NMOS units that set the line vnt. NMOS legs on vnt pull the current of the vpt diode, which is made of
array units, and the array itself, 56 base units plus TRIM[4:0] binary units on vpt, sources IREF through
its pass switches. With I_f the feed copy's current, a the leg units that conduct and d the diode units,

    IREF = I_f * (a / 2) * (56 + code) / d

The 1 uA range has a = 4 and d = 101, the 4 uA range a = 6 and d = 38, so code 16 (72 units) gives
0.998 uA in the first and 3.975 uA in the second at tt with I_f = 0.70 uA. The two ranges stand in a
ratio of 3.99, and each is trimmed on its own.

Why the range switches the diode
--------------------------------

In the first cut the RANGE pin only switched legs (one leg of 0.47 uA against four), so in the 1 uA range
a single leg of 0.47 uA had to pull vpt down from VDD at wake-up, and IREF took 5.5 us to come within 2%.
Now four of the six leg units stay on in the 1 uA range (1.4 uA) and RANGE instead adds 63 diode units to
the 38 that are always there, through an NMOS switch driven from an inverter on RANGE. The 1 uA range
therefore draws more bias than before (2.10 uA against 1.17 uA), while the budgeted 4 uA range stays at
2.80 uA. The extra diode units also improve the diode-to-array match in the 1 uA range. The 63 units stay
on vpt in the 4 uA range, where the legs' 2.1 uA slews them.

Sizes
-----

.. list-table:: Devices (currents at tt, 27 C, 1.8 V)
   :header-rows: 1

   * - Part
     - Size
     - Current
     - Why
   * - Feed copy, one
     - pfet_01v8_lvt W 4 L 16 with a W 16 L 2 self-cascode half
     - 0.70 uA
     - the core's own unit, so that it copies the core's current at every corner and temperature
   * - NMOS unit, 2 in the feed, 4 + 2 in the legs
     - nfet_01v8 W 0.5, two L 16 in series, with a W 4 L 0.5 cascode half
     - 0.35 uA
     - strong inversion, where matching follows L rather than area: vnt carries 144 um2 of gate
       against the first cut's 352 um2, and the NMOS share of the spread fell from 0.87% to 0.39%
       (1 uA range); the kit's models fail above L 20 (and at W 0.42 L 20 at ss), hence two halves;
       the cascode half's W/L, about 500 times the long part's, keeps the legs steady while their
       drains follow VDD on vpt
   * - Array unit, 56 + 31 in the array, 38 + 63 in the vpt diode
     - pfet_01v8 W 0.42 L 6 with a W 1 L 1 cascode half
     - 13.9 nA (55.6 nA in the 4 uA range)
     - pfet_01v8 matches about twice as well as lvt for its area; L 6 is the trade below; a narrower
       cascode half (W 0.42) saves wake time but doubles the array's share of IREF's supply dependence
   * - Leg and diode switches
     - nfet_01v8 W 1 L 0.5
     - up to 1.4 uA
     - the fixed leg's switch has its gate on VDD, so both legs see the same drop
   * - Pass switches
     - nfet_01v8_lvt, W 7 (base) to W 0.42 (bit 0), L 0.5
     - IREF
     - unchanged from the first cut

The kit's nfet_01v8 multiplies its threshold mismatch by width and length factors as well as the usual
1/sqrt(W L) (1.46 at W 0.5, 1.21 at W 1), the pfet does not. The estimates below include them.

Matching against wake-up
------------------------

The array and diode units set most of the spread, and their gate area is most of what vpt must slew at
wake-up. The table comes from design runs outside the repository on a parametric copy of the cell in the
block deck's test bench (schematic, tt): sigma is a linear estimate, from each device group's sensitivity
to a common gate offset and the kit's Pelgrom factors, and wake is the last time IREF leaves its 1% band
after release, from a transient. Only the array unit's L changes.

.. list-table:: Array unit L against IREF spread and wake-up (linear estimate, schematic, tt)
   :header-rows: 1

   * - Array unit L (um)
     - 4
     - 5
     - 6
     - 7
     - 8
     - 10
   * - IREF sigma at code 16, 1 uA / 4 uA range (%)
     - 1.21 / 1.14
     - 1.15 / 1.07
     - 1.10 / 1.01
     - 1.06 / 0.98
     - 1.02 / 0.95
     - 0.98 / 0.90
   * - Wake to 1%, 1 uA / 4 uA range (us)
     - 2.34 / 2.19
     - 2.49 / 2.38
     - 2.68 / 2.61
     - 2.89 / 2.86
     - 3.11 / 3.13
     - 3.58 / 3.71

At L 6 the estimate splits (1 uA range) into feed copy 0.70%, NMOS feed 0.32%, legs 0.23%, vpt diode
0.49% and array 0.57%. The feed copy is one core unit and cannot shrink. The first cut's sizes gave 1.44%
by the same estimate (1.40% over 30 mismatch samples of the same copy) and 5.8 us to 1%, both in the
1 uA range.

Results
-------

All figures are schematic, from ``benches/blocks/trim_block.sp`` with the kit's models, the stand-in at
0.70 uA and one ngspice thread. The deck includes the cell by a relative path, so its copy with the header
sits two levels below the repository root. The header is the deck's title line followed by

    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
    .temp 27
    .param vdd=1.8

and then the rest of the deck; the ss column loads section ss with ``.temp 0`` and ``vdd=1.62``, and the
ff column section ff with ``.temp 70`` and ``vdd=1.95``. Each ran as ``ngspice -b`` on that file, with
``set num_threads=1`` and ``set ngbehavior=hsa`` in its ``.spiceinit``.

.. list-table:: Block deck figures (schematic)
   :header-rows: 1

   * - Figure
     - tt, 27 C, 1.8 V
     - ss, 0 C, 1.62 V
     - ff, 70 C, 1.95 V
   * - IREF at code 16, 1 uA / 4 uA range (uA)
     - 0.998 / 3.975
     - 0.994 / 3.959
     - 1.000 / 3.987
   * - Largest step between adjacent codes, both ranges (%)
     - 1.786
     - 1.785
     - 1.786
   * - Bias current, feed and legs, 1 uA / 4 uA range (uA)
     - 2.10 / 2.80
     - 2.09 / 2.79
     - 2.10 / 2.80
   * - Wake, IREF within 1% after vpt and vnt are released, 1 uA / 4 uA range (us)
     - 2.70 / 2.64
     - 2.82 / 2.74
     - 2.62 / 2.56
   * - Wake to 2%, 1 uA / 4 uA range (us)
     - 2.60 / 2.50
     - 2.72 / 2.60
     - 2.50 / 2.42
   * - IREF change from 1.62 to 1.95 V at the column's temperature, 1 uA / 4 uA range (%)
     - 0.37 / 0.42
     - 0.45 / 0.48
     - 0.33 / 0.38
   * - IREF change for the load node 100 mV up or down, code 31, 4 uA range (%)
     - 0.030
     - 0.047
     - 0.020
   * - iout at which IREF has fallen 0.3%, code 31, 4 uA range (V)
     - 1.13
     - 0.92
     - 1.32
   * - IREF with vp, vpt and vnt pulled, code 31, 4 uA range (nA)
     - 0.14
     - 0.11
     - 0.17
   * - Cell supply current with vp, vpt and vnt pulled, same case (nA)
     - 0.16
     - 0.14
     - 0.28

The stand-in current does not follow the corner, so the ss and ff columns show the trim path's own
changes only. The supply figure was 0.30 / 0.33% at tt with the first cut's sizes. Design runs with ammeters in the
feed copy and the legs split the present 0.37 / 0.42% into 0.20 on the feed copy itself (its drain sits
on vnt, now near 1.03 V, while its source follows VDD), 0.10 / 0.12 on the NMOS ratio and 0.07 / 0.10 on
the array; the first cut's split was 0.18, 0.07 / 0.08 and 0.05 / 0.08.

Mismatch
--------

The spread comes from the same deck with the header loading section ``tt_mm`` and a line
``.option seed=N`` after the ``.lib`` line, for N = 1 to 30, with ``set code16_only`` in the run's
``.spiceinit`` so that the deck stops after code 16 in both ranges. ``set rndseed=N`` in ``.spiceinit``
did not repeat its draws from one run to the next with ngspice 45 here, while ``.option seed`` does and is
applied again at every ``reset``, so each code and range within a sample sees the same devices. The
stand-in's two devices carry ``mult=1e8``, which in these models only divides the threshold mismatch, so
vp is the same in every sample and the spread is the trim path's own, feed copy included.

.. list-table:: IREF at code 16 over mismatch samples (schematic, tt, 27 C, 1.8 V)
   :header-rows: 1

   * - Samples
     - 1 uA range, mean (uA)
     - 1 uA range, sigma/mean (%)
     - 4 uA range, mean (uA)
     - 4 uA range, sigma/mean (%)
   * - seeds 1 to 30
     - 0.9949
     - 0.90
     - 3.9622
     - 0.87
   * - seeds 1 to 90
     - 0.9963
     - 0.85
     - 3.9674
     - 0.82

The linear estimate above (1.10 / 1.01%) lies above both and is the safer figure to hold against the trim path's 1.4% in the spread budget.
Mismatch also moves the steps: the transition from code 15 to 16 swaps 15 units for 16, so its size has
a sigma of about a quarter of an LSB in the 1 uA range, and the full sweep of seed 1 has a largest step of
2.08%.

Nominal code
------------

The diode counts set IREF at code 16 against the core current. One unit fewer among the 63 switched
units raises the 1 uA range by 1.0% and leaves the 4 uA range alone; one unit moved from the 38 fixed
units to the switched ones raises the 4 uA range by 2.7% and leaves the 1 uA range alone. For example
37 fixed and 61 switched units give 1.028 and 4.083 uA at tt (design runs, as for the trade table).

The macro uses 37 fixed and 61 switched units, so that code 16 sits about 3% above nominal at tt and the
codes' span of 0.78 to 1.21 is centred between the low and high sheet-resistance corners. The figures in
the tables above were taken with 38 and 63 units on the block deck. In the macro at tt, with the extracted
core, code 16 then gives IREF 3.5% above nominal in the 1 uA range and 2.7% above in the 4 uA range
(``signoff sim signoff/cuarta.toml func --corner tt --samples 0``).
