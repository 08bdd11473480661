# ============================================================================
# bias.tcl: Magic layout of the bias and trim cell
# ============================================================================

# ---- unit and pitch --------------------------------------------------------
# Every master unit is the kit's pfet W=1 L=8 with its own n-tap ring; units abut ring to ring
# and their wells overlap, so the whole array is one VDD well.
set pitch_x 9.6
set pitch_y 2.83
set columns 19       ;# 17 chain positions and an end dummy either side
set rows    36       ;# four bands of eight rows, dummy rows at the ends and either side of the DAC

# offsets inside a unit (generator origin)
set strip_l 0.57
set strip_r 8.86
set mid_x   4.715
set mid_y   1.33
set pad_y0  2.035
set pad_y1  2.265

drc off
snap internal
units microns
load bias
box values 0 0 0 0

# ---- helpers ---------------------------------------------------------------
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc paintbox {layer x0 y0 x1 y1} {
    box values [g [expr {min($x0,$x1)}]] [g [expr {min($y0,$y1)}]] [g [expr {max($x0,$x1)}]] [g [expr {max($y0,$y1)}]]
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc via {draw half x y} {
    box values [g [expr {$x - $half}]] [g [expr {$y - $half}]] [g [expr {$x + $half}]] [g [expr {$y + $half}]]
    units internal
    sky130::$draw
    units microns
}
proc v1 {x y} { via via1_draw 0.13 $x $y }
proc v2 {x y} { via via2_draw 0.14 $x $y }

proc hwire {layer x0 x1 y {w 0.3}} { paintbox $layer [expr {min($x0,$x1) - $w/2}] [expr {$y - $w/2}] [expr {max($x0,$x1) + $w/2}] [expr {$y + $w/2}] }
proc vwire {layer x y0 y1 {w 0.3}} { paintbox $layer [expr {$x - $w/2}] [expr {min($y0,$y1) - $w/2}] [expr {$x + $w/2}] [expr {max($y0,$y1) + $w/2}] }

# Metal3 across the DAC between a metal2 wire of band 1 and one of band 2.
proc cross {x y0 y1} {
    v2 $x $y0
    v2 $x $y1
    vwire m3 $x $y0 $y1
}

proc tag {name layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    label $name c $layer
}

# One generated cell a kind of unit; every unit is an instance of it, placed by its ring's
# lower-left corner.
proc protocell {name model w l} {
    set before [cellname list children bias]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 1 viagb 100
    foreach child [cellname list children bias] {
        if {[lsearch $before $child] < 0} { set made $child }
    }
    select cell $name
    delete
    return $made
}
set def(unit) [protocell proto_unit pfet_01v8 1 8]

# The DAC sits in a gap of the master between bands 1 and 2, so both share one centroid.
set dac_pitch_x 18.1
set dac_pitch_y 4.04   ;# rings 0.3 apart: abutting p-tap rings put their contacts too close
set dac_columns 7
set dac_rows    16
set dac_x0  [expr {($columns * $pitch_x - $dac_columns * $dac_pitch_x) / 2.0}]
set dac_y0  [expr {17 * $pitch_y + 2.925 + 1.5 + 0.085}]
set dac_gap [expr {$dac_y0 + $dac_rows * $dac_pitch_y + 1.5 + 0.265 - 18 * $pitch_y}]

proc ux {col} { global pitch_x; return [expr {$col * $pitch_x}] }
proc uy {row} {
    global pitch_y dac_gap
    return [expr {$row * $pitch_y + ($row >= 18 ? $dac_gap : 0)}]
}

proc place {col row} {
    global def
    box values [g [ux $col]] [g [uy $row]] [g [ux $col]] [g [uy $row]]
    getcell $def(unit)
}

# ---- chain order -----------------------------------------------------------
# Mesh row k (1 at VDD, 68 at pms) of every band row sits at chain position c (0..16). Rows 1
# to 18, shorted while TRIM2 = 0, take columns 4..12 of the two middle bands, so their centroid
# is the array's. Each segment is {band c_first c_last k_first}.
set segments {
    {1  4 12  1}  {2 12  4 10}  {2  3  0 19}  {3  0 16 23}
    {2 16 13 40}  {1 13 16 44}  {0 16  0 48}  {1  0  3 65}
}
foreach seg $segments {
    lassign $seg band c0 c1 k0
    set step [expr {$c1 >= $c0 ? 1 : -1}]
    set k $k0
    for {set c $c0} {$c != $c1 + $step} {incr c $step} {
        set pos($band,$c) $k
        incr k
    }
}

# The column unit of a band sits on row 4 of bands 0 and 1 and row 3 of bands 2 and 3, a mirror
# image about the centre. Its rows 64..68 are dummies, so it holds 63 units.
proc colrow {band} { return [expr {$band < 2 ? 4 : 3}] }
proc rowof {band i} { return [expr {1 + 8 * $band + $i + ($band >= 2 ? 2 : 0)}] }
proc dummy_row {row} { global rows; return [expr {$row == 0 || $row == 17 || $row == 18 || $row == $rows - 1}] }
proc is_column_dummy {band c} { global pos; return [expr {$pos($band,$c) > 63}] }

# ---- units -----------------------------------------------------------------
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $columns} {incr col} {
        set inner [expr {$row < 18 ? $row - 1 : $row - 3}]
        set band [expr {$inner / 8}]
        set i [expr {$inner % 8}]
        set c [expr {$col - 1}]
        set kind active
        if {[dummy_row $row] || $col == 0 || $col == $columns - 1} {
            set kind dummy
        } elseif {$i == [colrow $band] && [is_column_dummy $band $c]} {
            set kind dummy
        }
        place $col $row
        set kindof($col,$row) $kind
        # Dummy: source, drain, gate and ring all VDD under one metal1 plate.
        if {$kind eq "dummy"} {
            paintbox m1 [expr {[ux $col] + 0.455}] [expr {[uy $row] - 0.115}] [expr {[ux $col] + 8.975}] [expr {[uy $row] + 2.805}]
        }
    }
}

