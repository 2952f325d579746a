psrr: VREF's rejection of a 1 kHz ripple on VDD, in a transient from the working state
.include ../cells/cuarta.spice
.include fixture.spice
Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF cuarta
.param vdd=1.62 code=16 rng=0 ripple=10m

* The fixture's ripple starts at 50 us, after wake-up, so the figure never rests on an .op that could sit in the
* zero state.
.control
tran 1u 4.05m 0 1u
meas tran vref_end avg v(VREF) from=40u to=50u
meas tran iref_end avg i(VIREF) from=40u to=50u
meas tran idd_end avg i(VSUP) from=40u to=50u
echo cuarta vref $&vref_end iref $&iref_end idd $&idd_end
linearize v(VDD) v(VREF)
wrdata psrr_wave.txt v(VDD) v(VREF)
.endc
