wake: EN steps high at 2 us, VREF and IREF waveforms for their settling times, both ranges
.include ../cells/cuarta.spice
.include fixture.spice
Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF cuarta
.param vdd=1.8 code=16 wake_step=100n
.csparam wake_step={wake_step}
* ngspice's default reltol leaves VREF's slow tail about 1 mV off, enough to move a settling time by several
* percent (Design failures, The wake bench's step)
.options reltol=1e-5

.control
foreach range 0 1
  alterparam rng = $range
  reset
  tran $&wake_step 42u 0 $&wake_step
  meas tran vref_end avg v(VREF) from=40u to=42u
  meas tran iref_end avg i(VIREF) from=40u to=42u
  meas tran idd_end avg i(VSUP) from=40u to=42u
  meas tran pull_end avg v(xdut.xstart.pull) from=40u to=42u
  echo cuarta range $range vref $&vref_end iref $&iref_end idd $&idd_end pull $&pull_end
  linearize v(VREF) i(VIREF)
  wrdata wake_$range v(VREF) i(VIREF)
end
.endc
