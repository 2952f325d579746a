cuarta-ref datasheet
====================

cuarta-ref is a voltage and current reference for SKY130 sensor chips that sleep between samples. One
opamp-less bandgap core gives a reference voltage VREF near 0.91 V and, through a five-bit trim array, a
reference current IREF of 1 uA or 4 uA. With EN low the macro draws a few nA. After EN rises, both outputs
are within their bands in 20 us or less at every corner, supply and temperature, and after a short sleep
too. Over mismatch at the slow corner one sample of 20 takes 20.07 us (below).

How it works
------------

The core follows the opamp-less bandgap of the paper "Low Voltage CMOS Bandgap References with
Temperature Compensated Reference Current Output" (Section 5). A bank of self-cascode PMOS copies on the
gate line vp feeds two branches, one with Q1 (one pnp_05v5 unit) and one with R1 and Q2 (eight units, in a
3 by 3 common-centroid array around Q1). Each branch is loaded by a poly string R2 + R3, and two copies
of a quarter of the core current flow into the taps x and y. MN1 and MN2 share their gate, so the loop
holds the two taps at one voltage, and a gain node g on MN2's drain closes the loop onto vp through a
small gain stage and a MIM capacitor. The two tap copies give VREF and IREF separate temperature terms.
VREF is read out by a follower on x and an output copy through R4, so a load on VREF stays outside the
core loop.

The trim array copies the core current into 56 base units plus TRIM[4:0] binary units, each unit 1/72 of
the code 16 current, and sources IREF through pass switches into the next stage's diode. RANGE selects
1 uA or 4 uA by switching the array's diode and bias legs. A level-sensitive start-up pulls the loop's slow
nodes to their working levels while the core current is below its release level (0.79 to 0.86 uA over
the corners, against a working current of 1.25 to 1.65 uA) and lets go with hysteresis. With EN low, the
power-down block parks every bias line, pulls VREF to VSS and disconnects IREF.

The sizes, the start-up levels and the trim array are described in the design notes on the start-up, the
resistor temperature coefficients and the trim array.

.. image:: cuarta_core_layout.png
   :alt: The drawn core

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.62 to 1.95 V
   * - VSS
     - ground
     - substrate and PNP collectors
   * - EN
     - input
     - high enables the macro, CMOS levels on VDD
   * - TRIM4 to TRIM0
     - input
     - static trim code, TRIM4 is the MSB, 16 is mid-scale
   * - RANGE
     - input
     - static, low selects 1 uA and high selects 4 uA
   * - VREF
     - output
     - reference voltage for a capacitive load, no DC load; pulled to VSS while EN is low
   * - IREF
     - output
     - current sourced from VDD into a diode-connected NMOS; disconnected while EN is low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.95 V
   * - Temperature
     - 0 to 70 C
   * - VREF load
     - 5 pF (four sky130_fd_pr__cap_mim_m3_1 of 24.85 by 24.85 um), no DC load
   * - IREF load
     - diode-connected sky130_fd_pr__nfet_01v8, W 5 um, L 2 um
   * - Supply source
     - 10 ohm in series with VDD
   * - EN, TRIM and RANGE drivers
     - sky130_fd_sc_hd__buf_1 on VDD, EN edge of 20 ns at the buffer's input

Every figure below was simulated with exactly these loads and drivers. A larger VREF capacitance or a
resistive load on VREF has not been simulated, and the IREF output has not been characterised with any
load other than the diode.

Electrical characteristics
--------------------------