# ---- VDD rails and VBPT gate lines, one pair a row --------------------------
set x_vbpt [expr {[ux 9] + $mid_x}]
for {set row 0} {$row < $rows} {incr row} {
    paintbox m1 [ux 0] [expr {[uy $row] - 0.115}] [ux $columns] [expr {[uy $row] + 0.115}]
    if {[dummy_row $row]} { continue }
    set first ""
    for {set col 1} {$col < $columns - 1} {incr col} {
        if {$kindof($col,$row) eq "active"} {
            if {$first eq ""} { set first $col }
            set last $col
        }
    }
    paintbox m1 [expr {[ux $first] + 0.735}] [expr {[uy $row] + $pad_y0}] [expr {[ux $last] + 8.695}] [expr {[uy $row] + $pad_y1}]
    v1 $x_vbpt [expr {[uy $row] + ($pad_y0 + $pad_y1) / 2.0}]
}
set y_pad [expr {($pad_y0 + $pad_y1) / 2.0}]
vwire m2 $x_vbpt -1.0 [expr {[uy 16] + $y_pad}]
vwire m2 $x_vbpt [expr {[uy 19] + $y_pad}] [expr {[uy 34] + $y_pad}]
cross $x_vbpt [expr {[uy 16] + $y_pad}] [expr {[uy 19] + $y_pad}]
tag VBPT m2 [expr {$x_vbpt - 0.1}] [uy 0] [expr {$x_vbpt + 0.1}] [uy 1]
tag VDD m1 [ux 1] [expr {[uy 0] - 0.1}] [ux 2] [expr {[uy 0] + 0.1}]

# ---- boundaries: jumpers, node strips and folds ----------------------------
# Boundary j of a band lies between chain positions j-1 and j; its three metal2 tracks are the
# left unit's drain strip, the shared ring and the right unit's strip.
proc bx {j where} {
    global pitch_x strip_l strip_r
    set x0 [ux [expr {$j + 1}]]
    switch $where {
        left  { return [expr {$x0 - $pitch_x + $strip_r}] }
        mid   { return [expr {$x0 - 0.085}] }
        right { return [expr {$x0 + $strip_l}] }
    }
}
proc cy {row} { global mid_y; return [expr {[uy $row] + $mid_y}] }

# The two halves' end dummies are joined past the DAC's ends.
foreach col [list 0 [expr {$columns - 1}]] {
    set x [expr {[ux $col] + $mid_x}]
    v1 $x [cy 17]
    v1 $x [cy 18]
    vwire m2 $x [cy 17] [cy 18]
}

