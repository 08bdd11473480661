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
hwire m2 $y_vbg 0 $x_last
hwire m2 $y_inp $unit_pitch [expr {2 * $unit_pitch}]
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
# Load stacks: two columns of three rows, OUTP and OUTN alternating; each stack is a cascode
# beside a two-finger load (the fingers in series), in its own p-tap ring
# ==========================================================================================
set lc_p    [pitch $lc_l]
set ld_p    [pitch $ld_l]
set row_p   [expr {2 * $ld_hh + 2.0}]
set y_row0  [expr {$y_inn - 1.0 - ($ld_hh + 0.6)}]
set y_row2  [expr {$y_row0 - 2 * $row_p}]
set y_vbnc  [expr {$y_row2 - $ld_hh - 0.8}]
set y_vss   [expr {$y_vbnc - 1.0}]

set ld_x(-1) [expr {$mid_x - $mid_gap / 2.0 - $ld_hw}]
set ld_x(1)  [expr {$mid_x + $mid_gap / 2.0 + $ld_hw}]
foreach s {-1 1} {
    set lc_x($s)   [expr {$ld_x($s) + $s * ($ld_hw + $load_gap + $lc_hw)}]
    set out_x(P,$s) [expr {$lc_x($s) + $s * ($lc_hw + 1.5)}]
    set out_x(N,$s) [expr {$out_x(P,$s) + $s * 1.0}]
}
set lc_side(-1) viagl
set lc_side(1)  viagr
set stacks(P)   0
set stacks(N)   0

for {set r 0} {$r < 3} {incr r} {
    set y [expr {$y_row0 - $r * $row_p}]
    foreach s {-1 1} {
        set net [expr {(($r + ($s > 0)) % 2) ? "N" : "P"}]
        set n [expr {$r * 2 + ($s > 0)}]
        device nfet_01v8 xlc$n $lc_x($s) $y w $lc_w l $lc_l nf 1 guard 1 $lc_side($s) 100
        device nfet_01v8 xld$n $ld_x($s) $y w $ld_w l $ld_l nf 2 guard 1 viagl 100 viagr 100

        # cascode drain out to its output line
        set xo [expr {$lc_x($s) + $s * $lc_p / 2.0}]
        via1 $xo $y
        hwire m2 $y $xo $out_x($net,$s) 0.3
        via2 $out_x($net,$s) $y

        # cascode source to the load's outer finger
        set xa [expr {$lc_x($s) - $s * $lc_p / 2.0}]
        set xb [expr {$ld_x($s) + $s * $ld_p}]
        via1 $xa $y
        via1 $xb $y
        hwire m2 $y $xa $xb 0.3
        incr stacks($net)
        tag L$net$stacks($net) m2 [expr {($xa + $xb) / 2.0}] $y

        # load's inner finger to its ring (VSS)
        set xv [expr {$ld_x($s) - $s * $ld_p}]
        rect m1 $xv [expr {$y - $ld_w / 4.0}] [expr {$ld_x($s) - $s * $ld_hw}] [expr {$y + $ld_w / 4.0}]

        # cascode gate up to VBNC
        set yg [expr {$y + $lc_w / 2.0 + 0.275}]
        via1 $lc_x($s) $yg
        vwire m2 $lc_x($s) $yg [expr {$y + $lc_w / 2.0 + 1.1}] 0.3
        via2 $lc_x($s) [expr {$y + $lc_w / 2.0 + 1.1}]

        # load gates joined above, up to the row's VCMFB line
        set yg [expr {$y + $ld_w / 2.0 + 0.275}]
        rect m1 [expr {$ld_x($s) - $ld_p + 0.165}] [expr {$yg - 0.115}] [expr {$ld_x($s) + $ld_p - 0.165}] [expr {$yg + 0.115}]
        set xg [expr {$ld_x($s) - $s * $ld_p / 2.0}]
        via1 $xg $yg
        vwire m2 $xg $yg [expr {$y + $ld_hh + 0.6}] 0.3
    }
    hwire m2 [expr {$y + $ld_hh + 0.6}] [expr {$ld_x(-1) + $ld_p / 2.0}] [expr {$ld_x(1) - $ld_p / 2.0}]
    via2 $mid_x [expr {$y + $ld_hh + 0.6}]
}

# output lines from the input row, VBNC and VCMFB columns
foreach s {-1 1} {
    vwire m3 $out_x(P,$s) $y_op $y_row2
    vwire m3 $out_x(N,$s) $y_on $y_row2
    vwire m3 $lc_x($s) [expr {$y_row0 + $lc_w / 2.0 + 1.1}] $y_vbnc
    via2 $lc_x($s) $y_vbnc
    via2 $out_x(P,$s) $y_op
    via2 $out_x(N,$s) $y_on
}
hwire m2 $y_op $out_x(P,-1) $out_x(P,1)
hwire m2 $y_on $out_x(N,-1) $out_x(N,1)
hwire m2 $y_vbnc $lc_x(-1) $lc_x(1)
vwire m3 $mid_x [expr {$y_row0 + $ld_hh + 0.6}] [expr {$y_row2 + $ld_hh + 0.6}]

# VSS columns on every ring side that has metal, joined below
set vss_x [list [expr {$lc_x(-1) - $lc_hw}] [expr {$lc_x(1) + $lc_hw}]]
foreach s {-1 1} {
    lappend vss_x [expr {$ld_x($s) - $ld_hw}] [expr {$ld_x($s) + $ld_hw}]
}
foreach x $vss_x {
    vwire m1 $x [expr {$y_row0 + $ld_hh - 0.3}] $y_vss 0.23
}
hwire m1 $y_vss [expr {$lc_x(-1) - $lc_hw}] [expr {$lc_x(1) + $lc_hw}] 0.6

# ==========================================================================================
# Ports
# ==========================================================================================
pin VDD   m1 $mid_x [expr {$y_vdd + 0.1}]
pin VSS   m1 $mid_x $y_vss
pin INP   m2 $mid_x $y_inp
pin INN   m2 [expr {$unit_pitch / 2.0}] $y_inn
pin OUTP  m2 [expr {$out_x(P,-1) + 0.5}] $y_op
pin OUTN  m2 [expr {$out_x(N,-1) + 0.5}] $y_on
pin VBPT  m2 $mid_x $y_vbpt
pin VBPC  m3 $mid_x $y_vbpc
pin VBG   m2 [expr {$unit_pitch / 2.0}] $y_vbg
pin VBNC  m2 $mid_x $y_vbnc
pin VCMFB m3 $mid_x [expr {$y_row0 + $ld_hh + 0.6 - $row_p / 2.0}]

# ---- Magic's own DRC count in the log, then GDS ----
select top cell
puts "gm_int bbox [box values]"
drc check
drc catchup
drc count total
gds write $gds_out
quit -noprompt
