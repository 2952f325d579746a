# cuarta_core layout: the whole core, from the kit's device generators; lengths in um

# new top cell
load cuarta_core -silent
drc off

# MOS sizes, as in the schematic (a size change is one edit here)
set mir_w 4;   set mir_l 16     ;# mirror unit and self-cascode, lower device (XA)
set cas_w 8;   set cas_l 1      ;# cascode of mirror units and taps (XC), fingers of mir_w
set tap_w 6;   set tap_l 16     ;# tap copy, each of the three in series
set scb_w 16;  set scb_l 2      ;# self-cascode, upper device (XB), four fingers
set mg_w 4;    set mg_l 4       ;# MG
set ppc_w 1;   set ppc_l 12     ;# PPC
set in_w 40;   set in_l 7.5     ;# MN1 and MN2, four rows each
set fol_w 32;  set fol_l 3      ;# MN3, four rows
set casn_w 10; set casn_l 1     ;# MC1 to MC3 and NCB
set ncl_w 4;   set ncl_l 4      ;# NCL
set unit_w 2;  set unit_l 4     ;# sink units, NSR, NPC, MNG, MNO1, MNO2
set fil_l 100                   ;# filter segment (res_high_po_0p35)
set fil_n 3                     ;# filter segments in series, vp to vpf
set cc_side 22.4                ;# XCC, one MIM plate

# unit order: drain net of each mirror unit, row by row from the bottom, in its two arrays,
# and of each sink unit (NS, NSR, NPC) in its array; a change of count is one edit here
set mirror_rows1 {VREF a vp VREF b vp vc VREF}
set mirror_rows2 {VREF b vp VREF a VREF vp VREF}
set sink_rows {xr xr xr xr vsk xr xr xr xr vpc}

# geometry
set P 1.89          ;# resistor slot pitch (width 1.41, spacing 0.48)
set XS 7.0          ;# left edge of slot 0
set YB 9.0          ;# lower row (B)
set YA 63.0         ;# upper row (A)
set PNPX 17.585     ;# PNP array, lower left
set PNPY 118.5
set QP 6.44         ;# PNP pitch, collector rings abut
set xin 40.5        ;# where a, b, VREF and xr enter the MOS area from the left

