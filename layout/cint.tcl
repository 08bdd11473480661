# ============================================================================
# cint.tcl: cint MIM array with a dummy ring
# ============================================================================

# ---- unit and pitch ----------------------------------------------------------
set unit_w   27.24  ;# cap_mim_m3_1, 1.5 pF
set pitch_x  31.1   ;# two bottom-plate margins (1.66 each) face each other in row 2
set pitch_y  33.14  ;# three metal3 lines, each 1.34 from every capm (capm.11)
set line_w   0.6
set tab_w    1.0
set strap_w  1.0
set cover    10     ;# percent of the top plate under metal4, see below

# Unit geometry from the mimcap's centre, generator orientation: capm +-13.62, metal4 top plate
# 13.425 high, metal3 bottom plate 13.82 beyond on three sides and 15.28 on the east, where the
# generator brings the bottom plate up to a metal4 strip.
# The top plate's via3 and metal4 cover only a 2.7 um strip down its middle (ccov 10). Magic
# counts metal4 over metal3 at 84 aF/um^2 through the capm, which shields it on silicon: a full
# plate added 65 fF between the plates of every unit, a strip adds 10 fF.
set half_cap   13.62
set half_top   13.425
set strip_x0   14.78
set strip_x1   15.26
set plate_x1   15.28
set plate_half 13.82

drc off
snap internal
units microns
load cint
box values 0 0 0 0

# ---- helpers -----------------------------------------------------------------
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc paintbox {layer x0 y0 x1 y1} {
    box values [g [expr {min($x0,$x1)}]] [g [expr {min($y0,$y1)}]] [g [expr {max($x0,$x1)}]] [g [expr {max($y0,$y1)}]]
    paint $layer
}

# The array is drawn twice: every box also at its image under a half turn about the centre.
# The image of P is N, so both nodes get the same wiring by construction.
proc both {layer x0 y0 x1 y1} {
    paintbox $layer $x0 $y0 $x1 $y1
    paintbox $layer [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]
}

proc via3 {x y} {
    set x [g $x]; set y [g $y]
    box values [g [expr {$x - 0.16}]] [g [expr {$y - 0.16}]] [g [expr {$x + 0.16}]] [g [expr {$y + 0.16}]]
    units internal
    sky130::via3_draw
    units microns
}
proc via3both {x y} { via3 $x $y; via3 [expr {-$x}] [expr {-$y}] }

