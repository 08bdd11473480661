# ============================================================================
# cmfb.tcl: cmfb cell layout from the kit's device generators
# ============================================================================

# ---- device sizes (generator w is one finger's width) ----------------------
set sense_w  10  ;  set sense_l  4  ;  set sense_nf 4   ;# MPA1 MPA2 MPB1 MPB2
set tail_w   1   ;  set tail_l   17.3                    ;# MPT1 MPT2
set tcas_w   1   ;  set tcas_l   2                      ;# MPTC1 MPTC2
set chain_w  0.5 ;  set chain_l  20                     ;# MPK1..MPK3
set crail_w  20  ;  set crail_l  1  ;  set crail_nf 4   ;# MPCR, W=80 in four fingers
set clamp_w  0.5 ;  set clamp_l  20                     ;# MPCP MPCN
set ncas_w   1.5 ;  set ncas_l   2                      ;# MNDC MNXC
set nload_w  1.86;  set nload_l  20                     ;# MND1..MNX2B
set ff_w     9.85;  set ff_l     9.85                   ;# CFP CFN, MIM

# ---- spacing ---------------------------------------------------------------
set well_gap  1.3   ;# nwell.2a is 1.27
set dev_gap   0.4
set row_gap   1.5

drc off
snap internal
units microns
load cmfb
box values 0 0 0 0

