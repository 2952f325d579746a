trim_block: cuarta_trim alone, every code in both ranges, load shift and power-down

* Design-time deck. Models, temperature and vdd come from the header, as for the benches.
* A diode-connected copy of the core's PMOS unit stands in for the core here only. It carries
* 0.70 uA, the current of one core unit at tt in cells/cuarta_core.spice.
* For mismatch samples the header loads tt_mm and sets .option seed; `set code16_only` in .spiceinit
* then stops the deck after code 16 in both ranges.

.param code=16 rng=0 shift=0 pd_vp=0 pd_lines=0 wake=0
.include ../../cells/cuarta_trim.spice

* gear, because the trapezoidal rule rings point to point on IREF after an edge in the macro
.options method=gear

* cell supply, measured on its own
VDD VDD 0 {vdd}

* stand-in for the core on a separate supply
* Its mult only divides the kit's threshold mismatch (the devices ignore it otherwise), so vp is the same
* in every mismatch sample and the spread of IREF is the trim path's own, feed copy included.
.subckt standin_unit d g s
XA m g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1e8
XB d g m s sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1e8
.ends
VDDS vdds 0 {vdd}
XST vp vp vdds standin_unit
IST vp 0 {0.70u*(1-pd_vp)}

* power-down: vp to VDD, and vpt and vnt pulled as cuarta_pd does
* with wake=1 the pulls on vpt and vnt let go at 1 us
VPDVP pd_vp_b 0 {vdd*(1-pd_vp)}
VPDL pd_lines 0 PWL(0 {vdd*max(pd_lines,wake)} 1u {vdd*max(pd_lines,wake)} 1.02u {vdd*pd_lines})
VPDLB pd_lines_b 0 PWL(0 {vdd*(1-max(pd_lines,wake))} 1u {vdd*(1-max(pd_lines,wake))} 1.02u {vdd*(1-pd_lines)})
XPUVP vp pd_vp_b vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUVPT vpt pd_lines_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDVNT vnt pd_lines 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* static pins
VT4 TRIM4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VT3 TRIM3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2 TRIM2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 TRIM1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 TRIM0 0 {vdd*(code-2*floor(code/2))}
VRG RANGE 0 {vdd*rng}

XDUT VDD 0 vp vpt vnt TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE iout cuarta_trim

* IREF load: shift source, ammeter, the next stage's diode
VSHIFT iout shifted {shift}
VIREF shifted load DC 0
XNL load load 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
option noinit

* every code, both ranges, each point taken at the end of 1 us of transient
if $?code16_only
  set codes = ( "16" )
else
  set codes = ( "00" "01" "02" "03" "04" "05" "06" "07" "08" "09" "10" "11" "12" "13" "14" "15" "16" "17" "18" "19" "20" "21" "22" "23" "24" "25" "26" "27" "28" "29" "30" "31" )
end
set step_max = 0
foreach r 0 1
  if $r = 0
    set rname = range1
  else
    set rname = range4
  end
  set previous = 0
  foreach code $codes
    alterparam rng=$r
    alterparam code=$code
    reset
    tran 50n 1u
    let ir = i(VIREF)
    let last = length(ir)-1
    let iend = ir[last]
    let drift = abs(iend-ir[0])/iend
    if drift > 1e-4
      echo warning: code $code range $rname still moving
    end
    let iua = iend*1e6
    echo iref_{$rname}_code{$code}_ua = $&iua
    if $previous > 0
      let step = (iend-$previous)/$previous*100
      let largest = $step_max
      if step > largest
        set step_max = "$&step"
      end
    end
    if $code = 16
      let bias = (-i(VDD)[last]-iend)*1e6
      let vout = v(iout)[last]
      echo bias_{$rname}_code16_ua = $&bias
      echo iout_{$rname}_code16_v = $&vout
    end
    if $code = 31
      let bias = (-i(VDD)[last]-iend)*1e6
      let vout = v(iout)[last]
      echo bias_{$rname}_code31_ua = $&bias
      echo iout_{$rname}_code31_v = $&vout
    end
    set previous = "$&iend"
  end
end
if $?code16_only
  quit
end
echo step_max_pct = $step_max

* load node moved by -100 and +100 mV at codes 16 and 31
foreach r 0 1
  if $r = 0
    set rname = range1
  else
    set rname = range4
  end
  foreach c 16 31
    alterparam rng=$r
    alterparam code=$c
    foreach s 0 -0.1 0.1
      alterparam shift=$s
      reset
      tran 50n 1u
      let ir = i(VIREF)
      let iend = ir[length(ir)-1]
      if $s = 0
        set centre = "$&iend"
        set change = 0
      else
        let difference = abs(iend-$centre)/$centre*100
        let largest = $change
        if difference > largest
          set change = "$&difference"
        end
      end
    end
    echo load_shift_{$rname}_code{$c}_pct = $change
    alterparam shift=0
  end
end

* headroom at code 31, 4 uA range: iout at which IREF has fallen by 0.3%
alterparam code=31
alterparam rng=1
reset
dc VSHIFT 0 1.2 0.005
let ir = i(VIREF)
let ratio = ir/ir[0]
meas dc headroom_iout_v find v(iout) when ratio=0.997 cross=1
echo headroom_iout_v = $&headroom_iout_v

* wake of vnt and vpt at code 16 with vp already settled: last time IREF is outside 1% and 2% of its final value
alterparam code=16
alterparam wake=1
foreach r 0 1
  if $r = 0
    set rname = range1
  else
    set rname = range4
  end
  alterparam rng=$r
  reset
  tran 20n 41u
  let ir = i(VIREF)
  meas tran final avg ir from=38u to=40u
  let outside = abs(ir-final)/final gt 0.01
  let wake_us = (vecmax(time*outside)-1u)*1e6
  echo wake_{$rname}_1pct_us = $&wake_us
  let outside = abs(ir-final)/final gt 0.02
  let wake_us = (vecmax(time*outside)-1u)*1e6
  echo wake_{$rname}_2pct_us = $&wake_us
end
alterparam wake=0

* power-down at code 31, 4 uA range: vp at VDD alone, then with vpt and vnt pulled
alterparam code=31
alterparam rng=1
alterparam pd_vp=1
reset
tran 50n 1u
let ir = i(VIREF)
let ioff = abs(ir[length(ir)-1])*1e9
echo iref_vp_high_na = $&ioff
alterparam pd_lines=1
reset
tran 50n 1u
let ir = i(VIREF)
let ioff = abs(ir[length(ir)-1])*1e9
let ileak = -i(VDD)[length(ir)-1]*1e9
echo iref_powerdown_na = $&ioff
echo idd_powerdown_na = $&ileak

* supply from 1.62 to 1.95 V at code 16, stand-in current held
alterparam pd_vp=0
alterparam pd_lines=0
alterparam code=16
foreach r 0 1
  if $r = 0
    set rname = range1
  else
    set rname = range4
  end
  alterparam rng=$r
  foreach v 1.62 1.95
    alterparam vdd=$v
    reset
    tran 50n 1u
    let ir = i(VIREF)
    let iend = ir[length(ir)-1]
    if $v = 1.62
      set ilow = "$&iend"
    else
      let change = (iend-$ilow)/$ilow*100
      echo supply_{$rname}_pct = $&change
    end
  end
end
.endc

.end
