* cuarta_trim: binary PMOS trim array with its own bias lines vpt and vnt

* copy of the core's uncascoded PMOS unit, so the feed copy matches the core's own copies
.subckt cuarta_trim_pu d g s
XA m g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB d g m s sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

* self-cascode NMOS unit on vnt, 0.23 uA, 0.9% sigma
* the wide cascode half (ratio 256) gives an early voltage of a few hundred volts, because
* the legs' drains ride on vpt, which follows VDD
.subckt cuarta_trim_nu d g s
XA m g s s sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB d g m s sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

* array unit, one LSB (13.9 nA, 55.6 nA in the 4 uA range), 3.8% sigma at 1 uA
* pfet_01v8 rather than lvt, because it matches about twice as well for its gate area,
* and the gate area of all 121 units is what vpt must slew at wake-up
.subckt cuarta_trim_au d g s
XA m g s s sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB d g m s sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt cuarta_trim_a2 d g s
X1 d g s cuarta_trim_au
X2 d g s cuarta_trim_au
.ends

.subckt cuarta_trim_a4 d g s
X1 d g s cuarta_trim_a2
X2 d g s cuarta_trim_a2
.ends

.subckt cuarta_trim_a8 d g s
X1 d g s cuarta_trim_a4
X2 d g s cuarta_trim_a4
.ends

.subckt cuarta_trim_a16 d g s
X1 d g s cuarta_trim_a8
X2 d g s cuarta_trim_a8
.ends

.subckt cuarta_trim VDD VSS vp vpt vnt TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE iout

* feed copy, one core unit (0.70 uA at tt) into three NMOS units
XPF vnt vp VDD cuarta_trim_pu
XNF1 vnt vnt VSS cuarta_trim_nu
XNF2 vnt vnt VSS cuarta_trim_nu
XNF3 vnt vnt VSS cuarta_trim_nu

* legs of two NMOS units (2/3 of the copy), leg 0 always on, legs 1 to 3 with RANGE
* leg 0's switch has its gate on VDD so that all four legs see the same drain voltage
XSL0 vpt VDD l0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL0A l0 vnt VSS cuarta_trim_nu
XNL0B l0 vnt VSS cuarta_trim_nu
XSL1 vpt RANGE l1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL1A l1 vnt VSS cuarta_trim_nu
XNL1B l1 vnt VSS cuarta_trim_nu
XSL2 vpt RANGE l2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL2A l2 vnt VSS cuarta_trim_nu
XNL2B l2 vnt VSS cuarta_trim_nu
XSL3 vpt RANGE l3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL3A l3 vnt VSS cuarta_trim_nu
XNL3B l3 vnt VSS cuarta_trim_nu

* vpt diode, 32 units
* The feed copy's long device sits at a lower VSD than the core's cascoded units and carries about 6% less,
* so 32 units (not 34) put code 16 at 1 uA at tt.
XPD1 vpt vpt VDD cuarta_trim_a16
XPD2 vpt vpt VDD cuarta_trim_a16

* base, 56 units
XAB1 nbase vpt VDD cuarta_trim_a16
XAB2 nbase vpt VDD cuarta_trim_a16
XAB3 nbase vpt VDD cuarta_trim_a16
XAB4 nbase vpt VDD cuarta_trim_a8

* trim bits
XA0 nb0 vpt VDD cuarta_trim_au
XA1 nb1 vpt VDD cuarta_trim_a2
XA2 nb2 vpt VDD cuarta_trim_a4
XA3 nb3 vpt VDD cuarta_trim_a8
XA4 nb4 vpt VDD cuarta_trim_a16

* pass switches, lvt for gate drive at 1.62 V with iout near 0.8 V, about 8 units per um
* the base's switch is always on, so every group reaches iout through a like drop
XSB nbase VDD iout VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS4 nb4 TRIM4 iout VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 nb3 TRIM3 iout VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 nb2 TRIM2 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1 nb1 TRIM1 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0 nb0 TRIM0 iout VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
CWVPT vpt VSS 50f
CWVNT vnt VSS 10f
CWIOUT iout VSS 30f
.ends
