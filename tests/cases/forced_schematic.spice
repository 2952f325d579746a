* cuarta_core, a small schematic with its strings in subcircuits

.subckt cuarta_core_segment a b vss
XR a b vss sky130_fd_pr__res_high_po_1p41 l=45.5
.ends

.subckt cuarta_core_pair a b vss
X1 a n1 vss cuarta_core_segment
X2 n1 b vss cuarta_core_segment
.ends

.subckt cuarta_core_mirror d g gc s
XA m g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC d gc m s sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

.subckt cuarta_core VDD VSS VREF vp vpc vpf g gate vn vc vsk
XQ1 VSS VSS a sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 VSS VSS b sky130_fd_pr__pnp_05v5_W3p40L3p40

* string a
XR2A a x VSS cuarta_core_pair
XR3A1 x a5 VSS cuarta_core_segment
XR3A2 a5 VSS VSS cuarta_core_pair

* string b
XR2B b y VSS cuarta_core_pair
XR3B1 y b5 VSS cuarta_core_segment
XR3B2 b5 VSS VSS cuarta_core_pair

XMN1 d1 vn x VSS sky130_fd_pr__nfet_01v8 w=20 l=7.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2 g vc d2 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 d2 vn y VSS sky130_fd_pr__nfet_01v8 w=20 l=7.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN3 d3 vn xr VSS sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
