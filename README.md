# cuarta-ref

cuarta-ref is a duty-cycled reference macro for SKY130 sensor chips. One opamp-less bandgap core gives a
reference voltage VREF near 0.91 V and, through a five-bit trim array, a reference current IREF of 1 uA or
4 uA. Both are meant to be ready within 20 us of EN, so a front end that sleeps between samples can wake
its bias from one block. The core merges the modified load of the paper "Low Voltage CMOS Bandgap
References with Temperature Compensated Reference Current Output" (Section 5) into the bandgap core, which
gives VREF and IREF separate temperature compensation.

Supply is 1.62 to 1.95 V and temperature 0 to 70 C. The macro is transistor-level SPICE on the
kit's sky130 models, simulated in ngspice, and a Verilog-A model fitted to those runs at each corner
stands in for the macro in longer simulations. The core is drawn in Magic from the kit's device generators
(`layout/cuarta_core.tcl`), and every bench of the macro simulates its extracted netlist.

![The drawn core](doc/cuarta_core_layout.png)

## Block diagram

```
            VDD
             |
   EN --> [cuarta_pd] -- en_buf/enb_buf --> clamps on vp, g, vpt (to VDD) and vn, vc, vsk, vnt, VREF (to VSS)
             |                 |
             |           [cuarta_startup] -- sets g, vn and vpc while the core current is low
             |                 |
             |   vp    +---------------------------------------------+
             +-------> | cuarta_core                                  |
             |         |  PMOS copies on vp, Q1 (1 unit) and R1 + Q2  |
             |         |  (8 units), strings R2 + R3 tapped at x, y,  | --> VREF (5 pF load)
             |         |  tap copies s*I into x (MN1) and y (MN2),    |
             |         |  gain node g (MN2 against the y copy), MG    |
             |         |  and an NMOS mirror into vp's diode MPD,     |
             |         |  follower MN3 and R4 for VREF                |
             |         +---------------------------------------------+
             |   vp
             +-------> [cuarta_trim] -- vpt/vnt bias, 56 + TRIM[4:0] units, RANGE x1/x4 --> iout
                                                                                     |
                                              [cuarta_pd] isolation switch  <--------+--> IREF
```

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.95 V |
| VSS | ground | substrate and PNP collectors |
| EN | in | high enables, CMOS levels on VDD |
| TRIM4 to TRIM0 | in | static trim code, TRIM4 is the MSB, 16 is mid-scale |
| RANGE | in | static, low for 1 uA, high for 4 uA |
| VREF | out | for a 5 pF load and no DC load |
| IREF | out | sourced into a diode-connected NMOS |

## Results

