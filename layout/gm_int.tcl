# ------------------------------------------------------------------------------------------
# gm_int.tcl: Magic layout of the bulk-driven integrator transconductor
# ------------------------------------------------------------------------------------------

# ---- Device sizes (generator w is one finger's width) ----
set in_w    10
set in_l    4
set in_nf   4
set tail_w  1
set tail_l  8
set tc_w    1
set tc_l    2
set lc_w    1
set lc_l    2
set ld_w    2
set ld_l    20

# ---- Placement ----
set well_gap  1.4
set load_gap  1.0
set mid_gap   1.5
set gds_out   build/layout/gm_int.gds

snap internal
units microns
cellname rename (UNNAMED) gm_int

# ---- Drawing helpers (microns) ----
proc um {v} { format %.3f $v }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.4}} {
    rect $layer [expr {min($x1,$x2) - $w/2}] [expr {$y - $w/2}] [expr {max($x1,$x2) + $w/2}] [expr {$y + $w/2}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x - $w/2}] [expr {min($y1,$y2) - $w/2}] [expr {$x + $w/2}] [expr {max($y1,$y2) + $w/2}]
}

# The kit's via procedures measure the box in internal units.
proc via1 {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    units internal
    sky130::via1_draw
    units microns
}

proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    units internal
    sky130::via2_draw
    units microns
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# Inner nets keep their schematic names in the extracted netlist only when labelled here.
proc tag {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# Instance centred on (x, y): gencell puts its FIXED_BBOX corner at the box, so move it after.
proc device {type name x y args} {
    box 0 0 0 0
    eval magic::gencell sky130::sky130_fd_pr__$type $name $args
    select cell $name
    set b [box values]
    set dx [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set dy [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move to [um [expr {[lindex $b 0] + $dx}]] [um [expr {[lindex $b 1] + $dy}]]
    select clear
}

# ---- Generator geometry (sky130 mos_device) ----
# strip pitch L + 0.29; FIXED_BBOX half width nf (L + 0.29) / 2 + 0.57, half height w/2 + 0.83
# (pfet) or w/2 + 0.785 (nfet); gate pads 0.205 (pfet) or 0.16 (nfet) above the strips.
proc pitch {l} { expr {$l + 0.29} }

# p-tap ring on local interconnect: contacts along every side
proc ptap_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect psubdiff [expr {$a - 0.205}] [expr {$b - 0.085}] [expr {$c + 0.205}] [expr {$d + 0.085}]
        rect li [expr {$a - 0.165}] [expr {$b - 0.085}] [expr {$c + 0.165}] [expr {$d + 0.085}]
        rect psc [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect psubdiff [expr {$a - 0.085}] [expr {$b - 0.205}] [expr {$c + 0.085}] [expr {$d + 0.205}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.165}] [expr {$c + 0.085}] [expr {$d + 0.165}]
        rect psc [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
}
proc half_width {l nf} { expr {$nf * ($l + 0.29) / 2.0 + 0.57} }

set in_hw   [half_width $in_l $in_nf]
set in_hh   [expr {$in_w / 2.0 + 0.83}]
set in_p    [pitch $in_l]
set tail_hw [half_width $tail_l 2]
set tc_hw   [half_width $tc_l 2]
set t_hh    [expr {max($tail_w, $tc_w) / 2.0 + 0.83}]
set lc_hw   [half_width $lc_l 1]
set ld_hw   [half_width $ld_l 2]
set ld_hh   [expr {$ld_w / 2.0 + 0.785}]

# ==========================================================================================
# Input units: A B B A, each in its own well; the tap ring is the bulk input
# ==========================================================================================
set unit_pitch [expr {2 * ($in_hw + 0.265) + $well_gap}]
set mid_x      [expr {1.5 * $unit_pitch}]
set y_cs       [expr {0.25 * $in_w}]
set y_op       [expr {-0.10 * $in_w}]
set y_on       [expr {-0.25 * $in_w}]
set y_gate     [expr {$in_w / 2.0 + 0.32}]
set y_ring     [expr {-$in_hh}]
set y_vbg      [expr {$in_hh + 1.2}]
set y_inp      [expr {-$in_hh - 2.2}]
set y_inn      [expr {-$in_hh - 3.2}]

set sides {A B B A}
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$k * $unit_pitch}]
    set side [lindex $sides $k]
    device pfet_01v8 xin$k $x 0 w $in_w l $in_l nf $in_nf guard 1 viagb 100

    # source CS on the odd diffusions, drain on the even ones
    set out_y [expr {$side eq "A" ? $y_op : $y_on}]
    for {set j 0} {$j <= $in_nf} {incr j} {
        set sx [expr {$x + ($j - $in_nf / 2.0) * $in_p}]
        if {$j % 2} { via1 $sx $y_cs } else { via1 $sx $out_y }
    }

    # gate fingers joined above, up to VBG
    set gx [expr {$in_nf / 2.0 * $in_p - 0.165}]
    rect m1 [expr {$x - $gx}] [expr {$y_gate - 0.13}] [expr {$x + $gx}] [expr {$y_gate + 0.13}]
    via1 $x $y_gate
    vwire m2 $x $y_gate $y_vbg 0.3

    # bulk from the ring's lower side
    via1 $x $y_ring
    vwire m2 $x $y_ring [expr {$side eq "A" ? $y_inn : $y_inp}] 0.3
}
set x_last [expr {3 * $unit_pitch}]
set x_in0  [expr {-$in_nf / 2.0 * $in_p}]
set x_in1  [expr {$x_last + $in_nf / 2.0 * $in_p}]