proc jumper {j row} {
    paintbox m1 [expr {[bx $j left] - 0.115}] [expr {[cy $row] - 0.15}] [expr {[bx $j right] + 0.115}] [expr {[cy $row] + 0.15}]
}

# Strip (left, right) or ring centre (mid) of boundary j tied by metal2 over the mesh rows of
# the given bands.
proc strip {j where bands} {
    if {$bands eq {1 2}} {
        strip $j $where 1
        strip $j $where 2
        cross [bx $j $where] [cy [rowof 1 7]] [cy [rowof 2 0]]
        return
    }
    set lo 1e9; set hi -1e9
    foreach band $bands {
        for {set i 0} {$i < 8} {incr i} {
            if {$i == [colrow $band]} { continue }
            set row [rowof $band $i]
            if {$where eq "mid" && ($j == 0 || $j == 17)} {
                set side [expr {$j == 0 ? "right" : "left"}]
                paintbox m1 [bx $j mid] [expr {[cy $row] - 0.15}] [bx $j $side] [expr {[cy $row] + 0.15}]
            }
            v1 [bx $j $where] [cy $row]
            set lo [expr {min($lo, [cy $row])}]; set hi [expr {max($hi, [cy $row])}]
        }
    }
    vwire m2 [bx $j $where] $lo $hi
}

proc consecutive {band a b} {
    global pos
    return [expr {abs($pos($band,$a) - $pos($band,$b)) == 1}]
}

for {set band 0} {$band < 4} {incr band} {
    for {set j 1} {$j < 17} {incr j} {
        set a [expr {$j - 1}]
        if {![consecutive $band $a $j]} { continue }
        for {set i 0} {$i < 8} {incr i} {
            set row [rowof $band $i]
            if {$i == [colrow $band] && ([is_column_dummy $band $a] || [is_column_dummy $band $j])} { continue }
            jumper $j $row
        }
        strip $j mid $band
    }
}

# Folds between bands and the cut boundaries.
strip 0  mid   {0 1}
strip 0  mid   {2 3}
strip 17 mid   {0 1}
strip 17 mid   {2 3}
strip 13 left  {1 2}
strip 13 right {1 2}
strip 4  left  1
strip 4  right 1

# ---- column folds and taps -------------------------------------------------
# The column's own nodes cross the mesh's rows on metal2 at a unit's centre: a metal1 bar runs
# from the node's strip across the gate (no contact) to a via there.
proc bar {c row side} {
    global strip_l strip_r mid_x
    set x0 [ux [expr {$c + 1}]]
    set xs [expr {$x0 + ($side eq "left" ? $strip_l : $strip_r)}]
    paintbox m1 $xs [expr {[cy $row] - 0.15}] [expr {$x0 + $mid_x}] [expr {[cy $row] + 0.15}]
    v1 [expr {$x0 + $mid_x}] [cy $row]
    return [expr {$x0 + $mid_x}]
}
foreach {c side lower upper} {12 right 1 2  0 left 2 3  16 right 2 3  13 left 1 2  16 right 0 1} {
    set r0 [rowof $lower [colrow $lower]]
    set r1 [rowof $upper [colrow $upper]]
    set x [bar $c $r0 $side]
    bar $c $r1 $side
    if {$lower == 1} {
        vwire m2 $x [cy $r0] [cy [rowof 1 7]]
        vwire m2 $x [cy [rowof 2 0]] [cy $r1]
        cross $x [cy [rowof 1 7]] [cy [rowof 2 0]]
    } else {
        vwire m2 $x [cy $r0] [cy $r1]
    }
}

# Column source at VDD: the VDD strip of boundary 4 also crosses band 1's column row and rails.
set row_c1 [rowof 1 [colrow 1]]
v1 [bx 4 right] [cy $row_c1]
vwire m2 [bx 4 right] [uy [rowof 1 0]] [uy [rowof 1 8]]
for {set i 0} {$i <= 8} {incr i} { v1 [bx 4 right] [uy [rowof 1 $i]] }

# column taps for the switches beside the DAC
set row_c2 [rowof 2 [colrow 2]]
set x_mb17 [bar 5 $row_c2 left]
set row_c0 [rowof 0 [colrow 0]]
set x_mbs [bar 1 $row_c0 left]