The figures below come from one whole `signoff run signoff/cuarta.toml` of commit fc75a6e (2907 s on 8
cores), at the corners tt (1.8 V, 27 C), ss (1.62 V, 0 C, high resistors and capacitors) and ff (1.95 V,
70 C, low), with the wake, re-wake, PSRR and start rows also at the other supplies, and the wake-up and the
re-wake also at 0, 27, 50 and 70 C at each corner. The model row is the exception: that run's model bench
could not import scipy on the machine it ran on and measured nothing, so its figure comes from the model
bench run on its own at the same commit (`signoff sim signoff/cuarta.toml model --corner tt,ss,ff`). The
core is the extracted netlist of its drawn layout (capacitance only) and the start-up, trim array and
power-down block are schematics with estimated wire loads. Each figure is the worst over the corners,
supplies and, where a row has them, the 20 fixed-seed mismatch samples. None comes from a model, except
that the model row compares the model with these transistors. The wake benches run with a maximum step of
100 ns and a relative tolerance of 1e-5. Halving the step moved no wake figure of the 36 points of the
temperature rows, which include the nine sign-off points, by more than 1.32% but one of a few microseconds
that runs along its band's edge, and the re-wake at its six worst points by 0.14% at most (runs at commit
fc75a6e listed in `doc/failures.rst`). `make wake-step` was not run to its end at that commit. The datasheet, `doc/datasheet.rst`, gives
the same run's figures with their minimum, typical and maximum, and its curves. Open items are listed with
their reasons in `signoff/pending`.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| VREF after wake-up, tt | 0.8 to 1.2 V | 0.909 V | tt | met |
| IREF error at code 16, tt | 5% | 3.5% | tt | met |
| VREF after wake-up | 0.8 to 1.2 V | 0.909 to 0.911 V | every corner | met |
| VREF temperature coefficient, 0 to 70 C | 75 ppm/C (stretch 45) | 45.5 ppm/C | ff | met (stretch missed) |
| the same, mismatch | 75 ppm/C | 63.8 ppm/C | tt sample 20 | met |
| VREF rejection at 1 kHz, 1.62 V | 40 dB | 43.7 dB | ff | met |
| IREF temperature coefficient after trim, 1 uA, box over 0, 27 and 70 C only (IREF peaks between those points) | 150 ppm/C | 66.8 ppm/C | ff | met |
| IREF temperature coefficient after trim, 4 uA, box over 0, 27 and 70 C only (IREF peaks between those points) | 150 ppm/C | 71.7 ppm/C | ff | met |
| IREF error after trim, supply and temperature | 5% | 1.03% | ff | met |
| the same, mismatch at tt, ss and ff | 5% | 1.64% | tt sample 19 | met |
| IREF error at code 16 before trim (reported) | none | 3.5% (tt) to 20.5% | | reported |
| Largest trim step | 2% | 1.79% | ff | met |
| EN to VREF within 1% | 20 us (stretch 5) | 18.0 us | ss, 1.8 V | met (stretch missed) |
| EN to IREF within 2% | 20 us (stretch 5) | 14.4 us | ss, 1.8 V | met (stretch missed) |
| EN to VREF within 1%, 20 samples at ss | 20 us | 20.07 us | ss, 1.8 V, sample 20 | missed, open |
| EN to IREF within 2%, 20 samples at ss | 20 us | 16.5 us | ss, 1.8 V, sample 20 | met |
| Active supply current less IREF, 4 uA range | 24 uA | 19.3 uA | tt | met |
| Power-down supply current | 200 nA | 2.8 nA | ff | met |
| VREF after every start-up case | 0.8 to 1.2 V | 0.909 V | tt | met |
| the same, mismatch | 0.8 to 1.2 V | 0.863 V | tt sample 20 | met |
| Ringing after a current kick into vp | 20% | 0.0003% | ss | met |
| Model against transistors on IREF | 2% | 0.043% | ss | met |
| Core loop gain at DC (project row) | at least 10 | 127 | ff | met |
| Core loop phase margin (project row) | at least 45 deg | 73.2 deg | ss | met |
| VREF's peak during the wake-up over its final value (project row) | 1.10 | 1.13 | ss, 1.8 V | missed, open |
| Wake-up after EN was low for 0.3 to 10 us (project row) | 20 us | 19.0 us | ss, 1.95 V | met |
| the same at 0, 27, 50 and 70 C, every supply (project row) | 20 us | 19.0 us | ss, 1.95 V, 0 C | met |
| EN to VREF within 1% at 0, 27, 50 and 70 C, every supply (project row) | 20 us | 18.0 us | ss, 1.8 V, 0 C | met |
| EN to IREF within 2% at 0, 27, 50 and 70 C, every supply (project row) | 20 us | 14.4 us | ss, 1.8 V, 0 C | met |
| IREF spread at code 16, sigma over mean (project row) | 2.5% | 2.25% (2.54% over 100 samples, earlier start-up) | tt, 20 samples | met |
| VREF spread after wake-up, sigma over mean (project row) | 2.5% | 2.33% (2.20% over 100) | tt, 20 samples | met |
| VREF after start-up under the review's forced mismatch (project row) | 0.8 to 1.2 V | 0.892 V | tt | met |
| VREF TC of the drawn core alone (`signoff/cuarta_core.toml`) | 75 ppm/C | 47.4 ppm/C | ff | met |

The wake-up is where this macro is closest to its limits. At the sign-off corners its VREF wake-up ranges
from 6.9 us (tt, 1.62 V) to 18.0 us (ss, 1.8 V). Woken at 0, 27, 50 and 70 C at every supply it takes 18.0
us at worst (ss, 1.8 V, 0 C) and IREF 14.4 us, and after EN was low for 0.3 to 10 us the wake-up takes
19.0 us at worst (ss, 1.95 V, 0 C) at any of those temperatures. Over the 20 samples at ss one sample takes
20.07 us at 1.8 V, which misses 20 us and stays open. After the release the core settles along one slow
mode of its tap gate line vn, whose time constant after a small kick is 4.6 to 4.8 us (the stab bench's
`slow_tau_us`). At 1.8 and 1.95 V, more so when cold, the release over-drives the core: VREF peaks at up
to 1.13 times its final value at the sign-off corners and 1.21 times at ff, 1.95 V, 0 C. While the pull
holds, the gain node sits on a replica of the gain device whose current grows with the supply, and that is
what is left of the over-drive. The wake-up's target of 12 us and the slow mode's of 1.5 us are missed, and
the 5 us stretch is met at no point. `doc/wake.rst` splits each wake-up into its parts. `doc/failures.rst`
gives the hand analysis of the slow mode, the attempts on the start-up's release and on vn's pre-charge,
and seven attempts on the core. The start-up now charges vn with a source follower from a replica of vn's
working level, which stops by itself where vn belongs at any supply. That took the worst wake-up over 0
to 70 C from 24.2 to 18.0 us and the worst re-wake from 24.3 to 19.0 us, but lengthened the typical one
(tt, 1.8 V) from 11.2 to 13.0 us. The fifth to seventh attempts on the core drive vn from a follower and
remove the slow mode, and the seventh woke within 15.4 us over the 20 samples at ss (extracted core, not
checked at half the step), but each failed other rows (VREF's TC, PSRR, the spread, the follower loop's
margin or the start bench), so none is in the macro. The IREF spread reads 2.25% over its 20 samples, and
100 samples gave 2.54% on an earlier start-up (`make spread` at commit 254c877, extracted core), above the
2.5% target.