hwire m2 $y_cs  [expr {$x_in0 + $in_p}] [expr {$x_in1 - $in_p}]
tag CS m2 $unit_pitch $y_cs
hwire m2 $y_vbg [expr {-$unit_pitch - $in_nf / 2.0 * $in_p}] [expr {$x_last + $unit_pitch + $in_nf / 2.0 * $in_p}]

# Dummy units at both ends, every terminal on VBG: the end units then see the same neighbours
# as the inner ones. Diffusions and ring join a metal3 strap on the outer strip, which leaves
# metal2 free for the output lines that pass the row.
foreach name {xind0 xind1} x [list [expr {-$unit_pitch}] [expr {$x_last + $unit_pitch}]] side {-1 1} {
    device pfet_01v8 $name $x 0 w $in_w l $in_l nf $in_nf guard 1 viagb 100
    set gx [expr {$in_nf / 2.0 * $in_p - 0.165}]
    rect m1 [expr {$x - $gx}] [expr {$y_gate - 0.13}] [expr {$x + $gx}] [expr {$y_gate + 0.13}]
    via1 $x $y_gate
    vwire m2 $x $y_gate $y_vbg 0.3
    for {set j 0} {$j <= $in_nf} {incr j} {
        via1 [expr {$x + ($j - $in_nf / 2.0) * $in_p}] 0
    }
    hwire m2 0 [expr {$x - $in_nf / 2.0 * $in_p}] [expr {$x + $in_nf / 2.0 * $in_p}]
    set outer [expr {$x + $side * $in_nf / 2.0 * $in_p}]
    via1 $outer $y_ring
    foreach y [list $y_ring 0 $y_vbg] { via2 $outer $y }
    vwire m3 $outer $y_ring $y_vbg
}

# p-tap ring round the row and its dummies (VSS, tied below to the loads' VSS column)
set ring_x1 [expr {-$unit_pitch - $in_hw - 0.9}]
set ring_x2 [expr {$x_last + $unit_pitch + $in_hw + 0.9}]
set ring_y1 [expr {-$in_hh - 0.9}]
ptap_ring $ring_x1 $ring_y1 $ring_x2 [expr {$in_hh + 0.9}]

# output lines along the row, out past the ring to the load column's output columns
set out_x(P) [expr {$ring_x2 + 1.5}]
set out_x(N) [expr {$ring_x2 + 2.5}]
hwire m2 $y_op $x_in0 $out_x(P)
hwire m2 $y_on $x_in0 $out_x(N)
# INP's bus runs nearly the whole row, as INN's does, stopping short of INN's end stubs; it is
# 1 um wide because INN's bus sits nearer the loads' p-tap rings
hwire m2 $y_inp 0.8 [expr {$x_last - 0.8}] 1.0
hwire m2 $y_inn 0 $x_last

# ==========================================================================================
# Tail array in one VDD well: three columns, each a pair of tail units over a pair of cascodes
# ==========================================================================================
set y_tc    [expr {$y_vbg + 3.2}]
set y_tail  [expr {$y_tc + 2 * $t_hh + 1.84}]
set y_vbpc  [expr {$y_tc + $t_hh + 0.9}]
set y_vbpt  [expr {$y_tail + $t_hh + 1.2}]
set y_vdd   [expr {$y_tail + $t_hh}]
set tail_p  [pitch $tail_l]
set tc_p    [pitch $tc_l]

