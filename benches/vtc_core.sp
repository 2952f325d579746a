vtc_core: the core alone, VREF into 5 pF, 0 to 70 C, each point from its own start
* The core has no start-up of its own, so the bench starts it from initial conditions near its working
* point. The macro joins g and gate, and so does the bench.
.param vdd=1.8
VSUP vsup 0 {vdd}
RSUP vsup VDD 10
XCORE VDD 0 VREF vp vpc vpf g g vn vc vsk cuarta_core

* VREF load, 5 pF of MIM in four pieces
XCL1 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCL2 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCL3 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCL4 VREF 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

.ic v(vp)={vdd-0.85} v(vpc)={vdd-1.05} v(g)={vdd-0.7} v(vn)=0.75 v(vc)=1.1 v(vsk)=0.55 v(VREF)=1.0

.control
foreach celsius 0 10 20 30 40 50 60 70
  reset
  option temp = $celsius
  tran 200n 40u
  meas tran vref_end avg v(VREF) from=36u to=40u
  meas tran idd_end avg i(VSUP) from=36u to=40u
  echo cuarta temp $celsius vref $&vref_end idd $&idd_end
end
.endc