# Metal1 to metal4 at (x, y).
proc stack {x y} {
    set x [g $x]; set y [g $y]
    foreach {draw half} {via1_draw 0.13 via2_draw 0.14 via3_draw 0.16} {
        box values [g [expr {$x - $half}]] [g [expr {$y - $half}]] [g [expr {$x + $half}]] [g [expr {$y + $half}]]
        units internal
        sky130::$draw
        units microns
    }
    paintbox m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc tag {name layer x y} {
    box values [g [expr {$x - 0.2}]] [g [expr {$y - 0.2}]] [g [expr {$x + 0.2}]] [g [expr {$y + 0.2}]]
    label $name c $layer
}

proc image {net} { return [dict get {P N N P VSS VSS} $net] }

# Mimcap centre of row r (0 at the bottom) and column c (0 at the left).
proc ux {c} { global pitch_x; return [expr {($c - 3) * $pitch_x}] }
proc uy {r} { global pitch_y; return [expr {($r - 2) * $pitch_y}] }

# Place one unit with its mimcap centred at (x, y); a turned unit has its strip on the west.
proc unit {name x y turned} {
    global unit_w plate_x1 plate_half cover
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $unit_w l $unit_w ccov $cover
    select cell $name
    if {$turned} { clockwise 180 }
    set offset [expr {($plate_x1 - $plate_half) / 2.0 * ($turned ? -1 : 1)}]
    lassign [select bbox] x0 y0 x1 y1
    set dx [g [expr {$x + $offset - ($x0 + $x1) / 2.0}]]
    set dy [g [expr {$y - ($y0 + $y1) / 2.0}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
}

# Metal3 line of a net in channel k, the channel below row k + 1. Channels 2 and 3 are the
# images of 1 and 0.
proc line_y {k net} {
    global half_cap
    if {$k >= 2} { return [expr {-[line_y [expr {3 - $k}] [image $net]]}] }
    set y_cap [expr {[uy [expr {$k + 1}]] - $half_cap}]
    return [expr {$y_cap - [dict get {P 1.75 VSS 2.95 N 4.15} $net]}]
}

# ---- placement ---------------------------------------------------------------
# Core, rows 3 to 1:  CGP2 CGN2 CFA2 CFB2 CFA1 / CGN1 CGP1 DUM CGN3 CGP3 / CFB0 CFA0 CFB1 CGP0 CGN0.
# Each grounded side has its centroid at the centre; the halves of C_f alternate in rows 1 and 3,
# and their centroids sit 15 um either side of it (three units cannot share the centre). Every unit below the centre row, and the
# west half of that row, is drawn here with its top and bottom nets; its image is the unit of
# the other node.
set drawn {
    1 1 CFB0 N P   CFA1
    1 2 CFA0 P N   CFB2
    1 3 CFB1 N P   CFA2
    1 4 CGP0 P VSS CGN2
    1 5 CGN0 N VSS CGP2
    2 1 CGN1 N VSS CGP3
    2 2 CGP1 P VSS CGN3
}
foreach {r c name top bottom partner} $drawn {
    unit $name [ux $c] [uy $r] 0
    unit $partner [ux [expr {6 - $c}]] [uy [expr {4 - $r}]] 1
}

# Dummy ring: row 0 and column 0 here, row 4 and column 6 as images; one dummy at the centre.
set ring {}
for {set c 0} {$c <= 6} {incr c} { lappend ring 0 $c }
for {set r 1} {$r <= 3} {incr r} { lappend ring $r 0 }
set index 0
foreach {r c} $ring {
    unit DUM$index [ux $c] [uy $r] 0
    unit DUM[expr {$index + 10}] [ux [expr {6 - $c}]] [uy [expr {4 - $r}]] 1
    incr index
}
unit DUM20 0 0 0

# ---- channel lines and straps ------------------------------------------------
set x_strap [expr {[ux 0] - $plate_half - 1.8}]
set x_end   [expr {-$x_strap + $strap_w / 2.0}]
foreach k {0 1} {
    foreach net {P VSS N} {
        set y [line_y $k $net]
        both m3 [expr {-$x_end}] [expr {$y - $line_w / 2.0}] $x_end [expr {$y + $line_w / 2.0}]
    }
}

# P's strap is at the west end of every line, N's is its image at the east end.
both m4 [expr {$x_strap - $strap_w / 2.0}] [expr {[line_y 0 P] - 0.5}] \
    [expr {$x_strap + $strap_w / 2.0}] [expr {[line_y 3 P] + 0.5}]
foreach k {0 1 2 3} { via3both $x_strap [line_y $k P] }

# ---- taps of the active units ------------------------------------------------
# Top plate by a metal4 tab under its centre, bottom plate by the generator's metal4 strip,
# each down to its own line in the channel below.
foreach {r c name top bottom partner} $drawn {
    set x [ux $c]
    set y [uy $r]
    set k [expr {$r - 1}]
    set y_top [line_y $k $top]
    both m4 [expr {$x - $tab_w / 2.0}] [expr {$y_top - 0.3}] [expr {$x + $tab_w / 2.0}] [expr {$y - $half_top + 0.5}]
    via3both $x $y_top
    set y_bottom [line_y $k $bottom]
    both m4 [expr {$x + $strip_x0}] [expr {$y_bottom - 0.3}] [expr {$x + $strip_x1}] [expr {$y - $half_top}]
    via3both [expr {$x + ($strip_x0 + $strip_x1) / 2.0}] $y_bottom
}

# ---- dummies: both plates on VSS ---------------------------------------------
# Row 0 is one metal4 bar over the top plates and strips; column 0 is a bar up through every
# channel, with a via on each VSS line.
both m4 [ux 0] [expr {[uy 0] - 1}] [expr {[ux 6] + $strip_x1}] [expr {[uy 0] + 1}]
both m4 [expr {[ux 0] - 0.5}] [uy 0] [expr {[ux 0] + 0.5}] [uy 4]
foreach k {0 1 2 3} { via3both [ux 0] [line_y $k VSS] }
for {set r 1} {$r <= 3} {incr r} {
    both m4 [ux 0] [expr {[uy $r] - 1}] [expr {[ux 0] + $strip_x1}] [expr {[uy $r] + 1}]
}

# The centre dummy is its own image: its east margin and strip are repeated on the west so that
# its neighbours of P and N see the same edges.
both m3 $half_cap [expr {-$plate_half}] $plate_x1 $plate_half
both m4 $strip_x0 [expr {-$half_top - 0.335}] $strip_x1 [expr {$half_top + 0.335}]
both m4 0 -1 $strip_x1 1
set y_dummy [line_y 1 VSS]
both m4 $strip_x0 [expr {$y_dummy - 0.3}] $strip_x1 [expr {-$half_top}]
via3both [expr {($strip_x0 + $strip_x1) / 2.0}] $y_dummy

# ---- substrate ring -----------------------------------------------------------
# A p-tap ring in local interconnect and metal1 round the array, on VSS through a stack at the
# west end of row 0's bar and its image.
select top cell
lassign [select bbox] x0 y0 x1 y1
select clear
set x_ring [expr {$x1 + 1.5}]
set y_ring [expr {$y1 + 1.5}]
foreach {layer half} {psd 0.3 psc 0.085 li 0.25 mcon 0.085 m1 0.25} {
    both $layer [expr {-$x_ring - $half}] [expr {-$y_ring - $half}] [expr {$x_ring + $half}] [expr {-$y_ring + $half}]
    both $layer [expr {-$x_ring - $half}] [expr {-$y_ring - $half}] [expr {-$x_ring + $half}] [expr {$y_ring + $half}]
}
both m4 [expr {-$x_ring - 0.3}] [expr {[uy 0] - 1}] [ux 0] [expr {[uy 0] + 1}]
stack [expr {-$x_ring}] [uy 0]
stack $x_ring [expr {-[uy 0]}]

# ---- ports -------------------------------------------------------------------
tag P   m4 $x_strap 0
tag N   m4 [expr {-$x_strap}] 0
tag VSS m4 [ux 3] [uy 0]

# ---- write -------------------------------------------------------------------
select top cell
puts "cint bbox (um): [select bbox]"
file mkdir build/layout
gds write build/layout/cint.gds
quit -noprompt