The figures come from one whole sign-off run, ``signoff run signoff/cuarta.toml`` of commit fc75a6e, whose
circuits are those of this page, except the figures marked model bench and the model row, which come from
the model bench run on its own at the same commit, because that run's model bench could not import scipy. The core is simulated from the
extracted netlist of its drawn layout (capacitance only) and the start-up, trim array and power-down block
from their schematics with estimated wire loads. The sign-off corners are tt (1.8 V, 27 C), ss (1.62 V,
0 C, high resistors and capacitors) and ff (1.95 V, 70 C, low resistors and capacitors), and the wake-up and
PSRR are also run at the other supplies, and the wake-up and the re-wake at 0, 27, 50 and 70 C at each corner. The wake-ups are read with a 100 ns step and a relative tolerance
of 1e-5, at which halving the step moved none of the 36 points over 0 to 70 C, the sign-off points among
them, by more than 1.32%, except one IREF figure of a few microseconds that runs along its band's edge, and
the re-wake at its six worst points by 0.14% at most (design failure notes). Min and max are taken over the three corners, typical is tt.
Mismatch figures are from 20 fixed-seed samples at tt, and 20 at each corner for the trimmed IREF. Figures
marked model bench come from the transistor runs that the model bench of the same commit makes to fit the
model, at the corner's own supply and temperature.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - VREF
     - after wake-up, code 16
     - 0.909
     - 0.909
     - 0.911
     - V
     - 0.8 to 1.2
   * - VREF, mismatch
     - tt, 20 samples (sigma over mean 2.33%)
     - 0.863
     -
     - 0.959
     - V
     - 0.8 to 1.2
   * - VREF temperature coefficient
     - box method, 0 to 70 C, untrimmed
     - 1.9 (ss)
     - 12.1
     - 45.5 (ff)
     - ppm/C
     - 75 (stretch 45)
   * - VREF temperature coefficient, mismatch
     - tt, 20 samples
     - 3.9
     -
     - 63.8
     - ppm/C
     - 75
   * - VREF supply rejection
     - 1 kHz, 1.62 V
     - 43.7 (ff)
     - 48.7
     - 48.7
     - dB
     - at least 40
   * - IREF at code 16, before trim
     - 27 C, 1.8 V, error from nominal
     - 3.5 (tt)
     - 3.5
     - 20.5 (ff)
     - %
     - reported
   * - IREF at code 16, mismatch
     - tt, 4 uA range, 20 samples (sigma over mean 2.25%)
     - 3.94
     -
     - 4.33
     - uA
     - sigma 2.5%
   * - IREF error after trim
     - 1.62 to 1.95 V, 0 to 70 C, both ranges
     -
     - 0.80
     - 1.03 (ff)
     - %
     - 5
   * - IREF error after trim, mismatch
     - 20 samples at each corner
     - 0.46
     -
     - 1.64 (tt)
     - %
     - 5
   * - IREF temperature coefficient after trim, 1 uA
     - box method over 0, 27 and 70 C only, and IREF peaks between those points
     - 53.5 (tt)
     - 53.5
     - 66.8 (ff)
     - ppm/C
     - 150
   * - IREF temperature coefficient after trim, 4 uA
     - box method over 0, 27 and 70 C only, and IREF peaks between those points
     - 55.8 (tt)
     - 55.8
     - 71.7 (ff)
     - ppm/C
     - 150
   * - Largest trim step
     - 32 codes, both ranges, 27 C, 1.8 V
     - 1.785
     - 1.785
     - 1.785
     - %
     - 2
   * - EN to VREF within 1%
     - every supply, both ranges
     - 6.87 (tt, 1.62 V)
     - 13.0
     - 18.0 (ss, 1.8 V)
     - us
     - 20 (stretch 5)
   * - EN to IREF within 2%
     - every supply, both ranges
     - 7.80 (tt, 1.62 V)
     - 9.65
     - 14.4 (ss, 1.8 V)
     - us
     - 20 (stretch 5)
   * - EN to VREF within 1%, 0 to 70 C
     - every supply at 0, 27, 50 and 70 C, both ranges
     - 4.66 (tt, 1.95 V, 50 C)
     -
     - 18.0 (ss, 1.8 V, 0 C)
     - us
     - 20
   * - EN to IREF within 2%, 0 to 70 C
     - every supply at 0, 27, 50 and 70 C, both ranges
     - 4.83 (tt, 1.95 V, 50 C)
     -
     - 14.4 (ss, 1.8 V, 0 C)
     - us
     - 20
   * - EN to VREF within 1%, mismatch
     - ss, every supply, 20 samples
     - 9.42 (1.62 V)
     -
     - 20.07 (1.8 V)
     - us
     - 20 (open)
   * - EN to IREF within 2%, mismatch
     - ss, every supply, 20 samples
     - 8.66 (1.62 V)
     -
     - 16.5 (1.8 V)
     - us
     - 20
   * - VREF's peak during the wake-up
     - every supply, over its final value
     - 1.00 (1.62 V)
     - 1.12
     - 1.13 (ss, 1.8 V)
     -
     - 1.10 (open)
   * - Wake-up after EN low for 0.3 to 10 us
     - every supply, both outputs and ranges
     - 4.12 (ff, 1.95 V)
     - 14.3
     - 19.0 (ss, 1.95 V)
     - us
     - 20
   * - Wake-up after EN low for 0.3 to 10 us, 0 to 70 C
     - every supply at 0, 27, 50 and 70 C, both outputs and ranges
     - 4.12 (ff, 1.95 V, 70 C)
     -
     - 19.0 (ss, 1.95 V, 0 C)
     - us
     - 20
   * - Supply current less IREF, 4 uA range
     - EN high
     - 17.0 (ss, model bench)
     - 19.3
     - 22.4 (ff, model bench)
     - uA
     - 24 at tt
   * - Supply current less IREF, 1 uA range
     - EN high, model bench's transistor runs
     - 16.4 (ss)
     - 18.6
     - 21.6 (ff)
     - uA
     -
   * - Supply current in power-down
     - EN low
     - 0.33 (ss, model bench)
     - 0.38 (model bench)
     - 2.82 (ff)
     - nA
     - 200 at ff
   * - VREF after every start-up case
     - ramps of 10 us and 1 ms, a lingering ramp, EN from zero and from a partial state, EN toggled
     - 0.909
     - 0.909
     - 0.911
     - V
     - 0.8 to 1.2
   * - VREF after the start-up cases, mismatch
     - tt, 20 samples
     - 0.863
     -
     - 0.959
     - V
     - 0.8 to 1.2
   * - VREF after start-up with the review's forced mismatch
     - y's R3 0.2% long, MN2 0.2 mV stronger or weaker, EN from zero and partial states
     - 0.892 (tt)
     - 0.892
     - 0.895 (ff)
     - V
     - 0.8 to 1.2
   * - Core loop DC gain
     - Tian's return ratio at the g/gate break
     - 127 (ff)
     - 1795
     - 2686 (ss)
     -
     - at least 10
   * - Core loop phase margin
     - unwrapped, at the unity crossing
     - 73.2 (ss)
     - 73.8
     - 74.4 (ff)
     - deg
     - at least 45
   * - Ringing after a current kick into vp
     - outputs loaded
     -
     - 0.0001
     - 0.0003 (ss)
     - %
     - 20
   * - Slow mode after the same kick
     - time constant of VREF's tail
     - 4.62 (ff)
     - 4.70
     - 4.80 (ss)
     - us
     - target 1.5 (missed)
   * - Model against transistors on IREF
     - trimmed code, 0, 27 and 70 C, every supply, both ranges
     - 0.028 (ff)
     - 0.033
     - 0.043 (ss)
     - %
     - 2

