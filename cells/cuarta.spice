* cuarta: macro netlist, the level above the four leaves
.subckt cuarta VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF
XCORE VDD VSS VREF vp vpc g g vn vc vsk d1l cuarta_core
XSTART VDD VSS en_buf vp vpc g vn d1l cuarta_startup
XTRIM VDD VSS vp vpt vnt TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE iout cuarta_trim
XPD VDD VSS EN en_buf enb_buf vp g vpt vn vc vsk vnt VREF iout IREF cuarta_pd
.ends