# ---- trim DAC --------------------------------------------------------------
# Thirteen fixed strings of five nfet units (W=2 L=16.1) meshed at every node, and the bit-0
# string (L=16.5) on the middle row. Each string runs from VSS at the right to its output at
# the left. Rows 0 and 15 and columns 0 and 6 are dummies under a VSS plate.
set dac_b0_row 8
set def(fixed) [protocell proto_fixed nfet_01v8 2 16.1]
set def(bit0)  [protocell proto_bit0 nfet_01v8 2 16.5]

proc dx {col} { global dac_x0 dac_pitch_x; return [expr {$dac_x0 + $col * $dac_pitch_x}] }
proc dy {row} { global dac_y0 dac_pitch_y; return [expr {$dac_y0 + $row * $dac_pitch_y}] }
proc dcy {row} { return [expr {[dy $row] + 1.785}] }
proc dac_right {row} { global dac_b0_row; return [expr {$row == $dac_b0_row ? 17.36 : 16.96}] }

for {set row 0} {$row < $dac_rows} {incr row} {
    for {set col 0} {$col < $dac_columns} {incr col} {
        set kind [expr {$row == $dac_b0_row ? "bit0" : "fixed"}]
        box values [g [dx $col]] [g [dy $row]] [g [dx $col]] [g [dy $row]]
        getcell $def($kind)
        if {$row == 0 || $row == $dac_rows - 1 || $col == 0 || $col == $dac_columns - 1} {
            paintbox m1 [expr {[dx $col] + 0.455}] [expr {[dy $row] - 0.115}] [expr {[dx $col] + [dac_right $row] + 0.115}] [expr {[dy $row] + $dac_pitch_y - 0.1}]
        }
    }
    paintbox m1 [dx 0] [expr {[dy $row] - 0.115}] [dx $dac_columns] [expr {[dy $row] + 0.115}]
}

# gate lines on the top pads, joined by metal2 on column 2
set x_nref [expr {[dx 2] + 8.765}]
for {set row 1} {$row < $dac_rows - 1} {incr row} {
    set y [expr {[dy $row] + 3.06}]
    paintbox m1 [expr {[dx 1] + 0.735}] [expr {$y - 0.115}] [expr {[dx 5] + [dac_right $row] - 0.165}] [expr {$y + 0.115}]
    v1 $x_nref $y
}
vwire m2 $x_nref [expr {[dy 1] + 3.06}] [expr {[dy [expr {$dac_rows - 2}]] + 3.06}]

# Boundary C lies between columns C-1 and C.
proc dmid {c row} { return [expr {([dx [expr {$c - 1}]] + [dac_right $row] + [dx $c] + 0.57) / 2.0}] }
for {set c 1} {$c < $dac_columns} {incr c} {
    set lo 1e9; set hi -1e9
    for {set row 1} {$row < $dac_rows - 1} {incr row} {
        set xl [expr {[dx [expr {$c - 1}]] + [dac_right $row]}]
        set xr [expr {[dx $c] + 0.57}]
        if {$c > 1} {
            paintbox m1 [expr {$xl - 0.115}] [expr {[dcy $row] - 0.15}] [expr {$xr + 0.115}] [expr {[dcy $row] + 0.15}]
        } elseif {$row != $dac_b0_row} {
            paintbox m1 [dmid $c 1] [expr {[dcy $row] - 0.15}] [expr {$xr + 0.115}] [expr {[dcy $row] + 0.15}]
        }
        if {$c < $dac_columns - 1 && $row != $dac_b0_row} {
            v1 [dmid $c 1] [dcy $row]
            set lo [expr {min($lo, [dcy $row])}]; set hi [expr {max($hi, [dcy $row])}]
        }
    }
    if {$c < $dac_columns - 1} { vwire m2 [dmid $c 1] $lo $hi }
}

# outputs: ndac on boundary 1, nd0 at the bit-0 string's centre
set x_ndac [dmid 1 1]
set x_nd0 [expr {[dx 1] + 8.965}]
paintbox m1 [expr {[dx 1] + 0.57}] [expr {[dcy $dac_b0_row] - 0.15}] $x_nd0 [expr {[dcy $dac_b0_row] + 0.15}]
v1 $x_nd0 [dcy $dac_b0_row]
tag ndac m2 [expr {$x_ndac - 0.1}] [dcy 2] [expr {$x_ndac + 0.1}] [dcy 3]
tag nd0 m3 [expr {$x_nd0 - 2.0}] [expr {[dcy $dac_b0_row] - 0.1}] [expr {$x_nd0 - 1.0}] [expr {[dcy $dac_b0_row] + 0.1}]
tag nref m2 [expr {$x_nref - 0.1}] [dcy 2] [expr {$x_nref + 0.1}] [dcy 3]
tag VSS m1 [expr {[dx 0] + 1}] [expr {[dy 0] - 0.1}] [expr {[dx 0] + 2}] [expr {[dy 0] + 0.1}]