The wake-up depends on the supply and the temperature more than on the corner. After the start-up lets go,
the core reaches its working point along a slow mode of its NMOS gate line vn, with a time constant of 4.6
to 4.8 us, from below at 1.62 V and when warm, and from above after an overshoot at 1.8 and 1.95 V when
cold. While the pull holds, the start-up charges vn with a follower from a replica of its working level,
so vn is close to its level when the pull lets go at any supply. What is left is the gain node's state at
the release, which follows the supply. Both outputs are in their bands within 4.7 to 18.0 us at the 36
points of the table below, and IREF within 14.4 us.

.. list-table:: Wake-up in us, VREF within 1% / IREF within 2% (both ranges alike within 0.05 us)
   :header-rows: 1

   * - Corner, supply
     - 0 C
     - 27 C
     - 50 C
     - 70 C
   * - tt, 1.62 V
     - 11.3 / 8.4
     - 6.9 / 7.8
     - 12.7 / 8.3
     - 17.5 / 13.7
   * - tt, 1.8 V
     - 12.9 / 9.9
     - 13.0 / 9.6
     - 8.1 / 6.3
     - 13.3 / 9.8
   * - tt, 1.95 V
     - 14.6 / 11.5
     - 14.0 / 10.7
     - 4.7 / 4.8
     - 13.1 / 9.6
   * - ss, 1.62 V
     - 12.5 / 9.6
     - 9.4 / 9.4
     - 10.0 / 9.5
     - 18.0 / 13.6
   * - ss, 1.8 V
     - 18.0 / 14.4
     - 17.3 / 13.4
     - 12.8 / 9.5
     - 13.0 / 8.6
   * - ss, 1.95 V
     - 17.8 / 14.1
     - 17.0 / 13.1
     - 11.9 / 8.7
     - 13.9 / 8.6
   * - ff, 1.62 V
     - 12.2 / 9.5
     - 11.9 / 9.2
     - 13.8 / 10.7
     - 16.6 / 13.4
   * - ff, 1.8 V
     - 9.3 / 6.7
     - 9.8 / 7.2
     - 5.3 / 5.7
     - 13.0 / 9.8
   * - ff, 1.95 V
     - 12.2 / 9.6
     - 11.3 / 8.6
     - 6.4 / 5.0
     - 11.8 / 8.8

