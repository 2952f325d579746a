candidate_wake: the wake bench on the macro built from the candidate core and start-up, both ranges
.include ../../cells/cuarta.spice
.include candidate/candidate_core.spice
.include candidate/candidate_startup.spice
.include ../fixture.spice

* the macro with the candidate's two blocks in place of the core and the start-up
.subckt candidate_cuarta VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF
XCORE VDD VSS VREF vp vpc g g vn vc vsk d1h candidate_core
XSTART VDD VSS en_buf vp vpc g vn d1h candidate_startup
XTRIM VDD VSS vp vpt vnt TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE iout cuarta_trim
XPD VDD VSS EN en_buf enb_buf vp g vpt vn vc vsk vnt VREF iout IREF cuarta_pd
.ends
Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF candidate_cuarta
.param vdd=1.8 code=16 wake_step=100n
.csparam wake_step={wake_step}
* ngspice's default reltol leaves VREF's slow tail about 1 mV off, enough to move a settling time by several
* percent (Design failures, The wake bench's step); the wake bench's settings, so that both read alike
.options reltol=1e-5

.control
foreach range 0 1
  alterparam rng = $range
  reset
  tran $&wake_step 42u 0 $&wake_step
  meas tran vref_end avg v(VREF) from=40u to=42u
  meas tran iref_end avg i(VIREF) from=40u to=42u
  meas tran idd_end avg i(VSUP) from=40u to=42u
  echo cuarta range $range vref $&vref_end iref $&iref_end idd $&idd_end
  linearize v(VREF) i(VIREF)
  wrdata wake_$range v(VREF) i(VIREF)
end
.endc