# ---- periphery: devices in rows under the master ----------------------------
# Each row entry: name model w l nf m nets-of-even-strips nets-of-odd-strips gate ring. w is one
# finger's width; m > 1 stacks rows of fingers inside one ring. A pfet's ring is its well's tap,
# so its net is the body.
set row_a {
    MPS2A  pfet 0.5 20  1 1 VDD   s2m   VBPT VDD
    MPS2B  pfet 0.5 20  1 1 s2m   VBNC  VBPT VDD
    MPSU   pfet 0.5 20  1 1 VDD   su    VBPT VDD
    MPSI   pfet 1   4   1 1 VDD   sk    su   VDD
    MPAD   pfet 1   8   1 1 VDD   pia   pia  VDD
    MPAO   pfet 1   8.7 1 1 VDD   ni2   pia  VDD
    MPASW  pfet 1   1   1 1 ni2   IAMP  tsb  VDD
    MPAPU  pfet 1   1   1 1 VDD   pia   ts   VDD
    MIt0bp pfet 0.5 1   1 1 VDD   t0b   TRIM0 VDD
    MIt0p  pfet 0.5 1   1 1 VDD   t0    t0b  VDD
    MIt1bp pfet 0.5 1   1 1 VDD   t1b   TRIM1 VDD
    MIt1p  pfet 0.5 1   1 1 VDD   t1    t1b  VDD
    MIt2bp pfet 0.5 1   1 1 VDD   t2b   TRIM2 VDD
    MIt2p  pfet 0.5 1   1 1 VDD   t2    t2b  VDD
    MItsbp pfet 0.5 1   1 1 VDD   tsb   TEST VDD
    MItsp  pfet 0.5 1   1 1 VDD   ts    tsb  VDD
}
# The trim switches of the master's rows (g) and its cascode and column switch (h) sit beside
# the DAC, next to their nodes, above and below the DAC's outputs. Every femtofarad from a node of
# the master to VSS costs supply rejection, so no wire of those nodes crosses a VSS wire.
set row_g {
    MPBA   pfet 1   1   1 1 VDD   ma18  t2   VDD
    MPBB   pfet 1   1   1 1 VDD   mb17  t2   VDD
}
set row_h {
    MPMC   pfet 1   2   1 1 pms   VBPT  VBPC VDD
    MPMS   pfet 1   1   1 1 pms   mbs   t1   VDD
}
set row_b {
    MPHA   pfet_hvt 1 20 1 1 VDD  n1    n1   VDD
    MPS1A  pfet_hvt 1 10 2 1 VDD  s1m   n1   VDD
    MPS1B  pfet_hvt 1 10 2 1 nm   s1m   n1   VDD
    MPS3A  pfet_hvt 1 10 2 1 VDD  s3m   n1   VDD
    MPS3B  pfet_hvt 1 10 2 1 VCM  s3m   n1   VDD
    MPS4A  pfet_hvt 1 10 2 1 VDD  s4m   n1   VDD
    MPS4B  pfet_hvt 1 10 2 1 ny   s4m   n1   VDD
    MPHV   pfet_hvt 1 8  1 1 VDD  na    na   VDD
}
# The VBG replica (MPGA, MPGB, MPGC) has two fingers with the source on the middle diffusion, as
# the core's input units are drawn; each well sits on its own source.
set row_c {
    MPRC   pfet 8   1   1 1 VSS   nm    n1   nm
    MPHB   pfet 10  10  1 1 VBPC  nm    VBPC nm
    MPGA   pfet 20  1   2 1 xg    VCM   xg   VCM
    MPGB   pfet 3   1   2 1 VSS   ny    xg   ny
    MPGC   pfet 5   1   2 1 VBG   ny    VBG  ny
    MNK4   nfet 1   8   1 1 VSS   xg    nref VSS
    MNK5   nfet 1   8   1 1 VSS   VBG   nref VSS
    MNNC   nfet 1   2   1 1 nbn   VBNC  VBNC VSS
    MNNL   nfet 1   8   1 1 VSS   nbn   nbn  VSS
}
set row_d {
    MIt0bn nfet 0.5 1   1 1 VSS   t0b   TRIM0 VSS
    MIt0n  nfet 0.5 1   1 1 VSS   t0    t0b  VSS
    MIt1bn nfet 0.5 1   1 1 VSS   t1b   TRIM1 VSS
    MIt1n  nfet 0.5 1   1 1 VSS   t1    t1b  VSS
    MIt2bn nfet 0.5 1   1 1 VSS   t2b   TRIM2 VSS
    MIt2n  nfet 0.5 1   1 1 VSS   t2    t2b  VSS
    MItsbn nfet 0.5 1   1 1 VSS   tsb   TEST VSS
    MItsn  nfet 0.5 1   1 1 VSS   ts    tsb  VSS
    MNRC   nfet 1   2   3 1 nref  IREF  IREF VSS
    MNDC   nfet 1   2   2 1 VBPT  ndac  IREF VSS
    MNS0   nfet 1   1   1 1 ndac  nd0   t0   VSS
    MNAC   nfet 1.5 2   1 1 ni1   nia   IREF VSS
    MNAS   nfet 1   1   1 1 nia   pia   ts   VSS
    MNPD   nfet 0.5 20  1 1 VSS   VBPT  sk   VSS
    MNK1   nfet 1   8   2 1 VSS   n1    nref VSS
    MNK2   nfet 1   8   2 1 VSS   VBPC  nref VSS
    MNSU   nfet 1   8   1 1 VSS   su    nref VSS
    MNSI   nfet 1   8   1 1 VSS   sk    nref VSS
}
set row_e {
    MNREF  nfet 1   8   8 3 VSS   nref  nref VSS
    MNA    nfet 1   8   6 2 VSS   ni1   nref VSS
    MNK3   nfet 1   8   4 2 VSS   na    nref VSS
}

