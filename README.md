# cuarta-ref

cuarta-ref is a duty-cycled reference macro for SKY130 sensor chips. One opamp-less bandgap core gives a
reference voltage VREF near 1.06 V and, through a five-bit trim array, a reference current IREF of 1 uA or
4 uA. Both are meant to be ready within 20 us of EN, so a front end that sleeps between samples can wake
its bias from one block. The core merges the modified load of the paper "Low Voltage CMOS Bandgap
References with Temperature Compensated Reference Current Output" (Section 5) into the bandgap core, which
gives VREF and IREF separate temperature compensation.

Supply is 1.62 to 1.95 V and temperature 0 to 70 C. Everything here is transistor-level SPICE on the
kit's sky130 models, simulated in ngspice.

## Block diagram

```
            VDD
             |
   EN --> [cuarta_pd] -- en_buf/enb_buf --> clamps on vp, vpt (to VDD) and vn, vc, vsk, vnt, VREF (to VSS)
             |                 |
             |           [cuarta_startup] -- pulls vp down while the core current is low
             |                 |
             |   vp    +---------------------------------------------+
             +-------> | cuarta_core                                  |
             |         |  PMOS copies on vp, Q1 (1 unit) and R1 + Q2  |
             |         |  (8 units), strings R2 + R3 tapped at x, y,  | --> VREF (5 pF load)
             |         |  tap copies s*I into x (MN1) and y (MN2),    |
             |         |  MP_y diode closes the loop on vp,           |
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

RESULTS_TABLE

## Getting started

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy and pytest,
and `signoff`, the sign-off tool of this workplace, which judges every figure against the locked limits.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the list of open items in `signoff/pending`.

Run the macro at typical, waking from EN and printing VREF and IREF in both ranges:

    make typical

Run the project's own tests and the whole sign-off (this is what CI runs, through `.ci/run`):

    make check

One bench at one corner while designing, for example the wake-up at the slow corner:

    make sim BENCH=wake CORNER=ss

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file as a SPICE subcircuit, and the macro netlist `cuarta.spice` above them |
| `benches/` | ngspice decks, one for each sign-off bench, their shared fixture, and design-time decks in `blocks/` |
| `cuarta/` | Python: bench post-processing, measures, an ngspice session and the trim search |
| `tests/` | pytest tests of the Python code, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the list of open items |
| `doc/` | the design review table, the start-up and resistor notes, and the design failures met so far |
