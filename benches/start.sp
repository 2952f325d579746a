start: VREF after each start-up case, from EN edges, supply ramps, partial states and a supply step
.include ../cells/cuarta.spice
.include fixture.spice
Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF cuarta
.param vdd=1.8 code=16 rng=0 vp_start=1.8

* Every case starts from the gate line vp at vp_start: VDD (EN low), 0 (supply off) or part way (partial current).
* reset restores the sources, so each case alters them after its reset.
.ic v(xdut.vp)={vp_start}

.control
* EN from zero current
alterparam vp_start = 1.8
reset
tran 100n 40u
let level = v(vsup0)[0]
set supply = "$&level"
meas tran vref_end avg v(VREF) from=38u to=40u
meas tran idd_end avg i(VSUP) from=38u to=40u
echo cuarta case en_step vref $&vref_end idd $&idd_end

* EN low for 1 us
reset
alter @VEN[pwl] = [ 0 0 2u 0 2.02u $supply 30u $supply 30.02u 0 31u 0 31.02u $supply ]
tran 100n 70u
meas tran vref_end avg v(VREF) from=68u to=70u
meas tran idd_end avg i(VSUP) from=68u to=70u
echo cuarta case en_toggle vref $&vref_end idd $&idd_end

* partial states with EN high from the start
foreach drop 0.55 0.65 0.75
  let vp_partial = $supply - $drop
  alterparam vp_start = $&vp_partial
  reset
  alter @VEN[pwl] = [ 0 $supply 1 $supply ]
  tran 100n 40u
  meas tran vref_end avg v(VREF) from=38u to=40u
  meas tran idd_end avg i(VSUP) from=38u to=40u
  echo cuarta case partial_$drop vref $&vref_end idd $&idd_end
end

* supply ramps with EN high
alterparam vp_start = 0
reset
alter @VSUP[pwl] = [ 0 0 10u $supply 1 $supply ]
tran 100n 60u
meas tran vref_end avg v(VREF) from=58u to=60u
meas tran idd_end avg i(VSUP) from=58u to=60u
echo cuarta case ramp_10us vref $&vref_end idd $&idd_end

reset
alter @VSUP[pwl] = [ 0 0 1m $supply 2 $supply ]
tran 200n 1.05m
meas tran vref_end avg v(VREF) from=1.04m to=1.05m
meas tran idd_end avg i(VSUP) from=1.04m to=1.05m
echo cuarta case ramp_1ms vref $&vref_end idd $&idd_end

reset
alter @VSUP[pwl] = [ 0 0 5u 1.0 505u 1.4 515u $supply 2 $supply ]
tran 200n 570u
meas tran vref_end avg v(VREF) from=560u to=570u
meas tran idd_end avg i(VSUP) from=560u to=570u
echo cuarta case ramp_linger vref $&vref_end idd $&idd_end

* supply step from the top to the bottom of its range while running
alterparam vp_start = 1.95
reset
alter @VSUP[pwl] = [ 0 1.95 40u 1.95 41u 1.62 2 1.62 ]
alter @VEN[pwl] = [ 0 0 2u 0 2.02u 1.95 40u 1.95 41u 1.62 2 1.62 ]
tran 100n 90u
meas tran vref_end avg v(VREF) from=88u to=90u
meas tran idd_end avg i(VSUP) from=88u to=90u
echo cuarta case vdd_step vref $&vref_end idd $&idd_end
.endc