# Tracks of each channel, top to bottom; a channel lies above its row.
set tracks(a) {VBPT t1 t2 s2m VBNC su sk pia ni2 IAMP tsb ts t0b TRIM0 t0 t1b TRIM1 t2b TRIM2 TEST VDD}
set tracks(b) {n1 s1m nm s3m VCM s4m ny na VDD}
set tracks(c) {n1 nm VSS VBPC xg VCM ny VBG nref nbn VBNC na VDD}
set tracks(d) {VBPT VBPC t0b TRIM0 t0 t1b TRIM1 t1 t2b TRIM2 t2 tsb TEST ts nref IREF ndac nd0 ni1 nia pia sk n1 su VSS}
set tracks(g) {mb17 ma18 t2 VDD}
set tracks(h) {pms mbs VBPT VBPC t1}
set tracks(e) {nref ni1 na VSS}

set track_pitch 0.8
set dev_gap 1.4

set trunk_nets {VDD VSS VBPT VBPC ndac nd0 nref t0b t0 t1b t1 t2b t2 tsb ts
                TRIM0 TRIM1 TRIM2 TEST n1 nm VCM ny na VBNC su sk pia ni1}
set i 0
foreach net $trunk_nets { set trunk($net) [expr {-2.5 - 0.9 * $i}]; incr i }

# ---- periphery helpers -------------------------------------------------------
proc v3 {x y} { via via3_draw 0.16 $x $y }

# A drop: via1 on a terminal's metal1, metal2 up to the net's track in the channel above.
proc drop {channel net x y} {
    global track_y span
    set yt $track_y($channel,$net)
    v1 $x $y
    vwire m2 $x $y $yt
    v2 $x $yt
    lappend span($channel,$net) $x
}

