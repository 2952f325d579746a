idd: supply current of the macro alone, EN high in the 4 uA range, then EN low
.include ../cells/cuarta.spice
.include fixture.spice
VIDD VDD vdd_macro DC 0
Xdut vdd_macro 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF cuarta
.param vdd=1.8 code=16 rng=1 en_off=50u

.control
tran 20n 150u 0 100n
meas tran vref_on avg v(VREF) from=45u to=50u
meas tran iref_on avg i(VIREF) from=45u to=50u
meas tran idd_on avg i(VIDD) from=45u to=50u
meas tran vref_off avg v(VREF) from=140u to=150u
meas tran iref_off avg i(VIREF) from=140u to=150u
meas tran idd_off avg i(VIDD) from=140u to=150u
echo cuarta state on vref $&vref_on iref $&iref_on idd $&idd_on
echo cuarta state off vref $&vref_off iref $&iref_off idd $&idd_off
.endc
