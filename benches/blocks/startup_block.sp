startup_block: the core's PNP-off range, cuarta_startup's release and re-arm levels, and the start-up cases under a forced mismatch

* Design-time deck. Models, temperature and vdd come from the header, as for the benches.
* The mismatch is set with alter on the real core's MN2 and on XR3B3, the bottom segment of y's R3,
* so no copy of the core can go stale here. Only the running part's supply is up.

.param part=1 vp_start=0 sense_start=0 pull_start=0
VLEVEL vdd_level 0 {vdd}
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include /work/main/cells/cuarta_core.spice
.include /work/main/cells/cuarta_startup.spice
.include /work/main/cells/cuarta_trim.spice
.include /work/main/cells/cuarta_pd.spice
.include /work/main/cells/cuarta.spice

* part 1: vp forced, g held near its working level, two core units as the meter of I
* A negative i(VGH) means MN2 draws more than the y copy gives, so the closed loop would raise I.
VDDB vddb 0 {vdd*(part==1)}
VPF vpf 0 {vdd}
VGH g_b 0 {(vdd-0.71)*(part==1)}
XBRK vddb 0 vref_b vpf vpc_b vpff_b g_b g_b vn_b vc_b vsk_b cuarta_core
XUB1 meter_b vpf vddb cuarta_core_selfcascode
XUB2 meter_b vpf vddb cuarta_core_selfcascode
VIB meter_b 0 0.6

* part 2: vp ramped down and back up past the start-up, I from two core units
VDDL vddl 0 {vdd*(part==2)}
VDDLM vddl_meter 0 {vdd*(part==2)}
VENL enl 0 {vdd*(part==2)}
VPL vpl 0 PWL(0 {vdd} 20u {vdd} 1020u {vdd-1.05} 2020u {vdd})
* the cascode gate, g and vn of the core stand as sources, which also take the start-up's pulls
VPCL vpcl 0 {vdd*(part==2)-1.05*(part==2)}
VGL gl 0 {(vdd-0.71)*(part==2)}
VNL vnl 0 {0.75*(part==2)}
XLV vddl 0 enl vpl vpcl vpl gl vnl cuarta_startup
XUL1 meter_l vpl vddl_meter cuarta_core_selfcascode
XUL2 meter_l vpl vddl_meter cuarta_core_selfcascode
VIL meter_l 0 0.6

* part 3: the macro in the bench fixture
.include /work/main/benches/fixture.spice
Xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE VREF IREF cuarta
.ic v(xdut.vp)={vp_start} v(xdut.xstart.sense)={sense_start} v(xdut.xstart.pull)={pull_start}

.control
set num_threads=1
option noinit
let vddv = @vlevel[dc]
set vdd_value = "$&vddv"
let vhalf = vddv/2

* part 1: imbalance against I, nominal and three mismatches
* 1 nominal, 2 review (R3 of y 0.2% high, MN2 0.2 mV stronger), 3 the same with MN2 0.2 mV weaker,
* 4 MN2 1 mV weaker
alterparam part=1
let vstart = vddv-0.2
let vstop = vddv-1.3
set sweep_start = "$&vstart"
set sweep_stop = "$&vstop"
foreach mismatch 1 2 3 4
  reset
  alter @vsup[pwl] = [ 0 0 1 0 ]
  let dv0 = @m.xbrk.xmn2.msky130_fd_pr__nfet_01v8[delvto]
  let body = @r.xbrk.xr3b3.xr.x0.rbody[resistance]
  let head = @r.xbrk.xr3b3.xr.x0.rhead[resistance]
  let length0 = @r.xbrk.xr3b3.xr.x0.rbody[l]*1e6
  * y's R3 is 21 segments, so 0.2% of it goes onto the bottom segment's body
  let length3 = length0*(1+0.002*21*(body+head)/body)
  set name = nominal
  if $mismatch = 2
    set name = review
    alter @r.xbrk.xr3b3.xr.x0.rbody[l] = length3
    alter @m.xbrk.xmn2.msky130_fd_pr__nfet_01v8[delvto] = dv0-0.2m
  end
  if $mismatch = 3
    set name = review_mn2_weak
    alter @r.xbrk.xr3b3.xr.x0.rbody[l] = length3
    alter @m.xbrk.xmn2.msky130_fd_pr__nfet_01v8[delvto] = dv0+0.2m
  end
  if $mismatch = 4
    set name = mn2_weak_1mv
    alter @m.xbrk.xmn2.msky130_fd_pr__nfet_01v8[delvto] = dv0+1m
  end
  dc VPF $sweep_start $sweep_stop -2m
  let icore = i(VIB)
  let imbalance = -i(VGH)
  let peak = vecmax(imbalance)
  let ipeak = vecmax(icore*(imbalance ge peak))
  * working point: the lowest I above the peak where the imbalance turns negative
  let iwork = vecmin(icore+1*(imbalance ge 0)+1*(icore le ipeak))
  * PNP-off range: the highest I below the peak where the loop does not grow
  let ioff = vecmax(icore*(imbalance le 0)*(icore lt ipeak))
  let iwork_ua = iwork*1e6
  let ioff_ua = ioff*1e6
  echo i_work_{$name}_ua = $&iwork_ua
  echo pnp_off_top_{$name}_ua = $&ioff_ua
  if $mismatch = 1
    meas dc vp_01 when i(VIB)=0.1u
    meas dc vp_03 when i(VIB)=0.3u
    meas dc vp_05 when i(VIB)=0.5u
    meas dc vp_06 when i(VIB)=0.6u
    set vp_01 = "$&vp_01"
    set vp_03 = "$&vp_03"
    set vp_05 = "$&vp_05"
    set vp_06 = "$&vp_06"
    set iwork_nominal = "$&iwork"
  end