# Place a device with its ring's lower-left at (x, base) and wire its terminals up.
proc device {channel spec x base} {
    lassign $spec name kind w l nf m even odd gate ring
    set model [string map {pfet_hvt pfet_01v8_hvt pfet pfet_01v8 nfet nfet_01v8} $kind]
    set ringvia [expr {$channel eq "c" ? "viagl" : "viagb"}]
    box values [g $x] [g $base] [g $x] [g $base]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf m $m guard 1 $ringvia 100
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    select clear
    set cx [expr {($x0 + $x1) / 2.0}]
    set cym [expr {($y0 + $y1) / 2.0}]
    set pad_off [expr {$kind eq "nfet" ? 0.16 : 0.205}]
    for {set j 0} {$j < $m} {incr j} {
        set cyj [expr {$cym + ($j - ($m - 1) / 2.0) * ($w + 1.09)}]
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$cx + ($i - $nf / 2.0) * ($l + 0.29)}]
            set net [expr {$i % 2 ? $odd : $even}]
            if {$j == $m - 1} { drop $channel $net $sx $cyj } else { v1 $sx $cyj }
        }
        set padlo [expr {$cyj + $w / 2.0 + $pad_off}]
        set s0 [expr {$cx - $nf / 2.0 * ($l + 0.29)}]
        paintbox m1 [expr {$s0 + 0.165}] $padlo [expr {$cx + $nf / 2.0 * ($l + 0.29) - 0.165}] [expr {$padlo + 0.23}]
        set px [expr {$s0 + ($l + 0.29) / 2.0}]
        if {$j == $m - 1} { drop $channel $gate $px [expr {$padlo + 0.115}] } else { v1 $px [expr {$padlo + 0.115}] }
    }
    # Stacked rows share each strip's and the gate's metal2 drop.
    if {$m > 1} {
        set ylo [expr {$cym - ($m - 1) / 2.0 * ($w + 1.09)}]
        set yhi [expr {$cym + ($m - 1) / 2.0 * ($w + 1.09)}]
        for {set i 0} {$i <= $nf} {incr i} {
            vwire m2 [expr {$cx + ($i - $nf / 2.0) * ($l + 0.29)}] $ylo $yhi
        }
        vwire m2 [expr {$cx - $nf / 2.0 * ($l + 0.29) + ($l + 0.29) / 2.0}] [expr {$ylo + $w / 2.0 + $pad_off}] [expr {$yhi + $w / 2.0 + $pad_off}]
    }
    if {$channel eq "c"} { drop $channel $ring $x $cym }
    return [list $x0 $y0 $x1 $y1]
}

proc ring_height {kind w m} {
    return [expr {$w * $m + ($m - 1) * 1.09 + ($kind eq "nfet" ? 1.74 : 1.83)}]
}

# ---- periphery rows ----------------------------------------------------------
foreach channel {g h a b c d e} {
    switch $channel {
        g { set y_top [expr {[uy 18] - 3.0}] }
        h { set y_top [expr {[uy 17] + 4.5 + 2.83 + 1.2 + 0.45 + 4 * $track_pitch}] }
        a { set y_top -1.6 }
    }
    set list [set row_$channel]
    set i 0
    foreach net $tracks($channel) {
        set track_y($channel,$net) [expr {$y_top - 0.45 - $i * $track_pitch}]
        incr i
    }
    set height 0
    foreach {name kind w l nf m even odd gate ring} $list {
        set height [expr {max($height, [ring_height $kind $w $m])}]
    }
    set base [expr {$y_top - 0.45 - ($i - 1) * $track_pitch - 1.2 - $height}]
    set x 0
    foreach {name kind w l nf m even odd gate ring} $list {
        set bbox [device $channel [list $name $kind $w $l $nf $m $even $odd $gate $ring] $x $base]
        set x [expr {[lindex $bbox 2] + $dev_gap + 0.265}]
    }
    set row_end($channel) $x
    set row_base($channel) $base
    set y_top [expr {$base - 0.6}]
}

# ---- VCM diode in its own p-well -------------------------------------------
# MNV's body is its source (na), so it sits in a deep n-well whose n-well ring is tied to VDD;
# 5 um keep it clear of the other wells.
set x_mnv [expr {$row_end(c) + 5.0}]
set mnv [device c {MNV nfet 2 4 1 1 na VCM VCM na} [expr {$x_mnv + 1.8}] [expr {$row_base(c) + 1.8}]]
lassign $mnv x0 y0 x1 y1
box values [g [expr {$x0 + 0.18 - 1.6}]] [g [expr {$y0 + 0.18 - 1.6}]] [g [expr {$x1 - 0.18 + 1.6}]] [g [expr {$y1 - 0.18 + 1.6}]]
units internal
sky130::deep_nwell_draw
units microns
set x_dnw [expr {$x0 + 0.18 - 1.6}]
set y_dnw [expr {($y0 + $y1) / 2.0}]
box values [g [expr {$x_dnw - 0.085}]] [g [expr {$y_dnw - 0.3}]] [g [expr {$x_dnw + 0.085}]] [g [expr {$y_dnw + 0.3}]]
units internal
sky130::mcon_draw
units microns
drop c VDD $x_dnw $y_dnw