for {set c 0} {$c < 3} {incr c} {
    set x [expr {$mid_x + ($c - 1) * $unit_pitch}]
    device pfet_01v8 xt$c  $x $y_tail w $tail_w l $tail_l nf 2 guard 1 viagt 100 viagb 100
    device pfet_01v8 xtc$c $x $y_tc   w $tc_w   l $tc_l   nf 2 guard 1 viagt 100

    # tail drains to cascode sources, one each side
    foreach s {-1 1} {
        set xt [expr {$x + $s * $tail_p}]
        set xc [expr {$x + $s * $tc_p}]
        via1 $xt $y_tail
        via1 $xc $y_tc
        vwire m2 $xt $y_tc $y_tail 0.3
        hwire m2 $y_tc $xt $xc 0.3
        tag T[expr {2 * $c + ($s > 0) + 1}] m2 [expr {($xt + $xc) / 2.0}] $y_tc
    }

    # tail sources up to the ring
    via1 $x $y_tail
    vwire m2 $x $y_tail $y_vdd 0.3
    via1 $x $y_vdd

    # tail gates up to VBPT
    set yg [expr {$y_tail + $tail_w / 2.0 + 0.32}]
    rect m1 [expr {$x - $tail_p + 0.165}] [expr {$yg - 0.115}] [expr {$x + $tail_p - 0.165}] [expr {$yg + 0.115}]
    via1 [expr {$x - $tail_p / 2.0}] $yg
    vwire m2 [expr {$x - $tail_p / 2.0}] $yg $y_vbpt 0.3

    # cascode gates up to VBPC
    set yg [expr {$y_tc + $tc_w / 2.0 + 0.32}]
    rect m1 [expr {$x - $tc_p + 0.165}] [expr {$yg - 0.115}] [expr {$x + $tc_p - 0.165}] [expr {$yg + 0.115}]
    via1 [expr {$x + $tc_p / 2.0}] $yg
    vwire m2 [expr {$x + $tc_p / 2.0}] $yg $y_vbpc 0.3
    via2 [expr {$x + $tc_p / 2.0}] $y_vbpc

    # cascode drains down to CS
    set y_drop [expr {$y_tc - $t_hh - 0.7}]
    via1 $x $y_tc
    vwire m2 $x $y_tc $y_drop 0.3
    via2 $x $y_drop
    vwire m3 $x $y_drop $y_cs
    via2 $x $y_cs

    # cascode ring to the tail ring
    set xl [expr {$x - $tc_p / 2.0}]
    rect m1 [expr {$xl - 0.15}] [expr {$y_tc + $t_hh}] [expr {$xl + 0.15}] [expr {$y_tail - $t_hh}]
}
set x_t0 [expr {$mid_x - $unit_pitch - $tail_hw}]
set x_t1 [expr {$mid_x + $unit_pitch + $tail_hw}]
rect nwell [expr {$x_t0 - 0.265}] [expr {$y_tc - $t_hh - 0.265}] [expr {$x_t1 + 0.265}] [expr {$y_tail + $t_hh + 0.265}]
rect m1 $x_t0 [expr {$y_vdd - 0.115}] $x_t1 [expr {$y_vdd + 0.5}]
hwire m2 $y_vbpt [expr {$mid_x - $unit_pitch - $tail_p / 2.0}] [expr {$mid_x + $unit_pitch - $tail_p / 2.0}]
hwire m3 $y_vbpc [expr {$mid_x - $unit_pitch + $tc_p / 2.0}] [expr {$mid_x + $unit_pitch + $tc_p / 2.0}]

# ==========================================================================================
# Load stacks: one column of seven rows P N N D P P N, so that OUTP's and OUTN's stacks share
# a centroid; D is a dummy stack on VSS. Each stack is a cascode beside a two-finger load (the
# fingers in series), in its own p-tap ring.
# ==========================================================================================
set lc_p    [pitch $lc_l]
set ld_p    [pitch $ld_l]
set row_p   [expr {2 * $ld_hh + 2.0}]
set rows    {P N N D P P N}
set y_row0  [expr {$y_inn - 1.0 - ($ld_hh + 0.6)}]
set y_rowz  [expr {$y_row0 - ([llength $rows] - 1) * $row_p}]
set y_vbnc  [expr {$y_rowz - $ld_hh - 0.8}]
set y_vss   [expr {$y_vbnc - 1.0}]

set stack_w [expr {2 * $ld_hw + $load_gap + 2 * $lc_hw}]
set ld_x    [expr {$mid_x - $stack_w / 2.0 + $ld_hw}]
set lc_x    [expr {$ld_x + $ld_hw + $load_gap + $lc_hw}]
set x_vcm   [expr {$ld_x - $ld_p / 2.0}]
set stacks(P) 0
set stacks(N) 0

