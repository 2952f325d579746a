* cuarta_trim: binary PMOS trim array with its own bias lines vpt and vnt

* copy of the core's PMOS unit, so the feed copy matches the core's own copies
.subckt cuarta_trim_feed_unit d g s
XA m g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB d g m s sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

* NMOS unit on vnt, 0.35 uA
* Narrow and long, so it runs in strong inversion, where its match follows L rather than gate area,
* and vnt charges quickly at wake-up. Two L 16 halves, since the kit's models fail above L 20.
* The cascode half (W/L 500 times the long part's) holds the legs' current while their drains follow VDD.
.subckt cuarta_trim_nmos_unit d g s
XA1 m1 g s s sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XA2 m2 g m1 s sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB d g m2 s sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* array unit, one LSB: 13.9 nA, 55.6 nA in the 4 uA range
* pfet_01v8 rather than lvt, because it matches about twice as well for its gate area.
* L 6 at the narrowest W trades matching (about 5% a unit at 1 uA) against the gate area
* that vpt must slew at wake-up; the W 1 L 1 cascode half keeps the output's VDD dependence small.
.subckt cuarta_trim_array_unit d g s
XA m g s s sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB d g m s sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt cuarta_trim_array_2 d g s
X1 d g s cuarta_trim_array_unit
X2 d g s cuarta_trim_array_unit
.ends

.subckt cuarta_trim_array_4 d g s
X1 d g s cuarta_trim_array_2
X2 d g s cuarta_trim_array_2
.ends

.subckt cuarta_trim_array_8 d g s
X1 d g s cuarta_trim_array_4
X2 d g s cuarta_trim_array_4
.ends

.subckt cuarta_trim_array_16 d g s
X1 d g s cuarta_trim_array_8
X2 d g s cuarta_trim_array_8
.ends

.subckt cuarta_trim VDD VSS vp vpt vnt TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE iout

* feed copy, one core unit (0.70 uA at tt) into two NMOS units
XPF vnt vp VDD cuarta_trim_feed_unit
XNF1 vnt vnt VSS cuarta_trim_nmos_unit
XNF2 vnt vnt VSS cuarta_trim_nmos_unit

* range select, high in the 1 uA range
XRP range_low RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN range_low RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* legs: four units (1.4 uA) always on, two more with RANGE (2.1 uA in the 4 uA range)
* The fixed leg's switch has its gate on VDD so that both legs see the same drain voltage.
* The 1 uA range keeps 2/3 of the legs' current rather than 1/4, since that current slews vpt at wake-up;
* the vpt diode switches instead (98 units against 37) to keep the 4:1 ratio.
XSLF vpt VDD leg_fixed VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL1 leg_fixed vnt VSS cuarta_trim_nmos_unit
XNL2 leg_fixed vnt VSS cuarta_trim_nmos_unit
XNL3 leg_fixed vnt VSS cuarta_trim_nmos_unit
XNL4 leg_fixed vnt VSS cuarta_trim_nmos_unit
XSLR vpt RANGE leg_range VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL5 leg_range vnt VSS cuarta_trim_nmos_unit
XNL6 leg_range vnt VSS cuarta_trim_nmos_unit

* vpt diode: 37 units always, 61 more in the 1 uA range (98 units)
* Code 16 is 72 units, so IREF at code 16 is 72/98 of 1.4 uA and 72/37 of 2.1 uA, about 3% above nominal
* at tt. That centres the codes' span between the low and high sheet-resistance corners.
XPD1 vpt vpt VDD cuarta_trim_array_16
XPD2 vpt vpt VDD cuarta_trim_array_16
XPD3 vpt vpt VDD cuarta_trim_array_4
XPD4 vpt vpt VDD cuarta_trim_array_unit
XPS1 diode_low vpt VDD cuarta_trim_array_16
XPS2 diode_low vpt VDD cuarta_trim_array_16
XPS3 diode_low vpt VDD cuarta_trim_array_16
XPS4 diode_low vpt VDD cuarta_trim_array_8
XPS5 diode_low vpt VDD cuarta_trim_array_4
XPS6 diode_low vpt VDD cuarta_trim_array_unit
XSD diode_low range_low vpt VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* base, 56 units
XAB1 nbase vpt VDD cuarta_trim_array_16
XAB2 nbase vpt VDD cuarta_trim_array_16
XAB3 nbase vpt VDD cuarta_trim_array_16
XAB4 nbase vpt VDD cuarta_trim_array_8

* trim bits
XA0 nb0 vpt VDD cuarta_trim_array_unit
XA1 nb1 vpt VDD cuarta_trim_array_2
XA2 nb2 vpt VDD cuarta_trim_array_4
XA3 nb3 vpt VDD cuarta_trim_array_8
XA4 nb4 vpt VDD cuarta_trim_array_16

* pass switches, lvt for gate drive at 1.62 V with iout near 0.8 V, about 8 units per um
* the base's switch is always on, so every group reaches iout through a like drop
XSB nbase VDD iout VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS4 nb4 TRIM4 iout VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 nb3 TRIM3 iout VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 nb2 TRIM2 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1 nb1 TRIM1 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0 nb0 TRIM0 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads, vpt across 188 units
CWVPT vpt VSS 80f
CWVNT vnt VSS 10f
CWIOUT iout VSS 30f
.ends