# ---- power rails -------------------------------------------------------------
foreach {channel net} {g VDD h VDD a VDD b VDD d VSS e VSS} {
    set y $row_base($channel)
    paintbox m1 -1.2 [expr {$y - 0.115}] $row_end($channel) [expr {$y + 0.115}]
    v1 -0.9 $y
    v2 -0.9 $y
    hwire m3 $trunk($net) -0.9 $y
    v3 $trunk($net) $y
    lappend trunk_y($net) $y
}

# ---- master and DAC ends -------------------------------------------------------
drop a VBPT $x_vbpt -1.0

# Master nodes to the switches beside the DAC: a metal3 run, then metal4 down or up to the track.
proc local {channel net x y x4} {
    global span track_y
    v2 $x $y
    hwire m3 $x4 $x $y
    v3 $x4 $y
    vwire m4 $x4 $y $track_y($channel,$net)
    v3 $x4 $track_y($channel,$net)
    lappend span($channel,$net) $x4
}
local h pms [bx 4 left] [cy 16] 24.5
drop h mbs $x_mbs [cy $row_c0]
vwire m2 $x_mb17 [cy $row_c2] [cy 18]
local g mb17 $x_mb17 [cy 18] 21.0
local g ma18 [bx 4 mid] [cy 19] 22.0

proc link {net x y {from_via 1}} {
    global trunk trunk_y
    if {$from_via == 1} { v1 $x $y }
    if {$from_via <= 2} { v2 $x $y }
    hwire m3 $trunk($net) $x $y
    v3 $trunk($net) $y
    lappend trunk_y($net) $y
}
link VDD [expr {[ux 0] + $mid_x}] [cy 0]
link VSS [expr {[dx 0] + 8.7}] [dcy 9]
link ndac $x_ndac [dcy 10] 2
link nd0 $x_nd0 [dcy $dac_b0_row] 2
link nref $x_nref [expr {[dy 7] + 3.06}] 2

# Metal2 shields at VDD under the wires that cross the DAC, so that those nodes of the master
# couple to VDD and not to the DAC's VSS.
foreach {x0 x1 taps} [list 90.5 91.7 {9} 128.6 140.0 {13 14}] {
    paintbox m2 $x0 [cy 17] $x1 [cy 18]
    foreach col $taps {
        v1 [expr {[ux $col] + $mid_x}] [cy 17]
        v1 [expr {[ux $col] + $mid_x}] [cy 18]
    }
}

# ---- tracks and trunks ---------------------------------------------------------
foreach channel {g h a b c d e} {
    foreach net $tracks($channel) {
        if {![info exists span($channel,$net)]} { error "track $net of channel $channel has no drop" }
        set xs $span($channel,$net)
        set y $track_y($channel,$net)
        if {[info exists trunk($net)]} {
            lappend xs $trunk($net)
            v3 $trunk($net) $y
            lappend trunk_y($net) $y
        }
        hwire m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] $y 0.4
    }
}
foreach net $trunk_nets {
    vwire m4 $trunk($net) [tcl::mathfunc::min {*}$trunk_y($net)] [tcl::mathfunc::max {*}$trunk_y($net)]
}

# ---- port labels ---------------------------------------------------------------
foreach net {VDD VSS TRIM0 TRIM1 TRIM2 TEST VCM VBPC VBNC} {
    set y [tcl::mathfunc::min {*}$trunk_y($net)]
    tag $net m4 [expr {$trunk($net) - 0.1}] $y [expr {$trunk($net) + 0.1}] [expr {$y + 0.3}]
}
foreach {net channel} {IREF d VBG c IAMP a pms h ma18 g mb17 g mbs h} {
    set x [tcl::mathfunc::min {*}$span($channel,$net)]
    set y $track_y($channel,$net)
    tag $net m3 $x [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
}

# ---- write -----------------------------------------------------------------
select top cell
puts "bias bbox (um): [select bbox]"
file mkdir build/layout
gds write build/layout/bias.gds
quit -noprompt