# drawing helpers
# on the 5 nm grid
proc um {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc hwire {layer x1 x2 y {w 0.5}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.5}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc square {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# metal1 up to metal3
proc stack {x y} {
    square metal1 $x $y 0.5
    square metal2 $x $y 0.6
    square metal3 $x $y 0.6
    square via1 $x $y 0.26
    square via2 $x $y 0.28
}

# substrate tap, metal1 on top
proc ptap {x y} {
    square psubdiff $x $y 0.6
    square locali $x $y 0.5
    square metal1 $x $y 0.5
    square psubdiffcont $x $y 0.17
    square viali $x $y 0.17
}

# label on a 0.2 um square inside its wire, so that a port gets a pin shape
proc label_on {name layer x y {port 0}} {
    box values [um [expr {$x - 0.1}]]um [um [expr {$y - 0.1}]]um [um [expr {$x + 0.1}]]um [um [expr {$y + 0.1}]]um
    label $name FreeSans 0.4um 0 0 0 c $layer
    if {$port} { port make }
}

# resistor slots
proc slot_x {k} { global XS P; expr {$XS + $k * $P + 0.705} }
proc row_y {row} { global YA YB; expr {$row eq "A" ? $YA : $YB} }
proc pad_y {row end} {
    set y [row_y $row]
    expr {$end eq "top" ? $y + 48.58 : $y + 1.08}
}
proc other {end} { expr {$end eq "top" ? "bottom" : "top"} }

# one segment, one generator instance
proc segment {name k row} {
    global XS P rdef
    box values [um [expr {$XS + $k * $P}]]um [um [row_y $row]]um [um [expr {$XS + $k * $P}]]um [um [row_y $row]]um
    getcell $rdef
    identify $name
}

# a row of segments, left to right, from the slot names
proc segment_row {row} {
    global names
    foreach key [lsort -integer -index 0 [dict keys $names]] {
        lassign $key k r
        if {$r eq $row} { segment [dict get $names $key] $k $row }
    }
}

# dummy: both heads to a substrate tap
proc dummy {k row} {
    set x [slot_x $k]
    foreach end {top bottom} {
        set yp [pad_y $row $end]
        set yt [expr {$end eq "top" ? $yp + 2.35 : $yp - 2.35}]
        vwire metal1 $x $yp $yt
        ptap $x $yt
    }
}

# strap between two heads of one end, in one of three styles:
#   bridge: metal1 at the heads (neighbours only)
#   m2: metal2 at the heads, via1 in each
#   m1: metal1 track just beyond the heads (crosses the other string's heads)
proc strap {style row end k1 k2} {
    set x1 [slot_x $k1]
    set x2 [slot_x $k2]
    set y [pad_y $row $end]
    switch $style {
        bridge { hwire metal1 $x1 $x2 $y 1.0 }
        m2 {
            hwire metal2 $x1 $x2 $y
            square via1 $x1 $y 0.26
            square via1 $x2 $y 0.26
        }
        m1 {
            set yt [expr {$end eq "top" ? $y + 1.68 : $y - 1.68}]
            vwire metal1 $x1 $y $yt
            vwire metal1 $x2 $y $yt
            hwire metal1 $x1 $x2 $yt
            set y $yt
        }
    }
    list [expr {($x1 + $x2) / 2.0}] $y
}

# series string through slots {k row}; entry end of the first segment given.
# Consecutive segments in one row share a strap; a change of row (same k)
# drops straight down between the rows. Returns the node points 0..n.
proc series_string {style slots entry} {
    set nodes {}
    lassign [lindex $slots 0] k row
    lappend nodes [list [slot_x $k] [pad_y $row $entry]]
    set end [other $entry]
    for {set i 1} {$i < [llength $slots]} {incr i} {
        lassign [lindex $slots [expr {$i - 1}]] k0 r0
        lassign [lindex $slots $i] k1 r1
        if {$r0 eq $r1} {
            lappend nodes [strap $style $r0 $end $k0 $k1]
            set end [other $end]
        } else {
            # row change: exit end of the upper row to the entry of the lower
            set x [slot_x $k0]
            set y0 [pad_y $r0 $end]
            set y1 [pad_y $r1 [other $end]]
            if {$style eq "m2"} {
                vwire metal2 $x $y0 $y1
                square via1 $x $y0 0.26
                square via1 $x $y1 0.26
            } else {
                vwire metal1 $x $y0 $y1
            }
            lappend nodes [list $x [expr {($y0 + $y1) / 2.0}]]
        }
    }
    lassign [lindex $slots end] k row
    lappend nodes [list [slot_x $k] [pad_y $row $end]]
    return $nodes
}

# unit resistor cell, drawn once
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 RU w 1.41 l 45.5 guard 0
set rdef [instance list celldef RU]
select cell RU
delete

# string slots: R2/R3 of strings a and b alternate (a on odd s), s = 1..86
proc ab_k {s} { expr {14 + $s} }

set slots_a {}
set slots_b {}
for {set s 1} {$s <= 85} {incr s 2} { lappend slots_a [list [ab_k $s] A] }
for {set s 85} {$s >= 1} {incr s -2} { lappend slots_a [list [ab_k $s] B] }
for {set s 2} {$s <= 86} {incr s 2} { lappend slots_b [list [ab_k $s] A] }
for {set s 86} {$s >= 2} {incr s -2} { lappend slots_b [list [ab_k $s] B] }

# R1 in row A (k 12 down to 7), R4 in row B (k 1 to 12)
set slots_r1 {}
for {set k 12} {$k >= 7} {incr k -1} { lappend slots_r1 [list $k A] }
set slots_r4 {}
for {set k 1} {$k <= 12} {incr k} { lappend slots_r4 [list $k B] }

# slot names: units 1..65 of a string are R2, 66..86 R3
set names [dict create]
foreach {name slots} [list A $slots_a B $slots_b] {
    set n 0
    foreach s $slots {
        incr n
        dict set names $s [expr {$n <= 65 ? "R2${name}_$n" : "R3${name}_[expr {$n - 65}]"}]
    }
}
foreach {name slots} [list R1 $slots_r1 R4 $slots_r4] {
    set n 0
    foreach s $slots { dict set names $s ${name}_[incr n] }
}
set dummies {6 A 13 A 14 A 101 A 0 B 13 B 14 B 101 B}
foreach {k row} $dummies { dict set names [list $k $row] RD_$row$k }

# both rows, dummies tied to taps
segment_row A
segment_row B
foreach {k row} $dummies { dummy $k $row }

# series connections
set nodes_a [series_string m2 $slots_a top]
set nodes_b [series_string m1 $slots_b top]
set nodes_r1 [series_string bridge $slots_r1 top]
set nodes_r4 [series_string bridge $slots_r4 top]

# R3 ends to VSS
foreach p [list [lindex $nodes_a end] [lindex $nodes_b end]] {
    lassign $p x y
    vwire metal1 $x $y 4.0
}

# PNP array: Q1 in the centre, Q2 around it
set n 0
for {set j 0} {$j < 3} {incr j} {
    for {set i 0} {$i < 3} {incr i} {
        set x [expr {$PNPX + $i * $QP}]
        set y [expr {$PNPY + $j * $QP}]
        if {$i == 1 && $j == 1} {
            set name Q1
        } else {
            set name Q2[string index ABCDEFGH $n]
            incr n
        }
        box values [um $x]um [um $y]um [um $x]um [um $y]um
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
        # base ring to collector ring, both sides
        rect locali [expr {$x + 0.13}] [expr {$y + 0.945}] [expr {$x + 1.305}] [expr {$y + 5.755}]
        rect locali [expr {$x + 5.395}] [expr {$y + 0.945}] [expr {$x + 6.57}] [expr {$y + 5.755}]
        # emitter up to metal2
        square metal2 [expr {$x + 3.35}] [expr {$y + 3.35}] 1.3
        square via1 [expr {$x + 3.35}] [expr {$y + 3.35}] 1.0
    }
}

# collectors to the VSS ring
set cx [expr {$PNPX + 0.3775}]
rect locali [expr {$cx - 0.2475}] [expr {$PNPY + 0.3}] [expr {$cx + 0.2475}] [expr {$PNPY + 2 * $QP + 6.4}]
for {set y [expr {$PNPY + 1.0}]} {$y < $PNPY + 2 * $QP + 6.0} {set y [expr {$y + 1.0}]} {
    square viali $cx $y 0.17
}
rect metal1 3 [expr {$PNPY + 0.5}] [expr {$cx + 0.2}] [expr {$PNPY + 2 * $QP + 6.2}]

# e2: ring through the eight outer emitters, down to R1
set e0 [expr {$PNPX + 3.35}]
set e1 [expr {$e0 + 2 * $QP}]
set f0 [expr {$PNPY + 3.35}]
set f1 [expr {$f0 + 2 * $QP}]
hwire metal2 $e0 $e1 $f0
hwire metal2 $e0 $e1 $f1
vwire metal2 $e0 $f0 $f1
vwire metal2 $e1 $f0 $f1
lassign [lindex $nodes_r1 end] x y
vwire metal2 $x $y $f0
square via1 $x $y 0.26

# a: Q1 emitter and R2 of string a, stub to the MOS region
set qx [expr {$e0 + $QP}]
set qy [expr {$f0 + $QP}]
square via2 $qx $qy 0.28
square metal3 $qx $qy 0.6
lassign [lindex $nodes_a 0] x y
stack $x $y
vwire metal3 $x $y $qy
hwire metal3 $qx $xin $qy

# b: R2 of string b to R1, stub to the MOS region
lassign [lindex $nodes_b 0] xb yb
lassign [lindex $nodes_r1 0] xr1 yr1
set yt [expr {$yb + 3.0}]
vwire metal1 $xb $yb $yt
vwire metal1 $xr1 $yr1 $yt
square via1 $xb $yt 0.26
square via1 $xr1 $yt 0.26
hwire metal2 $xb $xr1 $yt
square metal2 $xb $yt 0.6
square via2 $xb $yt 0.28
vwire metal3 $xb $yt 120.0
hwire metal3 $xb $xin 120.0

# lanes under the MOS blocks: metal2 across, metal3 up and down
# (x, y start right of the PNPs and b, a end left of the channels, so they share heights with others)
array set lane [list x 118.5 y 119.3 b 120.0 vc 121.0 vpc 122.0 vp 123.0 vsk 124.0 gm 125.0 \
    vpf 126.0 a $qy xr 129.5]
set yvref 140.0     ;# VREF's way in over the PMOS block
set ybot [expr {$lane(xr) + 2.9}]   ;# lowest gate contact rows of both MOS blocks

# x and y: taps 65 of 86, straight up to their lanes
lassign [lindex $nodes_a 65] xx xy
square via2 $xx $xy 0.28
vwire metal3 $xx $xy $lane(x)
lassign [lindex $nodes_b 65] yx yy
stack $yx $yy
vwire metal3 $yx $yy $lane(y)

# VREF and xr: R4 ends, up the left side
lassign [lindex $nodes_r4 0] x y
stack $x $y
vwire metal3 $x $y $yvref
hwire metal3 $x $xin $yvref
lassign [lindex $nodes_r4 end] x y
stack $x $y
set xl 13.5
set yc [expr {($YB + 49.66 + $YA) / 2.0}]
vwire metal3 $x $y $yc
hwire metal3 $x $xl $yc
vwire metal3 $xl $yc $lane(xr)
hwire metal3 $xl $xin $lane(xr)

# ---- MOS devices ----

set PF sky130_fd_pr__pfet_01v8_lvt
set NF sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt

proc range {n} {
    set r {}
    for {set i 0} {$i < $n} {incr i} { lappend r $i }
    return $r
}

# generator geometry: rows of a poverlap array, fingers, diffusion strips
proc is_p {dev} { string match *pfet* $dev }
proc row_pitch {dev w} { expr {$w + ([is_p $dev] ? 0.64 : 0.55)} }
proc half {l} { expr {$l / 2.0 + 0.145} }   ;# centre to diffusion strip, one finger

# one generator cell for each size, placed as often as needed
set devdefs [dict create]
set gendefs {}
proc devdef {dev w l nf m} {
    global devdefs gendefs
    set key "$dev $w $l $nf $m"
    if {![dict exists $devdefs $key]} {
        box values 0 0 0 0
        magic::gencell sky130::$dev GENTMP w $w l $l nf $nf m $m poverlap 1 guard 0
        set def [instance list celldef GENTMP]
        select cell GENTMP
        lassign [box values] x1 y1 x2 y2
        delete
        dict set devdefs $key [list $def [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
        lappend gendefs $def
    }
    dict get $devdefs $key
}

# m rows of nf fingers around (cx, cy); rows share their gate poly.
# A(name,y) rows, A(name,c) gate contact rows, A(name,x) diffusion strips, A(name,f) fingers
proc mos_array {name dev w l nf m cx cy} {
    global A
    lassign [devdef $dev $w $l $nf $m] def dw dh
    box values [um [expr {$cx - $dw / 2.0}]]um [um [expr {$cy - $dh / 2.0}]]um \
        [um [expr {$cx - $dw / 2.0}]]um [um [expr {$cy - $dh / 2.0}]]um
    getcell $def
    identify $name
    set p [row_pitch $dev $w]
    set fp [expr {$l + 0.29}]
    set A($name,y) [lmap i [range $m] {expr {$cy + ($i - ($m - 1) / 2.0) * $p}}]
    set A($name,c) [lmap k [range [expr {$m + 1}]] {expr {$cy + ($k - $m / 2.0) * $p}}]
    set A($name,x) [lmap j [range [expr {$nf + 1}]] {expr {$cx + ($j - $nf / 2.0) * $fp}}]
    set A($name,f) [lmap j [range $nf] {expr {$cx + ($j + 0.5 - $nf / 2.0) * $fp}}]
    set A($name,gl) [expr {$l / 2.0 - 0.02}]
}
proc ry {name i} { global A; lindex $A($name,y) $i }
proc cr {name k} { global A; if {$k eq "end"} { lindex $A($name,c) end } else { lindex $A($name,c) $k } }
proc sx {name j} { global A; if {$j eq "end"} { lindex $A($name,x) end } else { lindex $A($name,x) $j } }
proc fx {name j} { global A; lindex $A($name,f) $j }

# vias with their pads, and wires of one width for each layer
proc v1 {x y} { square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26 }
proc v2 {x y} { square metal2 $x $y 0.38; square metal3 $x $y 0.5; square via2 $x $y 0.28 }
proc v3 {x y} { square metal3 $x $y 0.5; square metal4 $x $y 0.5; square via3 $x $y 0.32 }
proc m1h {x1 x2 y} { hwire metal1 $x1 $x2 $y 0.26 }
proc m2h {x1 x2 y} { hwire metal2 $x1 $x2 $y 0.3 }
proc m2v {x y1 y2} { vwire metal2 $x $y1 $y2 0.3 }
proc m3h {x1 x2 y} { hwire metal3 $x1 $x2 $y 0.4 }
proc m3v {x y1 y2} { vwire metal3 $x $y1 $y2 0.4 }

# metal1 stub from diffusion strip j of row i to a metal2 track at xt
proc stub {name j i xt {dy 0}} {
    set y [expr {[ry $name $i] + $dy}]
    m1h [sx $name $j] $xt $y
    v1 $xt $y
    track_at $xt $y
}

# tracks: a vertical wire from the lowest to the highest point that uses it
# (metal3 ones as wide as the via pads, so that no notch is left beside a pad)
set tracks [dict create]
proc track {x layer} { global tracks; dict set tracks $x [list $layer {}] }
proc track_at {x y} {
    global tracks
    if {[dict exists $tracks $x]} {
        lassign [dict get $tracks $x] layer ys
        dict set tracks $x [list $layer [lappend ys $y]]
    }
}
proc tracks_draw {} {
    global tracks
    dict for {x v} $tracks {
        lassign $v layer ys
        if {[llength $ys] < 2} continue
        set ys [lsort -real $ys]
        vwire $layer $x [lindex $ys 0] [lindex $ys end] [expr {$layer eq "metal2" ? 0.3 : 0.5}]
    }
}

# well and substrate taps: a strip of tap diffusion under local interconnect
proc tap_v {type x y1 y2} {
    rect ${type}diff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect locali [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
    for {set y [expr {$y1 + 0.4}]} {$y < $y2 - 0.3} {set y [expr {$y + 0.5}]} {
        square ${type}diffcont $x $y 0.17
    }
}
proc tap_h {type x1 x2 y} {
    rect ${type}diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    rect metal1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.5}]} {
        square ${type}diffcont $x $y 0.17
        square viali $x $y 0.17
    }
}

# ---- PMOS block: mirror units in two arrays, tap copies, their cascodes ----

set pp [row_pitch $PF $mir_w]
set pt [row_pitch $PF $tap_w]
set cf [expr {$cas_l + 0.29}]        ;# cascode finger pitch
# The cascodes are fingers as wide as the mirror's lower device, so that their rows share its pitch.
set nfc [expr {int(round($cas_w / $mir_w))}]
if {abs($nfc * $mir_w - $cas_w) > 1e-6} { error "cas_w must be a whole multiple of mir_w" }
set tp 0.9                           ;# track pitch
set m1 [llength $mirror_rows1]
set m2 [llength $mirror_rows2]
set Ypc [expr {$ybot + max(3.0 * $pt, max($m1, $m2) * $pp / 2.0)}]   ;# centre of the tap copies

# columns, left to right
set tapL 43.0
set A1L [expr {$tapL + 0.8}]
set xA1 [expr {$A1L + [half $mir_l]}]
set A1R [expr {$xA1 + [half $mir_l]}]
set xC1 [expr {$A1R + 1.2 + $nfc * $cf / 2.0}]
set tr0 [expr {$xC1 + $nfc * $cf / 2.0 + 1.1}]
foreach n {VREF a b vc vp vpc} k {0 1 2 3 4 5} {
    set tr($n) [expr {$tr0 + $k * $tp}]
    track $tr($n) metal3
}
set tapC [expr {($tr(b) + $tr(vc)) / 2.0}]
set xC2 [expr {$tr(vpc) + 1.1 + $nfc * $cf / 2.0}]
set A2L [expr {$xC2 + $nfc * $cf / 2.0 + 1.2}]
set xA2 [expr {$A2L + [half $mir_l]}]
set A2R [expr {$xA2 + [half $mir_l]}]
set tapM [expr {$A2R + 0.8}]
foreach n {m2x m2y} k {1 2} { set tr($n) [expr {$tapM + $k * 0.8}]; track $tr($n) metal2 }
set TL [expr {$tapM + 2.4}]
set xT [expr {$TL + [half $tap_l]}]
set TR [expr {$xT + [half $tap_l]}]
set tapR [expr {$TR + 0.8}]
foreach n {m1x m1y} k {2 3} { set tr($n) [expr {$TR + $k * 0.8}]; track $tr($n) metal2 }
set xCp [expr {$TR + 3.2 + $nfc * $cf / 2.0}]
set Cpc2 [expr {$xCp + $nfc * $cf / 2.0}]
foreach n {g vn vpcp} k {1.0 1.9 2.8} { set tr($n) [expr {$Cpc2 + $k}]; track $tr($n) metal3 }

# arrays: mirror units (A lower, C cascode) in rows of two columns, bottom rows level; tap copies beside
set ya0 [expr {$Ypc - ([tcl::mathfunc::max $m1 $m2] - 1) / 2.0 * $pp}]
mos_array MA1 $PF $mir_w $mir_l 1 $m1 $xA1 [expr {$ya0 + ($m1 - 1) / 2.0 * $pp}]
mos_array MC1 $PF $mir_w $cas_l $nfc $m1 $xC1 [expr {$ya0 + ($m1 - 1) / 2.0 * $pp}]
mos_array MA2 $PF $mir_w $mir_l 1 $m2 $xA2 [expr {$ya0 + ($m2 - 1) / 2.0 * $pp}]
mos_array MC2 $PF $mir_w $cas_l $nfc $m2 $xC2 [expr {$ya0 + ($m2 - 1) / 2.0 * $pp}]
mos_array TA $PF $tap_w $tap_l 1 6 $xT $Ypc
mos_array TCX $PF $mir_w $cas_l $nfc 1 $xCp [ry TA 0]
mos_array TCY $PF $mir_w $cas_l $nfc 1 $xCp [ry TA 1]

# cascode row: even strips (source) joined in metal2 at ys, with xa (the lower device's drain);
# odd strips (drain) joined at yd and on to the track at xd
proc cascode_row {c xa ys yd xd} {
    global A
    set ev {}
    set od {}
    foreach x $A($c,x) j [range [llength $A($c,x)]] { if {$j % 2} { lappend od $x } else { lappend ev $x } }
    set ev [concat $ev $xa]
    foreach x $ev { v1 $x $ys }
    m2h [tcl::mathfunc::min {*}$ev] [tcl::mathfunc::max {*}$ev] $ys
    foreach x $od { v1 $x $yd }
    lappend od $xd
    m2h [tcl::mathfunc::min {*}$od] [tcl::mathfunc::max {*}$od] $yd
    v2 $xd $yd
    track_at $xd $yd
}

# mirror rows: A's drain to C's source, C's drain to its track (the two arrays' stubs at different heights)
foreach n $mirror_rows1 i [range $m1] {
    set y [ry MA1 $i]
    cascode_row MC1 $A1R [expr {$y + 0.25 * $mir_w}] [expr {$y - 0.15 * $mir_w}] $tr($n)
}
foreach n $mirror_rows2 i [range $m2] {
    set y [ry MA2 $i]
    cascode_row MC2 $A2L [expr {$y + 0.25 * $mir_w}] [expr {$y - 0.35 * $mir_w}] $tr($n)
}

# gates: A arrays to vp at their top contact row, C arrays to vpc at their bottom one
foreach {a x2} [list MA1 $tr(vp) MA2 $tr(vp)] {
    set y [cr $a end]
    v1 [expr {[sx $a 0] + [half $mir_l]}] $y
    m2h [expr {[sx $a 0] + [half $mir_l]}] $x2 $y
    v2 $x2 $y
    track_at $x2 $y
}
foreach c {MC1 MC2} {
    set y [cr $c 0]
    foreach x $A($c,f) { v1 $x $y; m2h $x $tr(vpc) $y }
    v2 $tr(vpc) $y
    track_at $tr(vpc) $y
}

# tap copies: rows X3 Y3 X2 Y2 X1 Y1 from the bottom, three in series each
#   left strips: m2x m2y m2x m2y VDD VDD; right strips: mx my m1x m1y m1x m1y
foreach i {0 2} { stub TA 0 $i $tr(m2x) }
foreach i {1 3} { stub TA 0 $i $tr(m2y) }
foreach i {2 4} { stub TA 1 $i $tr(m1x) }
foreach i {3 5} { stub TA 1 $i $tr(m1y) }
foreach i {0 1} c {TCX TCY} d {vn g} {
    set y [ry TA $i]
    m1h $TR [sx $c 0] $y
    cascode_row $c {} [expr {$y + 0.25 * $mir_w}] [expr {$y - 0.25 * $mir_w}] $tr($d)
    # gate: all fingers along the bottom contact row to the vpc riser
    set yg [cr $c 0]
    m1h [expr {[fx $c 0] - $A($c,gl)}] $tr(vpcp) $yg
    v1 $tr(vpcp) $yg
    v2 $tr(vpcp) $yg
    track_at $tr(vpcp) $yg
}

# PMOS wells: one nwell, tap strips beside the arrays, joined by a top strip
set ypl [tcl::mathfunc::min [cr MA1 0] [cr MA2 0] [cr TA 0]]
set yph [tcl::mathfunc::max [cr MA1 end] [cr MA2 end] [cr TA end]]
set ypb [expr {$ypl - 0.3}]
set ynt [expr {$yph + 0.9}]
rect nwell [expr {$tapL - 0.6}] [expr {$ypl - 0.8}] [expr {$Cpc2 + 0.8}] [expr {$ynt + 0.6}]
foreach x [list $tapL $tapC $tapM $tapR] { tap_v nsub $x $ypb $ynt }
tap_h nsub [expr {$tapL - 0.25}] [expr {$tapR + 0.25}] $ynt

# VDD: metal2 over the source strips, up into the VDD ring
foreach i [range $m1] { v1 $A1L [ry MA1 $i] }
foreach i [range $m2] { v1 $A2R [ry MA2 $i] }
foreach i {4 5} { v1 $TL [ry TA $i] }
foreach x [list $A1L $A2R $TL] { v1 $x $ynt }
set vdd_lines [list $A1L [expr {[ry MA1 0] - 0.5}] $A2R [expr {$ypl - 0.5}] $TL [expr {[ry TA 4] - 2.0}]]

# ---- NMOS block ----

set Ync [expr {$ybot + 2.0 * max([row_pitch $NF [expr {$in_w / 4.0}]], [row_pitch $NF [expr {$fol_w / 4.0}]], \
    [row_pitch $NF $casn_w])}]
set n0 [expr {max($tr(vpcp) + 1.5, $yx + 1.2)}]    ;# clear of y's riser from the strings
foreach n {x0 y0} k {0 1} { set tr($n) [expr {$n0 + $k * $tp}]; track $tr($n) metal2 }
set N1L [expr {$tr(y0) + 0.9}]
set xN1 [expr {$N1L + [half $in_l]}]
set N1R [expr {$xN1 + [half $in_l]}]
foreach n {d1 tap1 d2} k {1 2 3} { set tr($n) [expr {$N1R + $k * 0.8}] }
track $tr(d1) metal2
track $tr(d2) metal2
set N2L [expr {$tr(d2) + 0.9}]
set xN2 [expr {$N2L + [half $in_l]}]
set N2R [expr {$xN2 + [half $in_l]}]
foreach n {y2 x2 xr2} k {1 2 3} { set tr($n) [expr {$N2R + $k * $tp}]; track $tr($n) metal2 }
set N3L [expr {$tr(xr2) + 0.9}]
set xN3 [expr {$N3L + [half $fol_l]}]
set N3R [expr {$xN3 + [half $fol_l]}]
foreach n {d3 tap2 d1b d2b vclb} k {1 2 3 4 5} { set tr($n) [expr {$N3R + $k * 0.8}] }
foreach n {d3 d1b d2b vclb} { track $tr($n) metal2 }
set MCL [expr {$tr(vclb) + 0.9}]
set xMC [expr {$MCL + [half $casn_l]}]
set MCR [expr {$xMC + [half $casn_l]}]
foreach n {vn4 g4 vdd4 vc4} k {1 2 3 4} { set tr($n) [expr {$MCR + $k * $tp}]; track $tr($n) metal2 }
set SL [expr {$tr(vc4) + 0.9}]
set xS [expr {$SL + [half $unit_l]}]
set SR [expr {$xS + [half $unit_l]}]
foreach n {xr6 vsk6 vpc6 vp6 gm6 vcl6} k {1 2 3 4 5 6} { set tr($n) [expr {$SR + $k * $tp}]; track $tr($n) metal2 }
set tap3 [expr {$tr(vcl6) + 0.8}]
set xvd [expr {$tap3 + 1.2}]        ;# vpf's way down, right of the block

# MN1 and MN2 cross-coupled in two arrays of four rows (W/4 each), MN3 and the cascodes beside
set qw [expr {$in_w / 4.0}]
mos_array N1 $NF $qw $in_l 1 4 $xN1 $Ync
mos_array N2 $NF $qw $in_l 1 4 $xN2 $Ync
mos_array N3 $NF [expr {$fol_w / 4.0}] $fol_l 1 4 $xN3 $Ync
mos_array NC $NF $casn_w $casn_l 1 4 $xMC $Ync

# the diode NCL, MNG with MNO1 and MNO2, then the sink units, stacked from the bottom
set pu [row_pitch $NF $unit_w]
mos_array NL $NL $ncl_w $ncl_l 1 1 $xS [expr {$ybot + $ncl_w / 2.0 + 0.275}]
set yg0 [expr {[cr NL 1] + 1.0}]
mos_array NG $NF $unit_w $unit_l 1 3 $xS [expr {$yg0 + 1.5 * $pu}]
set ys0 [expr {[cr NG 3] + 1.0}]
set ms [llength $sink_rows]
mos_array NS $NF $unit_w $unit_l 1 $ms $xS [expr {$ys0 + $ms / 2.0 * $pu}]

# MN1 rows x y y x (sources left, drains right), MN2 rows y x x y (drains left)
# (the drain stubs of the two arrays meet in one channel, so they keep to different heights)
foreach i {0 1 2 3} s {x0 y0 y0 x0} d {d1 d2 d2 d1} { stub N1 0 $i $tr($s); stub N1 1 $i $tr($d) 1.5 }
foreach i {0 1 2 3} d {d2 d1 d1 d2} s {y2 x2 x2 y2} { stub N2 0 $i $tr($d) -1.5; stub N2 1 $i $tr($s) }
foreach i {0 1 2 3} { stub N3 0 $i $tr(xr2); stub N3 1 $i $tr(d3) }
# cascode rows: NCB, MC1, MC2, MC3
foreach i {0 1 2 3} s {vclb d1b d2b d3} d {vc4 vn4 g4 vdd4} { stub NC 0 $i $tr($s); stub NC 1 $i $tr($d) }

# sources of the stack on one metal2 line (VSS), drains to their tracks
foreach a {NL NG NS} m [list 1 3 $ms] { foreach i [range $m] { v1 $SL [ry $a $i] } }
stub NL 1 0 $tr(vcl6)
foreach i {0 1 2} d {vp6 gm6 vp6} { stub NG 1 $i $tr($d) }
foreach i [range $ms] n $sink_rows { stub NS 1 $i $tr(${n}6) }

# gates of the stack: metal1 along a contact row to the track
proc gate_to {a k xt} {
    global A
    set y [cr $a $k]
    m1h [expr {[fx $a 0] - $A($a,gl)}] $xt $y
    v1 $xt $y
    track_at $xt $y
}
gate_to NL 0 $tr(vcl6)
gate_to NG 0 $tr(gm6)
gate_to NS end $tr(vsk6)
gate_to NC 0 $tr(vc4)

# d1, d2 and vcl across the block in metal3, low down
foreach {n1 n2 y} [list d1 d1b [expr {$ybot + 1.0}] d2 d2b [expr {$ybot + 1.9}] vclb vcl6 [expr {$ybot + 2.8}]] {
    v2 $tr($n1) $y
    v2 $tr($n2) $y
    m3h $tr($n1) $tr($n2) $y
    track_at $tr($n1) $y
    track_at $tr($n2) $y
}

# vn: the tap copy's drain over the block in metal3 to MN1 to MN3's gates and MC1
set yvn [cr N1 end]
foreach x [list $xN1 $xN2] { v1 $x $yvn; v2 $x $yvn }
v1 $xN3 [cr N3 end]
m2v $xN3 [cr N3 end] $yvn
v2 $xN3 $yvn
v2 $tr(vn4) $yvn
track_at $tr(vn4) $yvn
track_at $tr(vn) $yvn
m3h $tr(vn) $tr(vn4) $yvn

# NMOS substrate taps: strips in two channels and one beside, joined by a top strip
set ytp [expr {max([cr N1 end], [cr N3 end], [cr NC end], [cr NS end]) + 0.95}]
foreach x [list $tr(tap1) $tr(tap2) $tap3] { tap_v psub $x [expr {$ybot - 0.3}] $ytp }
tap_h psub [expr {$n0 - 0.6}] [expr {$tap3 + 0.25}] $ytp

# VSS: the stack's source line, later up to the VSS ring; VDD: MC3's drain, later up into the VDD ring
v1 $SL $ytp
lappend vdd_lines $tr(vdd4) [ry NC 3]

# tracks that leave the block downwards change to metal3 under it
set ytr [expr {$ybot - 1.4}]
foreach {t n} {x0 x x2 x y0 y y2 y xr2 xr xr6 xr vc4 vc vsk6 vsk vpc6 vpc vp6 vp gm6 gm} {
    track_at $tr($t) $ytr
    v2 $tr($t) $ytr
    m3v $tr($t) $ytr $lane($n)
    v2 $tr($t) $lane($n)
}

# ---- PMOS odds and ends right of the NMOS block, under the MIM: self-cascode PS, MG, PPC ----

set ym1 [expr {$ybot + 9.0}]
set ytm [expr {$ym1 - max($mir_w, $scb_w / 4.0, $mg_w) / 2.0 - 0.32 - 0.9}]
set ym0 [expr {$ytm - 0.9 - $ppc_w / 2.0 - 0.32}]
set sf [expr {$scb_l + 0.29}]
set PAL [expr {$xvd + 2.0}]
set xPA [expr {$PAL + [half $mir_l]}]
set PAR [expr {$xPA + [half $mir_l]}]
set xPB [expr {$PAR + 1.3 + 2.0 * $sf}]
set MGL [expr {$xPB + 2.0 * $sf + 1.4}]
set xMG [expr {$MGL + [half $mg_l]}]
set MGR [expr {$xMG + [half $mg_l]}]
mos_array PSA $PF $mir_w $mir_l 1 1 $xPA $ym1
mos_array PSB $PF [expr {$scb_w / 4.0}] $scb_l 4 1 $xPB $ym1
mos_array MG $PF $mg_w $mg_l 1 1 $xMG $ym1
mos_array PPC $PF $ppc_w $ppc_l 1 1 $xPA $ym0

# PS: A drain to B's sources (strips 0, 2, 4), B's drains (1, 3) to vsk
m1h $PAR [sx PSB 0] $ym1
foreach j {0 2 4} { v1 [sx PSB $j] [expr {$ym1 + 1.0}] }
m2h [sx PSB 0] [sx PSB 4] [expr {$ym1 + 1.0}]
set xvsk [expr {[sx PSB 3] + $sf / 2.0}]
foreach j {1 3} { v1 [sx PSB $j] [expr {$ym1 - 1.0}] }
m2h [sx PSB 1] $xvsk [expr {$ym1 - 1.0}]
v2 $xvsk [expr {$ym1 - 1.0}]
m3v $xvsk [expr {$ym1 - 1.0}] $lane(vsk)
v2 $xvsk $lane(vsk)

# PS gates to vp: one metal1 line along the top contact row
set yg [cr PSA 1]
m1h [expr {$xPA - $A(PSA,gl)}] [expr {[fx PSB 3] + $A(PSB,gl)}] $yg
set xvp [expr {$xPA - 2.0}]
v1 $xvp $yg
v2 $xvp $yg
m3v $xvp $yg $lane(vp)
v2 $xvp $lane(vp)

# MG: gate is the port gate, drain to gm
set yg [cr MG 1]
v1 $xMG $yg
m2v $xMG $yg [expr {$yg + 1.2}]
set ygate [expr {$yg + 1.2}]
set xgm [expr {$MGL - 0.65}]       ;# left of MG, clear of the filter's risers
v1 $MGR $ym1
m2h $MGR $xgm $ym1
v2 $xgm $ym1
m3v $xgm $ym1 $lane(gm)
v2 $xgm $lane(gm)

# PPC: gate and drain to vpc
set yg [cr PPC 1]
set PPR [expr {$xPA + [half $ppc_l]}]
v1 $xPA $yg
v1 $PPR $ym0
m2h $xPA $PPR $yg
m2v $PPR $ym0 $yg
set xvpc [expr {$xPA + 2.0}]
v2 $xvpc $yg
m3v $xvpc $yg $lane(vpc)
v2 $xvpc $lane(vpc)

# their well: a tap strip between the rows, sources to it in metal2
set xv [expr {$PAL - 0.6}]
rect nwell [expr {$xv - 0.5}] [expr {[cr PPC 0] - 0.6}] [expr {$MGR + 0.9}] [expr {[cr PSA 1] + 0.6}]
tap_h nsub [expr {$xv - 0.2}] [expr {$MGR + 0.4}] $ytm
foreach {x y} [list $PAL [expr {$ym1 - 1.0}] $MGL [expr {$ym1 - 1.0}] \
        [expr {$xPA - [half $ppc_l]}] $ym0] {
    v1 $x $y
    m2v $x $y $ytm
    v1 $x $ytm
}

v1 [expr {$MGR + 0.2}] $ytm

# ---- outline: room for the filter right of the strings, the MIM above the odds and ends ----

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC w $cc_side l $cc_side
set cdef [instance list celldef CC]
select cell CC
lassign [box values] x1 y1 x2 y2
set cw [expr {($x2 - $x1) * 0.005}]
set ch [expr {($y2 - $y1) * 0.005}]
set fhw [expr {($fil_n - 1) * 0.415 + 0.635}]
set xstr [expr {$XS + 101 * $P + 1.41}]     ;# right end of the strings
set W [expr {max($xstr + 2.0 + 2.0 * $fhw + 6.0, $xvd + 3.0 + $cw + 5.5, $MGR + 7.0)}]
set W [expr {ceil($W * 2.0) / 2.0}]
set yg [expr {max($ynt + 0.6, $ytp + 0.3) + 1.2}]     ;# g's way over the blocks
set H [expr {max($yg + 8.5, [cr PSA 1] + 1.5 + $ch + 5.5)}]
set H [expr {ceil($H * 2.0) / 2.0}]

# VDD and VSS up to their rings
foreach {x y} $vdd_lines { m2v $x $y [expr {$H - 1.0}] }
m2v $SL [expr {[ry NL 0] - 0.5}] [expr {$H - 4.0}]
v1 $SL [expr {$H - 4.0}]
m2h [expr {$MGR + 0.2}] [expr {$W - 1.0}] $ytm

# ---- MIM, filter, long wires ----

# filter: segments side by side right of the strings, in series; vp at the top of the first
set xf [expr {$W - 6.0 - $fhw}]
set yf [expr {($YB + $YA + 49.66) / 2.0}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RF w 0.35 l $fil_l nx $fil_n guard 0
set fdef [instance list celldef RF]
select cell RF
lassign [box values] x1 y1 x2 y2
move to [um [expr {$xf - ($x2 - $x1) * 0.0025}]]um [um [expr {$yf - ($y2 - $y1) * 0.0025}]]um
set fh [expr {$fil_l / 2.0 + 1.0}]
proc fil_x {k} { global xf fil_n; expr {$xf + ($k - ($fil_n - 1) / 2.0) * 0.83} }
for {set k 0} {$k < $fil_n - 1} {incr k} {
    set y [expr {$k % 2 ? $yf + $fh : $yf - $fh}]
    rect metal1 [expr {[fil_x $k] - 0.125}] [expr {$y - 0.5}] [expr {[fil_x [expr {$k + 1}]] + 0.125}] [expr {$y + 0.5}]
}
set xf0 [fil_x 0]
set xfn [fil_x [expr {$fil_n - 1}]]
foreach x [list $xf0 $xfn] y [list [expr {$yf + $fh}] [expr {$fil_n % 2 ? $yf - $fh : $yf + $fh}]] n {vp vpf} {
    v1 $x $y
    v2 $x $y
    m3v $x $y $lane($n)
    v2 $x $lane($n)
}

# vpf: the tap copies' gates, over the NMOS block and down the right side
set yf2 [cr TA end]
v1 $xT $yf2
m2h $xT [expr {$tr(vn) + 0.9}] $yf2
v2 [expr {$tr(vn) + 0.9}] $yf2
m3h [expr {$tr(vn) + 0.9}] $xvd $yf2
m3v $xvd $lane(vpf) $yf2
v2 $xvd $lane(vpf)

# lanes (metal2), from their first to their last riser; ports run on beyond the NMOS block
set xport [expr {$xvd + 4.0}]
foreach {n x1 x2} [list \
        x $xx $tr(x2)  y $yx $tr(y2)  b $xin $tr(b)  a $xin $tr(a) \
        xr $xin $tr(xr6)  vc $tr(vc) $xport  vpc $tr(vpc) [expr {max($xport, $xvpc)}] \
        vp $tr(vp) $xf0  vsk $tr(vsk6) [expr {max($xport, $xvsk)}]  gm $tr(gm6) $xgm  vpf $xvd $xfn] {
    m2h $x1 $x2 $lane($n)
}
foreach n {a b vc vp vpc} { v2 $tr($n) $lane($n); track_at $tr($n) $lane($n) }
track_at $tr(vpcp) $lane(vpc)
v2 $tr(vpcp) $lane(vpc)
foreach n {a b xr} { v2 $xin $lane($n) }
v2 $xx $lane(x)
v2 $yx $lane(y)

# VREF: the stub from R4 runs on in metal3 to its track
m3h $xin $tr(VREF) $yvref
track_at $tr(VREF) $yvref

# MIM in the top right corner: top plate g, bottom plate VDD
select cell CC
set xm [expr {$W - 5.5 - $cw / 2.0}]
set ym [expr {$H - 5.5 - $ch / 2.0}]
move to [um [expr {$xm - $cw / 2.0}]]um [um [expr {$ym - $ch / 2.0}]]um
rect metal3 [expr {$xm + $cw / 2.0 - 0.5}] [expr {$ym - 0.5}] [expr {$W - 0.6}] [expr {$ym + 0.5}]
v2 [expr {$W - 1.0}] $ym

# g: the tap copy's drain over the NMOS block to MC2 and the top plate
set xg [expr {$xm - $cw / 2.0 - 1.5}]
track_at $tr(g) $yg
track_at $tr(g4) $yg
v2 $tr(g4) $yg
m3h $tr(g) $xg $yg
v3 $xg $yg
hwire metal4 $xg [expr {$xm - $cw / 2.0 + 1.0}] $yg 0.6

tracks_draw

# rails: VSS ring (tap, li, metal1) inside, VDD ring (metal2) outside
proc ring {layer x1 y1 x2 y2 w} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
    rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
    rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
}
ring metal2 0 0 $W $H 2.0
ring metal1 3 3 [expr {$W - 3}] [expr {$H - 3}] 2.0
ring psubdiff 3.6 3.6 [expr {$W - 3.6}] [expr {$H - 3.6}] 0.8
ring locali 3.6 3.6 [expr {$W - 3.6}] [expr {$H - 3.6}] 0.8
ring psubdiffcont 3.915 3.915 [expr {$W - 3.915}] [expr {$H - 3.915}] 0.17
ring viali 3.915 3.915 [expr {$W - 3.915}] [expr {$H - 3.915}] 0.17

# labels: ports on their wires
label_on VDD metal2 1.0 [expr {$H / 2.0}] 1
label_on VSS metal1 3.3 [expr {$H / 2.0}] 1
label_on VREF metal3 $xin $yvref 1
label_on vp metal2 $xport $lane(vp) 1
label_on vpc metal2 $xport $lane(vpc) 1
label_on g metal4 $xg $yg 1
label_on gate metal2 $xMG $ygate 1
label_on vn metal3 [expr {$tr(vn) + 1.5}] $yvn 1
label_on vc metal2 $xport $lane(vc) 1
label_on vsk metal2 $xport $lane(vsk) 1
label_on vpf metal2 [expr {$xvd + 2.0}] $lane(vpf) 1

puts "OUTLINE $W x $H um"

# save into the current folder: this cell and the generated ones.
# writeall would also rewrite the kit's PNP cell in place.
foreach c [concat [list $rdef $fdef $cdef] $gendefs cuarta_core] {
    load $c
    save $c
}
gds write cuarta_core.gds
quit -noprompt
