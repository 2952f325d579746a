wake_split: one wake-up from EN in the 4 uA range, with the start-up's pull, the core's lines and the core current
.include ../../cells/cuarta.spice
.include ../fixture.spice
Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF cuarta
.param vdd=1.8 code=16 rng=1 maxstep=10n tol=1e-4
VSTEP step_level 0 {maxstep}
VTOL tol_level 0 {tol}

* reltol 1e-4 rather than 1e-3: the slow mode's share of the release is a few mV on vn, about the default
* tolerance, and with it VREF's settling time wandered by up to 9% between steps of 10, 5, 2.5 and 1.25 ns
.control
let step = @vstep[dc]
set step = "$&step"
let tol = @vtol[dc]
set tol = "$&tol"
option reltol=$tol
save v(VREF) i(VIREF) i(VSUP) v(vsup0) v(xdut.vn) v(xdut.g) v(xdut.vp) v(xdut.xstart.pull) @m.xdut.xtrim.xpf.xa.msky130_fd_pr__pfet_01v8_lvt[id]
tran $step 62u 0 $step
meas tran vref_end avg v(VREF) from=60u to=62u
meas tran iref_end avg i(VIREF) from=60u to=62u
meas tran idd_end avg i(VSUP) from=60u to=62u
let level = v(vsup0)[0]
echo cuarta vref $&vref_end iref $&iref_end idd $&idd_end vdd $&level step $step tol $tol

* core current: the trim block's feed copy is one core unit on vp (I/2) and stays schematic under
* extraction. The start-up's sense copy is no use here, since its drain saturates once the pull lets go.
let icore = 2*@m.xdut.xtrim.xpf.xa.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata wake_split.txt v(VREF) i(VIREF) icore v(xdut.vn) v(xdut.g) v(xdut.vp) v(xdut.xstart.pull)
.endc
