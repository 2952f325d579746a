vtc: VREF from 0 to 70 C, untrimmed, each point from its own wake-up transient
* reset brings back the corner's temperature, so each point sets its own after the reset
.include ../cells/cuarta.spice
.include fixture.spice
Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF cuarta
.param vdd=1.8 code=16 rng=0

.control
foreach celsius 0 10 20 30 40 50 60 70
  reset
  option temp = $celsius
  tran 200n 60u
  meas tran vref_end avg v(VREF) from=56u to=60u
  meas tran iref_end avg i(VIREF) from=56u to=60u
  meas tran idd_end avg i(VSUP) from=56u to=60u
  echo cuarta temp $celsius vref $&vref_end iref $&iref_end idd $&idd_end
end
.endc