The sign-off corners are tt at 27 C, ss at 0 C and ff at 70 C. Over the 20 mismatch samples at ss the VREF
wake-up reaches 20.07 us at 1.8 V (one sample, in both ranges), above the 20 us limit, which is open in
``signoff/pending``. Note that VREF overshoots during the wake-up at 1.8 V and above when cold. At the
sign-off corners it peaks at up to 1.13 times its final value (ss, 1.8 V), and over 0 to 70 C at up to 1.21
times (ff, 1.95 V, 0 C). A circuit that must not see VREF above its settled value should wait for the
wake-up time before it uses either output. After a short sleep the macro wakes no faster than after a long
one. With EN low for 0.3 to 10 us the wake-up takes up to 19.0 us (ss, 1.95 V, 0 C, after 3 us low) at 0 to
70 C, and 14.3 us at tt and 1.8 V against 13.0 us from a long sleep.

The crossings of the ranges are not sign-off corners. At the slowest of them, ff, 70 C, 1.62 V with high
resistors and capacitors, the VREF wake-up takes 18.0 us (crossings record at commit fc75a6e). The 5 us
stretch is met at no corner and supply.
The design failure notes describe cores that drive vn from a follower and remove the slow mode, and their
start-ups. Each failed other rows (VREF's TC, PSRR, the spread, the follower loop's margin or the start
bench), so none is part of the macro.

Curves
------

Each plot is drawn by ``doc/plot_curves.py`` from the sign-off run named above (``make plots`` after a whole
run) and names that run at its foot.

.. image:: vref_temperature.png
   :alt: VREF against temperature at the three corners

.. image:: iref_temperature.png
   :alt: IREF error against temperature after trim, both ranges

.. image:: wake.png
   :alt: Wake-up of VREF and IREF from EN

.. image:: iref_code.png
   :alt: IREF against trim code at 27 C and 1.8 V

.. image:: psrr.png
   :alt: VREF supply rejection at 1 kHz and 1.62 V

Trimming
--------

VREF is not trimmed. IREF is trimmed once, at 27 C and 1.8 V, in each range on its own. The code is chosen
by measuring IREF at all 32 codes with EN high and taking the code whose current is nearest the nominal
1 uA or 4 uA, the lower code on a tie. Each code adds 1/72 of the code 16 current, so the codes span 0.78
to 1.21 of the code 16 current in equal steps. The largest step is 1.785% of the code below it, and the
chosen code is at most half a step, 0.9%, from nominal at the trim point. Held over 1.62 to 1.95 V and 0 to
70 C, the code keeps IREF within 1.03% of nominal at every corner and within 1.58% over the 60 mismatch
samples.

The sign-off run chose code 14 at tt, 23 at ss and 4 at ff, the same code in both ranges. Code 16 gives
0.91 of nominal at ss and 1.20 at ff. Code 31 therefore still reaches 1.09 of nominal at ss and code 0 comes
down to 0.94 at ff, which leaves about 9% and 6% of room for mismatch at the two ends, against an
untrimmed sigma of 2.43%. The model's trim map of all 32 codes at 0 to 70 C in steps of 10 C and five
supplies puts the trimmed error at 1.01% at worst (ff, 4 uA, 0 C, 1.62 V), with the worst 1 uA points at
40 C and 60 C, between the trim bench's temperatures. The map is in the model note.

The trim and range pins are meant to be static. The trim bench changes codes with EN high, but the
transient of a code change has not been characterised. After a supply step with EN high, the core settles
along the same slow mode that sets the wake-up, with a time constant of about 6 us at tt (the
model bench's held runs at tt, extracted core), so a measurement that follows a supply step should wait
about 30 us.

Duty cycling
------------

Since the macro draws under 3 nA asleep, its average current is set by the time EN is high. The model's
duty record (100 cycles with EN high for 50 us, 4 uA range, code 16, 1.8 V) gives 11.6 uA at a period of
100 us, 1.16 uA at 1 ms and 116 nA at 10 ms at tt, including the delivered IREF, and 137 nA at 10 ms at ff.
Every cycle wakes in the same time as the first, since 50 us with EN low is enough for the macro to sleep
fully. These are model figures, from the card fitted at each corner (model note).

The model
---------

``model/cuarta.va`` is a Verilog-A model of the macro, with the macro's pins. It is compiled by
``make model`` with OpenVAF and loaded into ngspice with ``osdi``. Its card is fitted at each corner by the
sign-off's model bench, and agrees with the transistors on IREF to 0.043% at worst. The equations, the
fit, what the model leaves out (the overshoot in the wake-up among them) and the records made with it are
in the model note.
