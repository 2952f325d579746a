pd_block: power-down current, wake-up, pull-device leakage and IREF isolation around cuarta_pd

* Design-time deck. Models, temperature and vdd come from the header, as for the benches.
* Only the running part's supply is up.

.param part=1 leak_vp=1 leak_vpt=1 leak_vn=0.9 leak_vc=1.1 leak_vsk=0.6 leak_vnt=0.6 leak_vref=1
VLEVEL vdd_level 0 {vdd}
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include /work/main/cells/cuarta_core.spice
.include /work/main/cells/cuarta_startup.spice
.include /work/main/cells/cuarta_trim.spice
.include /work/main/cells/cuarta_pd.spice
.include /work/main/cells/cuarta.spice

* part 1: the two blocks alone, EN low, their lines left to their own pulls
VDDA vdda 0 {vdd*(part==1)}
VENA en_alone 0 0
XPDA vdda 0 en_alone en_a enb_a vp_a g_a vpt_a vn_a vc_a vsk_a vnt_a vref_a iout_a iref_a cuarta_pd
XSTA vdda 0 en_a vp_a vpc_a vp_a g_a vn_a cuarta_startup
XNLA iref_a iref_a 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* parts 2 and 3: the macro in the bench fixture, its supply current through VIDD
.include /work/main/benches/fixture.spice
.param rng=1
VIDD VDD vdd_macro DC 0
Xdut vdd_macro 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF cuarta

* part 4: copies of each pull device, off as in normal operation, at the voltage its line ends
* with in part 3
* PMOS pull-ups: gate at VDD (en high), drain at the line through an ammeter
VDDR vddr 0 {vdd*(part==4)}
VLVP lvp 0 {leak_vp*(part==4)}
VLVPT lvpt 0 {leak_vpt*(part==4)}
VLVN lvn 0 {leak_vn*(part==4)}
VLVC lvc 0 {leak_vc*(part==4)}
VLVS lvsk 0 {leak_vsk*(part==4)}
VLVT lvnt 0 {leak_vnt*(part==4)}
VLVR lvref 0 {leak_vref*(part==4)}
VLVPS lvps 0 {leak_vp*(part==4)}
XRUVP lvp vddr vddr vddr sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRUVT lvpt vddr vddr vddr sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NMOS pull-downs: gate at VSS (enb low)
XRDVN lvn 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDVC lvc 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDVS lvsk 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDVT lvnt 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDVR lvref 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the start-up's pull-down stack, gate low, in series with its enable switch
XRMPD1 lvps 0 rpm1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRMPD2 rpm1 0 rpm2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRMPD3 rpm2 0 rmid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRMEN rmid vddr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
option noinit
let vddv = @vlevel[dc]
set vdd_value = "$&vddv"

* part 1
alterparam part=1
reset
alter @vsup[pwl] = [ 0 0 1 0 ]
tran 1u 1m 0 5u
meas tran blocks_pd avg i(VDDA) from=0.9m to=1m
let blocks_pd_na = -blocks_pd*1e9
echo pd_and_startup_powerdown_na = $&blocks_pd_na

* part 2
alterparam part=2
reset
alter @VEN[pwl] = [ 0 0 1 0 ]
tran 1u 2m 0 5u
meas tran macro_pd avg i(VIDD) from=1.9m to=2m
meas tran macro_vp avg v(xdut.vp) from=1.9m to=2m
let macro_pd_na = macro_pd*1e9
echo macro_powerdown_na = $&macro_pd_na
echo macro_powerdown_vp = $&macro_vp

* part 3: EN rises at 2 us
alterparam part=3
reset
tran 20n 300u 0 50n
meas tran vref_final avg v(VREF) from=290u to=300u
* the last time VREF is outside 1% of its final value
let outside = abs(v(VREF)-vref_final) gt 0.01*vref_final
let t_vref_us = (vecmax(time*outside)-2e-6)*1e6
meas tran idd_on avg i(VIDD) from=290u to=300u
meas tran iref_on avg i(VIREF) from=290u to=300u
meas tran iout_v avg v(xdut.iout) from=290u to=300u
meas tran iref_v avg v(IREF) from=290u to=300u
let vhalf = vddv/2
meas tran release_time when v(xdut.xstart.pull)=$&vhalf fall=1
let iq_ua = (idd_on-iref_on)*1e6
let iref_ua = iref_on*1e6
let drop_mv = (iout_v-iref_v)*1e3
let release_us = (release_time-2e-6)*1e6
echo vref_final_v = $&vref_final
echo t_vref_1pct_us = $&t_vref_us
echo startup_release_us = $&release_us
echo idd_less_iref_ua = $&iq_ua
echo iref_ua = $&iref_ua
echo iref_v = $&iref_v
echo isolation_drop_mv = $&drop_mv
meas tran end_vp avg v(xdut.vp) from=290u to=300u
meas tran end_vpt avg v(xdut.vpt) from=290u to=300u
meas tran end_vn avg v(xdut.vn) from=290u to=300u
meas tran end_vc avg v(xdut.vc) from=290u to=300u
meas tran end_vsk avg v(xdut.vsk) from=290u to=300u
meas tran end_vnt avg v(xdut.vnt) from=290u to=300u
set node_vp = "$&end_vp"
set node_vpt = "$&end_vpt"
set node_vn = "$&end_vn"
set node_vc = "$&end_vc"
set node_vsk = "$&end_vsk"
set node_vnt = "$&end_vnt"
set node_vref = "$&vref_final"

* part 4: terminal leakage of each pull device, junctions included
alterparam part=4
alterparam leak_vp = $node_vp
alterparam leak_vpt = $node_vpt
alterparam leak_vn = $node_vn
alterparam leak_vc = $node_vc
alterparam leak_vsk = $node_vsk
alterparam leak_vnt = $node_vnt
alterparam leak_vref = $node_vref
reset
alter @vsup[pwl] = [ 0 0 1 0 ]
tran 0.1u 10u
let last = length(i(VLVP))-1
* pull-ups print the current they push into their line, pull-downs the current they draw from it
let leak_vp_pa = i(VLVP)[last]*1e12
let leak_vpt_pa = i(VLVPT)[last]*1e12
let leak_vn_pa = -i(VLVN)[last]*1e12
let leak_vc_pa = -i(VLVC)[last]*1e12
let leak_vsk_pa = -i(VLVS)[last]*1e12
let leak_vnt_pa = -i(VLVT)[last]*1e12
let leak_vref_pa = -i(VLVR)[last]*1e12
let leak_vp_startup_pa = -i(VLVPS)[last]*1e12
echo leak_pullup_vp_pa = $&leak_vp_pa
echo leak_pullup_vpt_pa = $&leak_vpt_pa
echo leak_pulldown_vn_pa = $&leak_vn_pa
echo leak_pulldown_vc_pa = $&leak_vc_pa
echo leak_pulldown_vsk_pa = $&leak_vsk_pa
echo leak_pulldown_vnt_pa = $&leak_vnt_pa
echo leak_pulldown_vref_pa = $&leak_vref_pa
echo leak_startup_pull_vp_pa = $&leak_vp_startup_pa
.endc
.end
