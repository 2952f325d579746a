kick_tail: the core loop kicked by a small current step out of vp, VREF, g, vn and the core current recorded
.include ../../cells/cuarta.spice
.include ../fixture.spice
XCORE VDD 0 VREF vp vpc vpf g g vn vc vsk cuarta_core
XSTART VDD 0 en_buf vp vpc vpf g vn cuarta_startup
XTRIM VDD 0 vp vpt vnt TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE iout cuarta_trim
XPD VDD 0 EN en_buf enb_buf vp g vpt vn vc vsk vnt VREF iout IREF cuarta_pd
.param vdd=1.8 code=16 rng=1 kick=100n maxstep=10n tol=1e-4
VSTEP step_level 0 {maxstep}
VTOL tol_level 0 {tol}

* the stab bench's kick, without its loop break: a step of current out of vp at 40 us
IKICK vp 0 PWL(0 0 40u 0 40.01u {kick})

.nodeset v(vp)={vdd-0.85} v(vn)=0.9 v(vc)=1.1 v(VREF)=1.05 v(en_buf)={vdd}

* reltol 1e-4 as in the wake_split deck
.control
let step = @vstep[dc]
set step = "$&step"
let tol = @vtol[dc]
set tol = "$&tol"
option reltol=$tol
save v(VREF) i(VIREF) i(VSUP) v(vsup0) v(g) v(vn) v(xstart.pull) @m.xtrim.xpf.xa.msky130_fd_pr__pfet_01v8_lvt[id]
tran $step 100u 0 $step
meas tran vref_end avg v(VREF) from=38u to=40u
meas tran iref_end avg i(VIREF) from=38u to=40u
meas tran idd_end avg i(VSUP) from=38u to=40u
meas tran pull_end avg v(xstart.pull) from=38u to=40u
let level = v(vsup0)[0]
echo cuarta vref $&vref_end iref $&iref_end idd $&idd_end vdd $&level pull $&pull_end step $step tol $tol

* core current from the trim block's feed copy, one core unit (I/2), as in the wake_split deck
let icore = 2*@m.xtrim.xpf.xa.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata kick_tail.txt v(VREF) v(g) v(vn) icore
.endc
