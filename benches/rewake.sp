rewake: EN low for 0.3, 1, 3 and 10 us after a settled wake-up, each high phase 40 us
.include ../cells/cuarta.spice
.include fixture.spice
Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF cuarta
.param vdd=1.8 code=16 wake_step=100n
.csparam wake_step={wake_step}
.csparam supply={vdd}
* ngspice's default reltol leaves VREF's slow tail about 1 mV off, enough to move a settling time by several
* percent (Design failures, The wake bench's step)
.options reltol=1e-5

.control
foreach range 0 1
  alterparam rng = $range
  reset
  alter @VEN[pwl] = [ 0 0 2u 0 2.02u $&supply 42u $&supply 42.02u 0 42.3u 0 42.32u $&supply 82.3u $&supply 82.32u 0 83.3u 0 83.32u $&supply 123.3u $&supply 123.32u 0 126.3u 0 126.32u $&supply 166.3u $&supply 166.32u 0 176.3u 0 176.32u $&supply ]
  tran $&wake_step 216.3u 0 $&wake_step
  meas tran vref_end avg v(VREF) from=214.3u to=216.3u
  meas tran iref_end avg i(VIREF) from=214.3u to=216.3u
  meas tran idd_end avg i(VSUP) from=214.3u to=216.3u
  echo cuarta range $range vref $&vref_end iref $&iref_end idd $&idd_end
  wrdata rewake_en_$range v(EN)
  linearize v(VREF) i(VIREF)
  wrdata rewake_$range v(VREF) i(VIREF)
end
.endc
