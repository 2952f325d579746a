* cuarta_pd: enable buffer, power-down clamps and IREF isolation

* SPICE names are case-blind, so the buffered enable is en_buf here, never en next to EN
.subckt cuarta_pd VDD VSS EN en_buf enb_buf vp g vpt vn vc vsk vnt VREF iout IREF

* enable buffer, L 1 um against leakage
XB1P enb_buf EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1N enb_buf EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2P en_buf enb_buf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2N en_buf enb_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS gate lines to VDD
* L 2 um, because their leakage into vp shifts the core current (1 nA moves I by about 1%)
XUVP vp en_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUG g en_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUVT vpt en_buf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS gate lines and VREF to VSS
XDVN vn enb_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDVC vc enb_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDVS vsk enb_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDVT vnt enb_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDVR VREF enb_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* IREF isolation, lvt pair so both halves still conduct near 0.8 V at ss and 1.62 V
XTGN iout en_buf IREF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTGP iout enb_buf IREF VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads
CWEN en_buf VSS 20f
CWENB enb_buf VSS 20f
.ends
