stab: the core loop kicked by a small current step out of vp, its gain node g recorded, and Tian's return ratio at the g/gate break
.include ../cells/cuarta.spice
.include fixture.spice
XCORE VDD 0 VREF vp vpc vpf g gate vn vc vsk cuarta_core
XSTART VDD 0 en_buf vp vpc vpf g vn cuarta_startup
XTRIM VDD 0 vp vpt vnt TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE iout cuarta_trim
XPD VDD 0 EN en_buf enb_buf vp g vpt vn vc vsk vnt VREF iout IREF cuarta_pd
.param vdd=1.8 code=16 rng=1 kick=100n stab_step=50n
.csparam stab_step={stab_step}
* the kick's tail is a few millivolts on VREF, so the default reltol would shift it
.options reltol=1e-4

* loop break at MG's gate, where the loop is one-way: voltage probe in series, current probe into the gate
VPROBE g gate DC 0 AC 0
IPROBE 0 gate DC 0 AC 0

* kick: a step of current out of vp at 40 us
IKICK vp 0 PWL(0 0 40u 0 40.01u {kick})

.nodeset v(vp)={vdd-0.85} v(vn)=0.9 v(vc)=1.1 v(VREF)=1.05 v(en_buf)={vdd}

.control
tran $&stab_step 80u 0 $&stab_step
let level = v(vsup0)[0]
set supply = "$&level"
meas tran vref_end avg v(VREF) from=38u to=40u
meas tran iref_end avg i(VIREF) from=38u to=40u
meas tran idd_end avg i(VSUP) from=38u to=40u
echo cuarta vref $&vref_end iref $&iref_end idd $&idd_end
linearize v(g) v(VREF)
wrdata stab_kick.txt v(g) v(VREF)

* return ratio: voltage injection, then current injection, from an .op with EN held high and checked
alter @VEN[pwl] = [ 0 $supply 1 $supply ]
op
let op_vref = v(VREF)
echo cuarta op_vref $&op_vref
alter VPROBE ac = 1
alter IPROBE ac = 0
ac dec 10 1 100meg
wrdata stab_tian_v.txt v(g) i(VPROBE)
alter VPROBE ac = 0
alter IPROBE ac = 1
ac dec 10 1 100meg
wrdata stab_tian_i.txt v(g) i(VPROBE)
.endc
