# cuarta-ref

cuarta-ref is a duty-cycled reference macro for SKY130 sensor chips. One opamp-less bandgap core gives a
reference voltage VREF near 0.91 V and, through a five-bit trim array, a reference current IREF of 1 uA or
4 uA. Both are meant to be ready within 20 us of EN, so a front end that sleeps between samples can wake
its bias from one block. The core merges the modified load of the paper "Low Voltage CMOS Bandgap
References with Temperature Compensated Reference Current Output" (Section 5) into the bandgap core, which
gives VREF and IREF separate temperature compensation.

Supply is 1.62 to 1.95 V and temperature 0 to 70 C. Everything here is transistor-level SPICE on the
kit's sky130 models, simulated in ngspice. The core is drawn in Magic from the kit's device generators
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

The figures below come from one whole `signoff run signoff/cuarta.toml` of the schematic (estimated
wire loads, no layout yet) at the commit that added this table, at the corners tt (1.8 V, 27 C), ss (1.62 V,
0 C, high resistors and capacitors) and ff (1.95 V, 70 C, low). Each is the worst over the corners, supplies
and, where a row has them, 20 fixed-seed mismatch samples at tt. None comes from a model or an extracted
layout yet. Open rows are listed with their reasons in `signoff/pending`.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| VREF after wake-up, tt | 0.8 to 1.2 V | 0.994 V | tt | met |
| IREF error at code 16, tt | 5% | 0.21% | tt | met |
| VREF after wake-up | 0.8 to 1.2 V | 0.993 to 0.994 V | every corner | met |
| VREF temperature coefficient, 0 to 70 C | 75 ppm/C (stretch 45) | 11.5 ppm/C | ss | met |
| VREF rejection at 1 kHz, 1.62 V | 40 dB | 35.7 dB | ff | open |
| IREF temperature coefficient after trim, 1 uA | 150 ppm/C | 54.9 ppm/C | ss | met |
| IREF temperature coefficient after trim, 4 uA | 150 ppm/C | 56.1 ppm/C | ss | met |
| IREF error after trim, supply and temperature | 5% | 1.22% | ff | met |
| the same, mismatch | 5% | 2.11% | tt sample 19 | met |
| IREF error at code 16 before trim (reported) | none | 0.21% (tt) to 15.7% (ff) | | reported |
| Largest trim step | 2% | 1.79% | ss | met |
| EN to VREF within 1% | 20 us (stretch 5) | 45.8 us | ff, 1.62 V | open |
| EN to IREF within 2% | 20 us (stretch 5) | 40.9 us | ff, 1.62 V | open |
| Active supply current less IREF, 4 uA range | 24 uA | 12.2 uA | tt | met |
| Power-down supply current | 200 nA | 1.14 nA | ff | met |
| VREF after every start-up case | 0.8 to 1.2 V | 0.977 V | ff | met |
| the same, mismatch | 0.8 to 1.2 V | 0.854 V | tt sample 19 | met |
| Ringing after a current kick into vp | 20% | 0.075% | ff | met |
| Model against transistors on IREF | 2% | not built | | open |

The core loop's return ratio at the vpd/vp break is -0.86 to -0.87 at DC in the same run (`stab`), with
no magnitude crossing of 1. The resistor TC that set the core's ratios is in `doc/restc.rst`, and the
start-up's release and re-arm levels are in `doc/startup.rst`.

## Getting started

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy and pytest,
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

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file as a SPICE subcircuit, and the macro netlist `cuarta.spice` above them |
| `benches/` | ngspice decks, one for each sign-off bench, their shared fixture, and design-time decks in `blocks/` |
| `layout/` | `cuarta_core.tcl`, the Magic script that draws the core; `make layout` writes its GDS under `build/` |
| `cuarta/` | Python: bench post-processing, measures, an ngspice session and the trim search |
| `tests/` | pytest tests of the Python code, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the macro and of the drawn core, the copies of the locked limits and the list of open items |
| `doc/` | the design review table, the start-up and resistor notes, and the design failures met so far |