# ---- helpers ---------------------------------------------------------------
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc paintbox {layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc via {draw half x y} {
    set x [g $x]; set y [g $y]
    box values [g [expr {$x - $half}]] [g [expr {$y - $half}]] [g [expr {$x + $half}]] [g [expr {$y + $half}]]
    units internal
    sky130::$draw
    units microns
}
proc v1 {x y} { via via1_draw 0.13 $x $y }
proc v2 {x y} { via via2_draw 0.14 $x $y }
proc v3 {x y} { via via3_draw 0.16 $x $y }

proc tag {name layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    label $name c $layer
}

# Horizontal and vertical wires of width 0.4 along a centre line.
proc hwire {layer x0 x1 y} { paintbox $layer [expr {min($x0,$x1) - 0.2}] [expr {$y - 0.2}] [expr {max($x0,$x1) + 0.2}] [expr {$y + 0.2}] }
proc vwire {layer x y0 y1} { paintbox $layer [expr {$x - 0.2}] [expr {min($y0,$y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0,$y1) + 0.2}] }

# Place a device with its bounding box's left edge at xl and its centre at cy.
proc put {name kind w l nf opts xl cy} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf $nf guard 1 {*}$opts
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    set dx [g [expr {$xl - $x0}]]
    set dy [g [expr {$cy - ($y0 + $y1) / 2.0}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    lassign [select bbox] x0 y0 x1 y1
    select clear
    set dev($name) [list $x0 $y0 $x1 $y1 [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] $w $l $nf $kind]
    return $x1
}

# Place a MIM capacitor with its metal3 bottom plate centred at (cx, cy).
proc putcap {name w l cx cy} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    set dx [g [expr {$cx - ($x0 + $x1) / 2.0}]]
    set dy [g [expr {$cy - ($y0 + $y1) / 2.0}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    lassign [select bbox] x0 y0 x1 y1
    select clear
    set dev($name) [list $x0 $y0 $x1 $y1 [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] $w $l 1 cap]
}


# Move a placed device east by dx (west if negative).
proc shift {name dx} {
    global dev
    select cell $name
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    lassign [select bbox] x0 y0 x1 y1
    select clear
    set dev($name) [lreplace $dev($name) 0 5 $x0 $y0 $x1 $y1 [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

proc bb {name i} { global dev; return [lindex $dev($name) $i] }
proc cx {name} { return [bb $name 4] }
proc cy {name} { return [bb $name 5] }

# Source/drain strip i (0 at the left) and top gate pad i of a device.
proc sx {name i} {
    set l [bb $name 7]; set nf [bb $name 8]
    return [expr {[cx $name] + ($i - $nf / 2.0) * ($l + 0.29)}]
}
proc padlo {name} {
    set off [expr {[bb $name 9] eq "pfet" ? 0.205 : 0.16}]
    return [expr {[cy $name] + [bb $name 6] / 2.0 + $off}]
}
# Even strips (0, 2, .. nf) or odd ones.
proc strips {name parity} {
    set out {}
    for {set i $parity} {$i <= [bb $name 8]} {incr i 2} { lappend out $i }
    return $out
}
proc padx {name i} { return [expr {([sx $name $i] + [sx $name [expr {$i + 1}]]) / 2.0}] }

# Metal1 jumper between strip i of a and strip j of b, at height y.
proc jump {a i b j y} {
    paintbox m1 [expr {[sx $a $i] - 0.115}] [expr {$y - 0.15}] [expr {[sx $b $j] + 0.115}] [expr {$y + 0.15}]
}

# Local-interconnect bridge between the tap rings of neighbours a (left) and b.
proc bridge {a b y} {
    paintbox li [expr {[bb $a 2] - 0.25}] [expr {$y - 0.15}] [expr {[bb $b 0] + 0.25}] [expr {$y + 0.15}]
}

# p-tap ring on local interconnect: contacts along every side
proc ptap_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        paintbox psubdiff [expr {$a - 0.205}] [expr {$b - 0.085}] [expr {$c + 0.205}] [expr {$d + 0.085}]
        paintbox li [expr {$a - 0.165}] [expr {$b - 0.085}] [expr {$c + 0.165}] [expr {$d + 0.085}]
        paintbox psc [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        paintbox psubdiff [expr {$a - 0.085}] [expr {$b - 0.205}] [expr {$c + 0.085}] [expr {$d + 0.205}]
        paintbox li [expr {$a - 0.085}] [expr {$b - 0.165}] [expr {$c + 0.085}] [expr {$d + 0.165}]
        paintbox psc [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
}

# Join a device's top gate pads and put a via1 on pad i.
proc gates {name i} {
    set nf [bb $name 8]
    set y0 [padlo $name]
    paintbox m1 [expr {[sx $name 0] + 0.165}] $y0 [expr {[sx $name $nf] - 0.165}] [expr {$y0 + 0.23}]
    v1 [padx $name $i] [expr {$y0 + 0.115}]
    return [expr {$y0 + 0.115}]
}

# ---- rows, bottom to top ---------------------------------------------------
set nhalf [expr {$nload_w / 2.0 + 0.995}]
set yN1 $nhalf
set yN2 [expr {$yN1 + 2 * $nhalf + 0.5}]
set yC  [expr {$yN2 + $nhalf + $row_gap + $crail_w / 2.0 + 1.095}]
set vhalf [expr {$chain_w / 2.0 + 1.095}]
set thalf [expr {max($tail_w, $tcas_w) / 2.0 + 1.095}]
set yV  [expr {$yC + $crail_w / 2.0 + 1.095 + $row_gap + $vhalf}]
set yT  [expr {$yV + $vhalf + 2 * $row_gap + $thalf}]
set yS  [expr {$yT + $thalf + $row_gap + $sense_w / 2.0 + 1.095}]

# ---- sense units, common centroid A1 B1 B2 A2 ------------------------------
# Pair 1 is A1 B1 (INP against VCM), pair 2 is B2 A2 (INN against VCM): the order is a mirror
# image about the centre, so a linear gradient shifts the two pairs' offsets by opposite amounts.
set x 0
foreach name {MPA1 MPB1 MPB2 MPA2} {
    set x [expr {[put $name pfet $sense_w $sense_l $sense_nf {viagb 100} $x $yS] + $well_gap}]
}
set x_mid [expr {([bb MPB1 2] + [bb MPB2 0]) / 2.0}]

# Row-end dummies, every terminal on VBG: the end units see the same neighbours as the inner ones.
set w_unit [expr {[bb MPA1 2] - [bb MPA1 0]}]
put MPDL pfet $sense_w $sense_l $sense_nf {viagb 100} [expr {[bb MPA1 0] - $well_gap - $w_unit}] $yS
put MPDR pfet $sense_w $sense_l $sense_nf {viagb 100} [expr {[bb MPA2 2] + $well_gap}] $yS

# ---- VDD well: clamp chain -------------------------------------------------
set x 0
foreach {name opts} {MPK3 {} MPK2 {} MPK1 {viagr 100}} {
    set x [expr {[put $name pfet $chain_w $chain_l 1 $opts $x $yV] + $dev_gap}]
}
paintbox nwell [bb MPK3 0] [expr {$yV - $vhalf}] [bb MPK1 2] [expr {$yV + $vhalf}]

# ---- VDD well: the two tails, mirrored about the centre --------------------
set x 0
foreach {name w l opts} [list MPTC1 $tcas_w $tcas_l {} MPT1 $tail_w $tail_l {viagr 100} \
        MPT2 $tail_w $tail_l {viagl 100} MPTC2 $tcas_w $tcas_l {}] {
    set x [expr {[put $name pfet $w $l 1 $opts $x $yT] + $dev_gap}]
}
set dx [g [expr {$x_mid - ([bb MPT1 2] + [bb MPT2 0]) / 2.0}]]
foreach name {MPTC1 MPT1 MPT2 MPTC2} { shift $name $dx }
paintbox nwell [bb MPTC1 0] [expr {$yT - $thalf}] [bb MPTC2 2] [expr {$yT + $thalf}]

# ---- scl well: node clamps either side of the rail clamp -------------------
put MPCR pfet $crail_w $crail_l $crail_nf {viagl 100} 0 $yC
shift MPCR [g [expr {$x_mid - [cx MPCR]}]]
put MPCP pfet $clamp_w $clamp_l 1 {} 0 $yC
shift MPCP [g [expr {[bb MPCR 0] - $dev_gap - [bb MPCP 2]}]]
put MPCN pfet $clamp_w $clamp_l 1 {} [expr {[bb MPCR 2] + $dev_gap}] $yC
paintbox nwell [bb MPCP 0] [bb MPCR 1] [bb MPCN 2] [bb MPCR 3]

# ---- nfet stacks, top gate pads aligned, VSS ends at the left ---------------
set dcas [expr {($nload_w - $ncas_w) / 2.0}]
foreach {row y} [list X $yN1 D $yN2] {
    set x 0
    foreach name [list MN${row}2B MN${row}2 MN${row}1B MN${row}1] {
        set opts [expr {$name eq "MN${row}2B" ? {viagl 100} : {}}]
        set x [expr {[put $name nfet $nload_w $nload_l 1 $opts $x $y] + $dev_gap}]
    }
    put MN${row}C nfet $ncas_w $ncas_l 1 {} $x [expr {$y + $dcas}]
}

# ---- m3 columns ------------------------------------------------------------
set x_inp [expr {[cx MPA1] + 2.145}]
set x_inn [expr {[cx MPA2] - 2.145}]
set x_da  [expr {[cx MPA2] + 2.145}]
set x_vf  [expr {$x_mid - 0.65}]
set x_vcm [expr {$x_mid + 0.65}]
set x_cs1 [expr {[sx MPTC1 0] - 0.7}]
set x_cs2 [expr {[sx MPTC2 1] + 0.7}]
set x_vb  [expr {([cx MPT1] + $x_mid) / 2.0}]
set x_scl [expr {[sx MPK3 0] + 0.7}]
set x_vss [expr {([sx MPCR 2] + [sx MPCR 3]) / 2.0}]

# ---- sense row wiring ------------------------------------------------------
set y_bg 0
foreach name {MPA1 MPB1 MPB2 MPA2} { set y_bg [gates $name 1] }
hwire m2 [padx MPA1 1] [padx MPA2 1] $y_bg
tag VBG m2 [padx MPB1 1] [expr {$y_bg - 0.1}] [padx MPB2 1] [expr {$y_bg + 0.1}]

set y_cs [expr {$yS + $sense_w / 4.0}]
hwire m2 [expr {min([sx MPA1 1], $x_cs1)}] [expr {max([sx MPB1 3], $x_cs1)}] $y_cs
hwire m2 [expr {min([sx MPB2 1], $x_cs2)}] [expr {max([sx MPA2 3], $x_cs2)}] $y_cs
foreach name {MPA1 MPB1 MPB2 MPA2} { foreach i [strips $name 1] { v1 [sx $name $i] $y_cs } }
v2 $x_cs1 $y_cs
v2 $x_cs2 $y_cs

hwire m2 [sx MPA1 0] [sx MPA2 $sense_nf] $yS
foreach name {MPA1 MPA2} { foreach i [strips $name 0] { v1 [sx $name $i] $yS } }
v2 $x_da $yS

set y_vf [expr {$yS - $sense_w / 4.0}]
hwire m2 [sx MPB1 0] [sx MPB2 $sense_nf] $y_vf
foreach name {MPB1 MPB2} { foreach i [strips $name 0] { v1 [sx $name $i] $y_vf } }
v2 $x_vf $y_vf
tag VCMFB m2 [sx MPB1 1] [expr {$y_vf - 0.1}] [sx MPB1 3] [expr {$y_vf + 0.1}]

# Bulk inputs: via on each ring's bottom metal1.
set y_ring [expr {$yS - $sense_w / 2.0 - 0.83}]

# Dummies: diffusions, ring and gates on one metal2 strap at the outer strip, up to VBG.
foreach {name side} {MPDL -1 MPDR 1} {
    gates $name 1
    for {set i 0} {$i <= $sense_nf} {incr i} { v1 [sx $name $i] $yS }
    hwire m2 [sx $name 0] [sx $name $sense_nf] $yS
    set xo [sx $name [expr {$side < 0 ? 0 : $sense_nf}]]
    v1 $xo $y_ring
    vwire m2 $xo $y_ring $y_bg
}
hwire m2 [sx MPDL 0] [padx MPA1 1] $y_bg
hwire m2 [padx MPA2 1] [sx MPDR $sense_nf] $y_bg

# p-tap ring round the sense row, tied to VSS down the cell's left side.
set ring_x1 [expr {[bb MPDL 0] - 0.6}]
set ring_y1 [expr {[bb MPDL 1] - 0.6}]
ptap_ring $ring_x1 $ring_y1 [expr {[bb MPDR 2] + 0.6}] [expr {[bb MPDL 3] + 0.6}]
foreach name {MPA1 MPB1 MPB2 MPA2} { v1 [cx $name] $y_ring }
paintbox m2 [expr {[cx MPA1] - 0.13}] [expr {$y_ring - 0.18}] [expr {$x_inp + 0.14}] [expr {$y_ring + 0.18}]
paintbox m2 [expr {[cx MPB1] - 0.13}] [expr {$y_ring - 0.18}] [expr {[cx MPB2] + 0.13}] [expr {$y_ring + 0.18}]
paintbox m2 [expr {$x_inn - 0.14}] [expr {$y_ring - 0.18}] [expr {[cx MPA2] + 0.13}] [expr {$y_ring + 0.18}]
foreach x [list $x_inp $x_vcm $x_inn] { v2 $x $y_ring }
tag INP m2 [cx MPA1] [expr {$y_ring - 0.1}] $x_inp [expr {$y_ring + 0.1}]
tag VCM m2 [cx MPB1] [expr {$y_ring - 0.1}] [cx MPB2] [expr {$y_ring + 0.1}]
tag INN m2 $x_inn [expr {$y_ring - 0.1}] [cx MPA2] [expr {$y_ring + 0.1}]

# ---- VDD row wiring --------------------------------------------------------
jump MPK3 1 MPK2 0 $yV
jump MPK2 1 MPK1 0 $yV
foreach {a b} {MPK3 MPK2 MPK2 MPK1} { bridge $a $b [expr {$yV + 0.8}] }

# Chain source to the ring's right metal1.
set x_vk [expr {[sx MPK1 1] + 0.5}]
paintbox m1 [expr {[sx MPK1 1] - 0.115}] [expr {$yV - 0.2}] [expr {[bb MPK1 2] - 0.05}] [expr {$yV + 0.2}]
tag VDD m1 [expr {[sx MPK1 1] + 0.2}] [expr {$yV - 0.1}] [expr {[bb MPK1 2] - 0.3}] [expr {$yV + 0.1}]

set ylo 1e9; set yhi -1e9
foreach name {MPK3 MPK2 MPK1} {
    set y [expr {[padlo $name] + 0.115}]
    v1 [cx $name] $y
    set ylo [expr {min($ylo, $y)}]; set yhi [expr {max($yhi, $y)}]
}
paintbox m2 [expr {[cx MPK3] - 0.13}] [expr {$ylo - 0.18}] [expr {[cx MPK1] + 0.13}] [expr {$yhi + 0.18}]
tag VBPT m2 [cx MPK2] [expr {$ylo - 0.1}] [cx MPK1] [expr {$ylo + 0.1}]

# ---- tail row wiring -------------------------------------------------------
jump MPTC1 1 MPT1 0 $yT
jump MPT1  1 MPT2 0 $yT
jump MPT2  1 MPTC2 0 $yT
foreach {a b} {MPTC1 MPT1 MPT1 MPT2 MPT2 MPTC2} { bridge $a $b [expr {$yT + 0.8}] }

# VDD from the chain row: metal2 under the tail row to the tails' shared source.
set y_gap [expr {$yT - $thalf - $row_gap}]
v1 $x_vk $yV
vwire m2 $x_vk $yV $y_gap
hwire m2 $x_mid $x_vk $y_gap
vwire m2 $x_mid $y_gap $yT
v1 $x_mid $yT

# VBPT to the tails, VBPC to the cascodes, above the gate pads.
set y_tg [expr {[padlo MPT1] + 0.115}]
foreach name {MPTC1 MPT1 MPT2 MPTC2} { v1 [cx $name] $y_tg }
hwire m2 [cx MPT1] [cx MPT2] $y_tg
v2 $x_vb $y_tg
v2 $x_vb $ylo
vwire m3 $x_vb $ylo $y_tg

set y_pc [expr {$y_tg + 0.6}]
hwire m2 [cx MPTC1] [cx MPTC2] $y_pc
foreach name {MPTC1 MPTC2} { vwire m2 [cx $name] $y_tg $y_pc }
tag VBPC m2 [expr {[cx MPTC1] + 0.5}] [expr {$y_pc - 0.1}] [expr {[cx MPTC1] + 1.5}] [expr {$y_pc + 0.1}]

# Cascode drains up to each pair's common source.
foreach {name i x_col} [list MPTC1 0 $x_cs1 MPTC2 1 $x_cs2] {
    v1 [sx $name $i] $yT
    hwire m2 [sx $name $i] $x_col $yT
    v2 $x_col $yT
    vwire m3 $x_col $yT $y_cs
}

v1 [sx MPK3 0] $yV
hwire m2 [sx MPK3 0] $x_scl $yV
v2 $x_scl $yV

# ---- scl row wiring --------------------------------------------------------
# Rail clamp: outer strips and ring scl, inner strips VSS.
paintbox m1 [expr {[bb MPCR 0] + 0.05}] [expr {$yC - 0.2}] [expr {[sx MPCR 0] + 0.115}] [expr {$yC + 0.2}]
set y_scl [expr {$yC + $crail_w / 2.0 - 0.8}]
hwire m2 [expr {min($x_scl, [sx MPCR 0])}] [sx MPCR $crail_nf] $y_scl
foreach i [strips MPCR 0] { v1 [sx MPCR $i] $y_scl }
v2 $x_scl $y_scl
vwire m3 $x_scl $yV $y_scl

set y_vss [expr {$yC - $crail_w / 2.0 + 1.5}]
hwire m2 [sx MPCR 1] [sx MPCR [expr {$crail_nf - 1}]] $y_vss
foreach i [strips MPCR 1] { v1 [sx MPCR $i] $y_vss }
v2 $x_vss $y_vss

set y_cm [gates MPCR 1]
hwire m2 [padx MPCR 1] $x_vcm $y_cm
v2 $x_vcm $y_cm
vwire m3 $x_vcm $y_cm $y_ring

# Node clamps: diodes from INP and INN to scl, mirror images about the centre.
jump MPCP 1 MPCR 0 $yC
bridge MPCP MPCR [expr {$yC + 0.6}]
jump MPCR $crail_nf MPCN 0 $yC
bridge MPCR MPCN [expr {$yC + 0.6}]
foreach {name i side x_col} [list MPCP 0 1 $x_inp MPCN 1 -1 $x_inn] {
    set xs [sx $name $i]
    set y0 [padlo $name]
    paintbox m1 [expr {$xs - 0.115}] $yC [expr {$xs + 0.115}] [expr {$y0 + 0.23}]
    paintbox m1 [expr {$xs - 0.115}] $y0 [expr {$xs + 0.115 + $side * 0.285}] [expr {$y0 + 0.23}]
    v1 $xs $yC
    v2 $x_col $yC
    vwire m3 $x_col $yC $y_ring
}

# ---- nfet stack wiring -----------------------------------------------------
foreach {row y x_col y_top} [list X $yN1 $x_da $yS D $yN2 $x_vf $y_vf] {
    set names [list MN${row}2B MN${row}2 MN${row}1B MN${row}1 MN${row}C]
    foreach a [lrange $names 0 2] b [lrange $names 1 3] { jump $a 1 $b 0 $y; bridge $a $b [expr {$y + 1.2}] }
    set ycas [cy MN${row}C]
    jump MN${row}1 1 MN${row}C 0 $ycas
    bridge MN${row}1 MN${row}C [expr {$ycas + 0.6}]

    # Gate line over every top pad; the cascode's outer strip is the diode tie.
    set y0 [padlo MN${row}C]
    set xr [expr {[sx MN${row}C 1] + 0.115}]
    paintbox m1 [expr {[sx MN${row}2B 0] + 0.165}] $y0 $xr [expr {$y0 + 0.34}]
    paintbox m1 [expr {$xr - 0.23}] $ycas $xr $y0
    set yl [expr {$y0 + 0.17}]
    v1 [expr {$x_col - 0.8}] $yl
    hwire m2 [expr {$x_col - 0.8}] $x_col $yl
    v2 $x_col $yl
    vwire m3 $x_col $yl $y_top

    # VSS: outer strip to the ring's left metal1.
    set first MN${row}2B
    paintbox m1 [expr {[bb $first 0] + 0.05}] [expr {$y - 0.2}] [expr {[sx $first 0] + 0.115}] [expr {$y + 0.2}]
    v1 [expr {[bb $first 0] + 0.495}] $y
    hwire m2 [expr {[bb $first 0] + 0.495}] $x_vss $y
    v2 $x_vss $y
}
vwire m3 $x_vss $yN1 $y_vss
via mcon_draw 0.085 $ring_x1 $ring_y1
v1 $ring_x1 $ring_y1
vwire m2 $ring_x1 $ring_y1 $yN1
hwire m2 $ring_x1 [expr {[bb MNX2B 0] + 0.495}] $yN1
tag VSS m2 [expr {[bb MNX2B 0] + 0.5}] [expr {$yN1 - 0.1}] [expr {$x_vss - 0.3}] [expr {$yN1 + 0.1}]

# ---- feed-forward capacitors over the node clamps ---------------------------
# The generator's capm sits 0.2 from the plate's left edge and leaves a 1.66 margin of metal3
# at the right, where the bottom plate's via2 goes; CFN is flipped so that both margins face the
# centre. Unrelated metal3 must stay 1.34 from capm (capm.11): the offset keeps the caps clear of
# the VCMFB column at the centre and of the INP and INN columns outside.
set cap_offset 12
putcap CFP $ff_w $ff_l [expr {$x_mid - $cap_offset}] $yC
putcap CFN $ff_w $ff_l [expr {$x_mid + $cap_offset}] $yC
select cell CFN
sideways
lassign [select bbox] x0 y0 x1 y1
select clear
shift CFN [g [expr {$x_mid + $cap_offset - ($x0 + $x1) / 2.0}]]

# Bottom plates: via2 in the inner margin onto each node's m2 wire from its column.
set x_bp [expr {[bb CFP 2] - 1.105}]
set x_bn [expr {[bb CFN 0] + 1.105}]
v2 $x_bp $yC
v2 $x_bn $yC
hwire m2 $x_inp $x_bp $yC
hwire m2 $x_bn $x_inn $yC

# Top plates: metal4 over the caps to the VCMFB column.
set y_top [expr {[bb CFP 3] + 0.9}]
foreach {name side} {CFP -1 CFN 1} {
    set xt [expr {[cx $name] + $side * 0.9}]
    vwire m4 $xt [expr {[cy $name] + $ff_l / 2.0 - 0.6}] $y_top
}
hwire m4 [expr {[cx CFP] - 0.9}] [expr {[cx CFN] + 0.9}] $y_top
v3 $x_vf $y_top

# Inner nets, for probes.
tag cs1 m2 [sx MPA1 1] [expr {$y_cs - 0.1}] [sx MPA1 3] [expr {$y_cs + 0.1}]
tag cs2 m2 [sx MPA2 1] [expr {$y_cs - 0.1}] [sx MPA2 3] [expr {$y_cs + 0.1}]
tag da  m2 [sx MPA1 1] [expr {$yS - 0.1}] [sx MPA1 3] [expr {$yS + 0.1}]
tag scl m2 [sx MPCR 0] [expr {$y_scl - 0.1}] [sx MPCR 2] [expr {$y_scl + 0.1}]
tag st1 m1 [expr {[sx MPTC1 1] + 0.2}] [expr {$yT - 0.1}] [expr {[sx MPT1 0] - 0.2}] [expr {$yT + 0.1}]
tag st2 m1 [expr {[sx MPT2 1] + 0.2}] [expr {$yT - 0.1}] [expr {[sx MPTC2 0] - 0.2}] [expr {$yT + 0.1}]

# ---- write -----------------------------------------------------------------
select top cell
puts "cmfb bbox (um): [select bbox]"
file mkdir build/layout
gds write build/layout/cmfb.gds
quit -noprompt
