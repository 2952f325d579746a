* cuarta: macro netlist, the level above the four leaves
.subckt cuarta VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF
XCORE VDD VSS VREF vp vpc vpf g g vn vc vsk cuarta_core
XSTART VDD VSS en_buf vp vpc vpf g vn cuarta_startup
XTRIM VDD VSS vp vpt vnt TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE iout cuarta_trim
XPD VDD VSS EN en_buf enb_buf vp g vpt vn vc vsk vnt VREF iout IREF cuarta_pd
.ends
