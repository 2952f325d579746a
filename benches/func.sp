func: the macro wakes from EN and delivers VREF and IREF at mid-scale code 16 in both ranges
.include ../cells/cuarta.spice
.include fixture.spice
Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF cuarta
.param vdd=1.8 code=16

.control
foreach range 0 1
  alterparam rng = $range
  reset
  tran 200n 60u
  meas tran vref_end avg v(VREF) from=56u to=60u
  meas tran iref_end avg i(VIREF) from=56u to=60u
  meas tran idd_end avg i(VSUP) from=56u to=60u
  echo cuarta range $range vref $&vref_end iref $&iref_end idd $&idd_end
end
.endc