end

* part 2: release on the way down, re-arm on the way up
alterparam part=2
reset
alter @vsup[pwl] = [ 0 0 1 0 ]
tran 0.5u 2020u
meas tran release find i(VIL) when v(xlv.pull)=$&vhalf fall=1
meas tran rearm find i(VIL) when v(xlv.pull)=$&vhalf rise=last
meas tran iq_start find i(VDDL) when i(VIL)=$iwork_nominal cross=1
let release_ua = release*1e6
let rearm_ua = rearm*1e6
let iq_start_na = -iq_start*1e9
echo release_ua = $&release_ua
echo rearm_ua = $&rearm_ua
echo startup_current_at_working_i_na = $&iq_start_na

* part 3: every case with the review mismatch in the macro's core
* cases: 1 EN step, 2 EN low for 1 us, 3 zero current with EN high, 4 to 7 partial states at
* I = 0.1, 0.3, 0.5 and 0.6 uA with the start-up released, 8 partial at 0.3 uA engaged,
* 9 and 10 supply ramps of 10 us and 1 ms, 11 a ramp that lingers at 1.0 to 1.4 V, 12 a supply step
alterparam part=3
foreach case 1 2 3 4 5 6 7 8 9 10 11 12
  alterparam vp_start = $vdd_value
  alterparam sense_start = 0
  alterparam pull_start = $vdd_value
  set stop_time = 400e-6
  set event_time = 2e-6
  set name = en_step
  if $case = 4
    set name = partial_01
    alterparam vp_start = $vp_01
  end
  if $case = 5
    set name = partial_03
    alterparam vp_start = $vp_03
  end
  if $case = 6
    set name = partial_05
    alterparam vp_start = $vp_05
  end
  if $case = 7
    set name = partial_06
    alterparam vp_start = $vp_06
  end
  if $case = 8
    set name = partial_03_engaged
    alterparam vp_start = $vp_03
  end
  if $case >= 4 and $case <= 7
    alterparam sense_start = $vdd_value
    alterparam pull_start = 0
  end
  if $case >= 9 and $case <= 11
    alterparam vp_start = 0
    alterparam pull_start = 0
  end
  reset

  * alter after reset, since reset restores every altered value
  let dv0 = @m.xdut.xcore.xmn2.msky130_fd_pr__nfet_01v8[delvto]
  let body = @r.xdut.xcore.xr3b3.xr.x0.rbody[resistance]
  let head = @r.xdut.xcore.xr3b3.xr.x0.rhead[resistance]
  let length0 = @r.xdut.xcore.xr3b3.xr.x0.rbody[l]*1e6
  let length3 = length0*(1+0.002*21*(body+head)/body)
  alter @r.xdut.xcore.xr3b3.xr.x0.rbody[l] = length3
  alter @m.xdut.xcore.xmn2.msky130_fd_pr__nfet_01v8[delvto] = dv0-0.2m

  if $case = 2
    set name = en_toggle
    alter @VEN[pwl] = [ 0 0 2u 0 2.02u $vdd_value 150u $vdd_value 150.02u 0 151u 0 151.02u $vdd_value ]
    set stop_time = 550e-6
    set event_time = 151e-6
  end
  if $case >= 3 and $case <= 8
    alter @VEN[pwl] = [ 0 $vdd_value 1 $vdd_value ]
    set event_time = 0
  end
  if $case = 3
    set name = zero
  end
  if $case = 9
    set name = ramp_10us
    alter @VSUP[pwl] = [ 0 0 10u $vdd_value 1 $vdd_value ]
    alter @VEN[pwl] = [ 0 0 10u $vdd_value 1 $vdd_value ]
    set event_time = 10e-6
  end
  if $case = 10
    set name = ramp_1ms
    alter @VSUP[pwl] = [ 0 0 1m $vdd_value 2 $vdd_value ]
    alter @VEN[pwl] = [ 0 0 1m $vdd_value 2 $vdd_value ]
    set stop_time = 1.4e-3
    set event_time = 1e-3
  end
  if $case = 11
    set name = ramp_linger
    alter @VSUP[pwl] = [ 0 0 5u 1.0 505u 1.4 515u $vdd_value 2 $vdd_value ]
    alter @VEN[pwl] = [ 0 0 5u 1.0 505u 1.4 515u $vdd_value 2 $vdd_value ]
    set stop_time = 915e-6
    set event_time = 515e-6
  end
  if $case = 12
    set name = vdd_step
    alter @VSUP[pwl] = [ 0 1.95 200u 1.95 201u 1.62 2 1.62 ]
    alter @VEN[pwl] = [ 0 0 2u 0 2.02u 1.95 200u 1.95 201u 1.62 2 1.62 ]
    set stop_time = 600e-6
    set event_time = 201e-6
  end
  tran 50n $stop_time 0 200n
  let tend = $stop_time - 10e-6
  let t38 = $event_time + 38e-6
  let t40 = $event_time + 40e-6
  meas tran vref_end avg v(VREF) from=$&tend to=$stop_time
  meas tran vref_40us avg v(VREF) from=$&t38 to=$&t40
  meas tran pull_end max v(xdut.xstart.pull) from=$&tend to=$stop_time
  echo case_{$name}_vref = $&vref_end
  echo case_{$name}_vref_40us = $&vref_40us
  echo case_{$name}_pull_v = $&pull_end
end
.endc
.end