Over 100 mismatch samples at tt and 1.8 V the macro's start-up let go in every sample. Sixty-seven samples
woke later than 12 us and one, sample 28 at 20.71 us, later than 20 us (`make wake-hundred` at commit
fc75a6e, extracted core). On the start-up before the follower pre-charge the same run gave 35 and one
(21.71 us): the typical wake-up is slower now, and the worst is shorter.

The drawn core passes DRC (Magic's full rules and the kit's KLayout deck) and LVS in
`signoff/cuarta_core.toml`, whose two planted faults (one Q2 emitter open, Q2 of seven units) are caught.
The macro's own planted faults, the start-up's pull-down never driven and a trim bit built at half its
weight, are caught by iq_active and trim_step in the same run.
The loop's crossover lies between 186 and 196 kHz at the sign-off corners (134 to 267 kHz with the
crossings). The resistor TC that set
the core's ratios is in `doc/restc.rst`, the start-up's levels in `doc/startup.rst`, the trim array in
`doc/trim.rst`, the crossings of the ranges in `doc/crossings.rst`, the Verilog-A model with its fit and
records in `doc/model.rst`, where the wake-up spends its time in `doc/wake.rst`, and the review table in
`doc/design_review.rst`.

## Getting started

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, OpenVAF, Python 3.11 with numpy, scipy, pytest and matplotlib,
and `signoff`, the sign-off tool of this workplace, which judges every figure against the locked limits.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the list of open items in `signoff/pending`.

Run the macro at typical, waking from EN and printing VREF and IREF in both ranges:

    make typical

Draw the core (GDS under `build/layout/`) and render its picture:

    make layout layout-png

Run the project's own tests, draw the core and run the whole sign-off of the drawn core and of the macro
(this is what CI runs, through `.ci/run`):

    make check

One bench at one corner while designing, for example the wake-up at the slow corner:

    make sim BENCH=wake CORNER=ss

Compile the Verilog-A model, fit its card at one corner with the model bench, and run the records that are
too long for CI on it, the whole trim map and 100 EN cycles at three duty cycles (`doc/model.rst`):

    make model
    make trim-map duty CORNER=tt

Split the wake-up into its parts (release, release error, overshoot, tail) at the nine corner and supply
points, and print the table of `doc/wake.rst`:

    make wake-split

Check that the wake and re-wake benches' maximum step is fine enough (each figure within 2% at half the
step, at the nine corner and supply points), and measure the untrimmed spread over 100 mismatch samples
instead of the rows' 20:

    make wake-step
    make spread

Count the wake-ups over 100 mismatch samples whose start-up still holds, whose core is out of its working
state, or that take longer than 12 or 20 us, with the worst of them (tt at 1.8 V unless CORNER and VDD say
otherwise; a sample that left nothing readable fails the target):

    make wake-hundred CORNER=ss VDD=1.62

Redraw the datasheet's curves from the last whole sign-off run:

    make plots

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file as a SPICE subcircuit, and the macro netlist `cuarta.spice` above them |
| `benches/` | ngspice decks, one for each sign-off bench, their shared fixture, and design-time decks in `blocks/`, with the candidate core and start-up of the failure notes in `blocks/candidate/` |
| `layout/` | `cuarta_core.tcl`, the Magic script that draws the core; `make layout` writes its GDS under `build/` |
| `model/` | `cuarta.va`, the Verilog-A model of the macro; `make model` compiles it with OpenVAF under `build/` |
| `cuarta/` | Python: bench post-processing, measures, an ngspice session, the trim search, the model fit and its records, and the curves of a run |
| `tests/` | pytest tests of the Python code, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the macro and of the drawn core, the copies of the locked limits and the list of open items |
| `doc/` | the datasheet and its curves with their script, the model note, the design review table, the start-up, resistor, trim, crossings and wake-up notes, and the design failures met so far |
