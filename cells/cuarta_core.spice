* cuarta_core: opamp-less bandgap core with merged load and VREF follower

* res_high_po unit segment, W 1 um L 32 um, about 10.7 kohm
.subckt cuarta_core_r1 a b vss
XR a b vss sky130_fd_pr__res_high_po w=1 l=32
.ends

.subckt cuarta_core_r4 a b vss
X1 a n1 vss cuarta_core_r1
X2 n1 n2 vss cuarta_core_r1
X3 n2 n3 vss cuarta_core_r1
X4 n3 b vss cuarta_core_r1
.ends

.subckt cuarta_core_r16 a b vss
X1 a n1 vss cuarta_core_r4
X2 n1 n2 vss cuarta_core_r4
X3 n2 n3 vss cuarta_core_r4
X4 n3 b vss cuarta_core_r4
.ends

* PMOS unit under a cascode on vpc, carries s*I
* The cascode gives the copies their output resistance, so the unit is one long device with only 64 um2 on vp,
* which keeps the slow loop pole at vp as high as matching allows.
.subckt cuarta_core_pc d g gc s
XA m g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC d gc m s sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

* the same unit as a self-cascode pair, for the sink reference that must conduct before vpc exists
.subckt cuarta_core_pu d g s
XA m g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB d g m s sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

.subckt cuarta_core VDD VSS VREF vp vpd vn vc vsk

* branch a: two units into Q1
XPA1 a vp vpc VDD cuarta_core_pc
XPA2 a vp vpc VDD cuarta_core_pc
XQ1 VSS VSS a sky130_fd_pr__pnp_05v5_W3p40L3p40

* branch b: two units into R1 (6 units) and Q2 (eight units)
XPB1 b vp vpc VDD cuarta_core_pc
XPB2 b vp vpc VDD cuarta_core_pc
XR1A b r1m VSS cuarta_core_r4
XR1B r1m r1n VSS cuarta_core_r1
XR1C r1n e2 VSS cuarta_core_r1
XQ2A VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* string a: R2 (65 units) to x, R3 (21 units) to ground
XR2A1 a a1 VSS cuarta_core_r16
XR2A2 a1 a2 VSS cuarta_core_r16
XR2A3 a2 a3 VSS cuarta_core_r16
XR2A4 a3 a4 VSS cuarta_core_r16
XR2A5 a4 x VSS cuarta_core_r1
XR3A1 x a5 VSS cuarta_core_r16
XR3A2 a5 a6 VSS cuarta_core_r4
XR3A3 a6 VSS VSS cuarta_core_r1

* string b, the same
XR2B1 b b1 VSS cuarta_core_r16
XR2B2 b1 b2 VSS cuarta_core_r16
XR2B3 b2 b3 VSS cuarta_core_r16
XR2B4 b3 b4 VSS cuarta_core_r16
XR2B5 b4 y VSS cuarta_core_r1
XR3B1 y b5 VSS cuarta_core_r16
XR3B2 b5 b6 VSS cuarta_core_r4
XR3B3 b6 VSS VSS cuarta_core_r1

* tap copies: s*I into x through MN1, MP_y's s*I into y through MN2
* MN1 and MN2 are 80 um2 each (offset about 0.4 mV), since their gate capacitance slows the loop.
* Their cascodes hold both drains at one voltage.
XPX vn vp vpc VDD cuarta_core_pc
XMC1 vn vc d1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN1 d1 vn x VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPY vpd vpd vpc VDD cuarta_core_pc
XMC2 vpd vc d2 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 d2 vn y VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VREF readout: follower MN3 holds xr at x, m*I (four units) through R4 (23 units, VREF near 1.0 V)
XMC3 VDD vc d3 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN3 d3 vn xr VSS sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR1 VREF vp vpc VDD cuarta_core_pc
XPR2 VREF vp vpc VDD cuarta_core_pc
XPR3 VREF vp vpc VDD cuarta_core_pc
XPR4 VREF vp vpc VDD cuarta_core_pc
XR4A VREF r4a VSS cuarta_core_r16
XR4B r4a r4b VSS cuarta_core_r4
XR4C r4b r4c VSS cuarta_core_r1
XR4D r4c r4d VSS cuarta_core_r1
XR4E r4d xr VSS cuarta_core_r1

* cascode bias: vc is one cascode VGS above an lvt diode, so MN1 to MN3 keep about 0.45 V
XPC vc vp vpc VDD cuarta_core_pc
XNCB vc vc vcl VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNCL vcl vcl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate vpc: a weak PMOS diode fed from the sink mirror, so it tracks VDD
* PS and the vpc branch stay uncascoded, so they conduct first when the start-up pulls vp down
XNPC vpc vsk VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPPC vpc vpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink for m*I plus MN3's s*I, ratio 5 to its reference
XPS vsk vp VDD cuarta_core_pu
XNSR vsk vsk VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS1 xr vsk VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS2 xr vsk VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS3 xr vsk VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS4 xr vsk VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS5 xr vsk VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
CWVP vp VSS 30f
CWVN vn VSS 20f
CWVC vc VSS 20f
CWVPC vpc VSS 30f
CWA a VSS 15f
CWB b VSS 15f
CWX x VSS 15f
CWY y VSS 15f
CWXR xr VSS 15f
.ends