set r 0
foreach net $rows {
    set y [expr {$y_row0 - $r * $row_p}]
    device nfet_01v8 xlc$r $lc_x $y w $lc_w l $lc_l nf 1 guard 1 viagr 100
    device nfet_01v8 xld$r $ld_x $y w $ld_w l $ld_l nf 2 guard 1 viagl 100 viagr 100
    set xo [expr {$lc_x + $lc_p / 2.0}]
    set xa [expr {$lc_x - $lc_p / 2.0}]
    set xb [expr {$ld_x + $ld_p}]
    set xv [expr {$ld_x - $ld_p}]
    set yg [expr {$y + $ld_w / 2.0 + 0.275}]
    set ygc [expr {$y + $lc_w / 2.0 + 0.275}]
    rect m1 [expr {$ld_x - $ld_p + 0.165}] [expr {$yg - 0.115}] [expr {$ld_x + $ld_p - 0.165}] [expr {$yg + 0.115}]

    # load's outer finger on the left to its ring (VSS)
    rect m1 $xv [expr {$y - $ld_w / 4.0}] [expr {$ld_x - $ld_hw}] [expr {$y + $ld_w / 4.0}]

    if {$net eq "D"} {
        # dummy: every strip, the middle joint and both gates on VSS through the left ring side
        foreach x [list $xa $xo $xb $ld_x] { via1 $x $y }
        via1 [expr {$ld_x - $ld_hw}] $y
        hwire m2 $y [expr {$ld_x - $ld_hw}] $xo 0.3
        via1 $x_vcm $yg
        vwire m2 $x_vcm $yg $y 0.3
        via1 $lc_x $ygc
        vwire m2 $lc_x $ygc $y 0.3
        incr r
        continue
    }

    # cascode drain out to its output line
    via1 $xo $y
    hwire m2 $y $xo $out_x($net) 0.3
    via2 $out_x($net) $y

    # cascode source to the load's outer finger on the right
    via1 $xa $y
    via1 $xb $y
    hwire m2 $y $xa $xb 0.3
    incr stacks($net)
    tag L$net$stacks($net) m2 [expr {($xa + $xb) / 2.0}] $y

    # cascode gate up to VBNC
    via1 $lc_x $ygc
    vwire m2 $lc_x $ygc [expr {$y + $lc_w / 2.0 + 1.1}] 0.3
    via2 $lc_x [expr {$y + $lc_w / 2.0 + 1.1}]

    # load gates up to the VCMFB column
    via1 $x_vcm $yg
    vwire m2 $x_vcm $yg [expr {$y + $ld_hh + 0.6}] 0.3
    via2 $x_vcm [expr {$y + $ld_hh + 0.6}]
    incr r
}

# output lines from the input row, VBNC and VCMFB columns
vwire m3 $out_x(P) $y_op [expr {$y_rowz - 0.2}]
vwire m3 $out_x(N) $y_on [expr {$y_rowz - 0.2}]
via2 $out_x(P) $y_op
via2 $out_x(N) $y_on
vwire m3 $lc_x [expr {$y_row0 + $lc_w / 2.0 + 1.1}] $y_vbnc
via2 $lc_x $y_vbnc
hwire m2 $y_vbnc [expr {$lc_x - 2.0}] $lc_x
vwire m3 $x_vcm [expr {$y_row0 + $ld_hh + 0.6}] [expr {$y_rowz + $ld_hh + 0.6}]

# VSS columns on the ring sides that have metal, joined below
set vss_x [list [expr {$ld_x - $ld_hw}] [expr {$ld_x + $ld_hw}] [expr {$lc_x + $lc_hw}]]
foreach x $vss_x {
    vwire m1 $x [expr {$y_row0 + $ld_hh - 0.3}] $y_vss 0.23
}
hwire m1 $y_vss [expr {$ld_x - $ld_hw}] [expr {$lc_x + $lc_hw}] 0.6

# the input row's p-tap ring down to the load column's left VSS column
box [um [expr {$ld_x - $ld_hw - 0.085}]] [um [expr {$ring_y1 - 0.085}]] [um [expr {$ld_x - $ld_hw + 0.085}]] [um [expr {$ring_y1 + 0.085}]]
units internal
sky130::mcon_draw
units microns
vwire m1 [expr {$ld_x - $ld_hw}] $ring_y1 [expr {$y_row0 + $ld_hh - 0.3}] 0.23

# ==========================================================================================
# Ports
# ==========================================================================================
pin VDD   m1 $mid_x [expr {$y_vdd + 0.1}]
pin VSS   m1 $mid_x $y_vss
pin INP   m2 $mid_x $y_inp
pin INN   m2 [expr {$unit_pitch / 2.0}] $y_inn
pin OUTP  m2 [expr {$x_in0 + 0.5}] $y_op
pin OUTN  m2 [expr {$x_in0 + 0.5}] $y_on
pin VBPT  m2 $mid_x $y_vbpt
pin VBPC  m3 $mid_x $y_vbpc
pin VBG   m2 [expr {$unit_pitch / 2.0}] $y_vbg
pin VBNC  m2 [expr {$lc_x - 1.0}] $y_vbnc
pin VCMFB m3 $x_vcm [expr {$y_row0 + $ld_hh + 0.6 - $row_p / 2.0}]

# ---- Magic's own DRC count in the log, then GDS ----
select top cell
puts "gm_int bbox [box values]"
drc check
drc catchup
drc count total
gds write $gds_out
quit -noprompt
