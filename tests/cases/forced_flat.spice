* cuarta_core, a small flat netlist in the form that extraction gives
.subckt cuarta_core VDD VSS VREF vp vpc vpf g gate vn vc vsk
X0 y vn d2 VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=7.5
X1 d1 vn x VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=7.5
X2 d2 vn y VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=7.5
X3 x vn d1 VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=7.5
X4 d3 vn xr VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=3
X5 g vc d2 VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X6 b net_1_9 VSS sky130_fd_pr__res_high_po_1p41 l=45.5
X7 net_1_9 y VSS sky130_fd_pr__res_high_po_1p41 l=45.5
X8 y net_2_9 VSS sky130_fd_pr__res_high_po_1p41 l=45.5
X9 net_3_9 net_2_9 VSS sky130_fd_pr__res_high_po_1p41 l=45.5
X10 net_3_9 VSS VSS sky130_fd_pr__res_high_po_1p41
+ l=45.5
X11 a net_4_9 VSS sky130_fd_pr__res_high_po_1p41 l=45.5
X12 net_4_9 x VSS sky130_fd_pr__res_high_po_1p41 l=45.5
X13 x net_5_9 VSS sky130_fd_pr__res_high_po_1p41 l=45.5
X14 net_5_9 net_6_9 VSS sky130_fd_pr__res_high_po_1p41 l=45.5
X15 net_6_9 VSS VSS sky130_fd_pr__res_high_po_1p41 l=45.5
X16 VSS VSS b sky130_fd_pr__pnp_05v5_W3p40L3p40
X17 VSS VSS a sky130_fd_pr__pnp_05v5_W3p40L3p40
Cw0 net_2_9 VSS 1.2e-15
Cw1 VDD y 3.4e-16
.ends cuarta_core
