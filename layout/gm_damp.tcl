# ------------------------------------------------------------------------------------------
# gm_damp.tcl: Magic layout of the damping transconductor
# ------------------------------------------------------------------------------------------

# ---- Device sizes (um; generator w is one finger) ----
set in_w      10
set in_l      4
set in_nf     4
set tail_w    1
set tail_l    8.6
set tcasc_w   1
set tcasc_l   2
set load_w    2
set load_l    20
set lcasc_w   1
set lcasc_l   2

# ---- Placement ----
set nwell_gap 1.27
set in_y      0
set array_y   -11
set vss_x     1.0
set bus_gap   2.9
set wire      0.4

# Load columns run right from the VSS line; the tail array starts past the load buses
set l_ring    0.8
set load_x    [expr {$vss_x + $load_l / 2.0 + $l_ring + 1.0}]
set l_mx      [expr {$load_x + 2 * ($load_l / 2.0 + $l_ring) + 0.6}]
set l_cx      [expr {$l_mx + $load_l / 2.0 + $lcasc_l / 2.0 + 2 * $l_ring + 0.6}]
set l_bus     [dict create VLQ [expr {$l_cx + 3.0}] OUTP [expr {$l_cx + 4.0}] OUTN [expr {$l_cx + 5.0}]]
set tail_x    [expr {[dict get $l_bus OUTN] + $bus_gap + $tail_l / 2.0 + 1.6}]

snap internal
units microns
cellname rename (UNNAMED) gm_damp

# ---- Helpers ----
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer x1 x2 y} {
    set h [expr {$::wire / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2} {
    set h [expr {$::wire / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# The kit's contact helpers read the box in internal units
proc kit {draw x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    units internal
    sky130::$draw
    units microns
}

proc via1 {x y} { kit via1_draw [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2 {x y} { kit via2_draw [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Inner nets keep their schematic names in the extracted netlist only when labelled here.
proc tag {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# One kit device, its gate centred on (x, y)
proc device {type name x y args} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Vertical n-tap strip in a well
proc ntap {x y1 y2 metal} {
    rect nsc [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect nsubdiff [expr {$x - 0.085}] [expr {$y1 - 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.001}]
    rect nsubdiff [expr {$x - 0.085}] [expr {$y2 + 0.001}] [expr {$x + 0.085}] [expr {$y2 + 0.12}]
    if {$metal} { kit mcon_draw [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 }
}

# Horizontal n-tap strip in a well, local interconnect only
proc ntap_h {x1 x2 y} {
    rect nsc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect nsubdiff [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.001}] [expr {$y + 0.085}]
    rect nsubdiff [expr {$x2 + 0.001}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
}

# p-tap ring on local interconnect, VSS: contacts along every side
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

# Source/drain strip offset of a one-finger device, and its gate pad height
proc strip {l} { return [expr {$l / 2.0 + 0.145}] }
proc pad {type w} { return [expr {$w / 2.0 + ($type eq "pfet_01v8" ? 0.32 : 0.275)}] }

# ------------------------------------------------------------------------------------------
# Input units: four bulk-driven pfets, each in its own well ringed by its input net
# ------------------------------------------------------------------------------------------

set pitch     [expr {$in_l + 0.29}]
set in_half   [expr {$in_nf * $pitch / 2.0 + 0.835}]
set in_step   [expr {2 * $in_half + $nwell_gap}]
set tracks    [dict create CS1 3.6 CS2 1.2 OUTP -1.2 OUTN -3.6]
set vbg_y     [expr {$in_y - $in_w / 2.0 - 2.4}]

# name, bulk, source (inner diffusions), drain; OUTN's units at the ends and OUTP's in the
# middle, so that both outputs share the row's centroid
set units {
    XMI1P INP CS1 OUTN
    XMI2N INN CS2 OUTP
    XMI1F FBP CS1 OUTP
    XMI2F FBN CS2 OUTN
}

set row_x1 0.8
set k 0
foreach {name bulk source drain} $units {
    set x [expr {$in_half + $k * $in_step}]
    device pfet_01v8 $name $x $in_y w $in_w l $in_l nf $in_nf guard 1 viagt 100

    # gates: bottom pads joined, then down to the VBG line
    set gy [expr {$in_y - $in_w / 2.0 - 0.32}]
    set gx [expr {$in_nf * $pitch / 2.0 - 0.165}]
    rect metal1 [expr {$x - $gx}] [expr {$gy - 0.115}] [expr {$x + $gx}] [expr {$gy + 0.115}]
    rect metal1 [expr {$x - 0.2}] $vbg_y [expr {$x + 0.2}] $gy

    # diffusions: even ones the drain, odd ones the source
    for {set d 0} {$d <= $in_nf} {incr d} {
        set sx [expr {$x + ($d - $in_nf / 2.0) * $pitch}]
        set net [expr {$d % 2 ? $source : $drain}]
        via1 $sx [expr {$in_y + [dict get $tracks $net]}]
    }

    # bulk: the ring's top side
    set ry [expr {$in_y + $in_w / 2.0 + 0.83}]
    pin $bulk metal1 [expr {$x - 1}] [expr {$ry - 0.115}] [expr {$x + 1}] [expr {$ry + 0.115}]
    incr k
}
set row_x2 [expr {$in_half + ($k - 1) * $in_step + $in_half - 0.8}]

# Dummy units at both ends, every terminal on VBG: the end units then see the same neighbours
# as the inner ones. Their diffusions and ring join a metal2 strap on the outer strip down to
# the VBG line.
set dummy_x [list [expr {$in_half - $in_step}] [expr {$in_half + 4 * $in_step}]]
set vbg_x1  [expr {[lindex $dummy_x 0] - $in_half + 0.5}]
foreach name {XMIDL XMIDR} x $dummy_x side {-1 1} {
    device pfet_01v8 $name $x $in_y w $in_w l $in_l nf $in_nf guard 1 viagt 100
    set gy [expr {$in_y - $in_w / 2.0 - 0.32}]
    set gx [expr {$in_nf * $pitch / 2.0 - 0.165}]
    rect metal1 [expr {$x - $gx}] [expr {$gy - 0.115}] [expr {$x + $gx}] [expr {$gy + 0.115}]
    rect metal1 [expr {$x - 0.2}] $vbg_y [expr {$x + 0.2}] $gy
    set outer [expr {$x + $side * $in_nf / 2.0 * $pitch}]
    for {set d 0} {$d <= $in_nf} {incr d} {
        via1 [expr {$x + ($d - $in_nf / 2.0) * $pitch}] $in_y
    }
    hwire metal2 [expr {$x - $in_nf / 2.0 * $pitch}] [expr {$x + $in_nf / 2.0 * $pitch}] $in_y
    set ry [expr {$in_y + $in_w / 2.0 + 0.83}]
    via1 $outer $ry
    via1 $outer $vbg_y
    vwire metal2 $outer $vbg_y $ry
}
set row_end [expr {[lindex $dummy_x 1] + $in_half - 0.8}]

foreach net {CS1 CS2 OUTP OUTN} {
    hwire metal2 $row_x1 $row_x2 [expr {$in_y + [dict get $tracks $net]}]
}
# OUTP jumps the other tracks on metal3 and carries more coupling: OUTN's track runs on past
# the row's start to match it
hwire metal2 [expr {$row_x1 - 6.0}] $row_x1 [expr {$in_y + [dict get $tracks OUTN]}]
foreach net {CS1 CS2} {
    tag $net metal2 [expr {$row_x1 + 0.5}] [expr {$in_y + [dict get $tracks $net]}]
}
hwire metal1 $vbg_x1 $row_end $vbg_y
pin VBG metal1 $row_x1 [expr {$vbg_y - 0.2}] [expr {$row_x1 + 1}] [expr {$vbg_y + 0.2}]

# ------------------------------------------------------------------------------------------
# Tail array: seven tail units with cascodes in one VDD well, rows A B B R A A B
# ------------------------------------------------------------------------------------------

set t_step  [expr {$tail_w + 1.8}]
set t_cx    [expr {$tail_x + [strip $tail_l] + 1.0 + [strip $tcasc_l]}]
set t_vdd   [expr {$tail_x - $tail_l / 2.0 - 1.6}]
set t_bus   [dict create CS1 [expr {$t_cx + 2.5}] CS2 [expr {$t_cx + 3.5}] VLQ [expr {$t_cx + 4.5}]]
set t_pad   [pad pfet_01v8 $tail_w]
set t_rows  {
    XMT11 XMTC11 CS1
    XMT21 XMTC21 CS2
    XMT22 XMTC22 CS2
    XMTR  XMTRC  VLQ
    XMT12 XMTC12 CS1
    XMT13 XMTC13 CS1
    XMT23 XMTC23 CS2
}

set k 0
foreach {tail casc net} $t_rows {
    set y [expr {$array_y - $k * $t_step}]
    device pfet_01v8 $tail $tail_x $y w $tail_w l $tail_l nf 1 guard 0
    device pfet_01v8 $casc $t_cx $y w $tcasc_w l $tcasc_l nf 1 guard 0

    # VDD side, tail to cascode, cascode drain to its net
    hwire metal1 $t_vdd [expr {$tail_x - [strip $tail_l]}] $y
    hwire metal1 [expr {$tail_x + [strip $tail_l]}] [expr {$t_cx - [strip $tcasc_l]}] $y
    if {$tail ne "XMTR"} {
        tag T[string range $tail 3 end] metal1 [expr {($tail_x + [strip $tail_l] + $t_cx - [strip $tcasc_l]) / 2.0}] $y
    }
    hwire metal1 [expr {$t_cx + [strip $tcasc_l]}] [dict get $t_bus $net] $y
    via1 [dict get $t_bus $net] $y

    # gates on the top pads
    via1 $tail_x [expr {$y + $t_pad}]
    via1 $t_cx [expr {$y + $t_pad}]
    incr k
}
set t_bot [expr {$array_y - ($k - 1) * $t_step}]

# n-taps: under the VDD line, and one past the cascodes (local interconnect only)
ntap $t_vdd [expr {$t_bot - 0.5}] [expr {$array_y + 0.5}] 1
ntap [expr {$t_cx + [strip $tcasc_l] + 0.75}] [expr {$t_bot - 0.5}] [expr {$array_y + 0.5}] 0
rect nwell [expr {$t_vdd - 0.6}] [expr {$t_bot - $t_step / 2.0 - 0.2}] \
    [expr {$t_cx + [strip $tcasc_l] + 1.3}] [expr {$array_y + $t_step / 2.0 + 0.2}]

# VDD line, VTQ and VBPC lines
set t_end [expr {$t_bot - $t_step / 2.0 - 1.0}]
vwire metal1 $t_vdd $array_y $t_end
vwire metal2 $tail_x [expr {$array_y + $t_pad}] $t_end
vwire metal2 $t_cx [expr {$array_y + $t_pad}] $t_end
pin VDD metal1 [expr {$t_vdd - 0.2}] [expr {$t_end - 0.2}] [expr {$t_vdd + 0.2}] [expr {$t_end + 0.2}]
pin VTQ metal2 [expr {$tail_x - 0.2}] [expr {$t_end - 0.2}] [expr {$tail_x + 0.2}] [expr {$t_end + 0.2}]
pin VBPC metal2 [expr {$t_cx - 0.2}] [expr {$t_end - 0.2}] [expr {$t_cx + 0.2}] [expr {$t_end + 0.2}]

# CS1 and CS2 climb to their tracks on metal3
set jump_y [expr {$vbg_y - 0.6}]
foreach net {CS1 CS2} {
    set x [dict get $t_bus $net]
    if {$x > $row_x2} {
        hwire metal2 $row_x2 $x [expr {$in_y + [dict get $tracks $net]}]
    }
    vwire metal2 $x $jump_y $t_bot
    via2 $x $jump_y
    vwire metal3 $x $jump_y [expr {$in_y + [dict get $tracks $net]}]
    via2 $x [expr {$in_y + [dict get $tracks $net]}]
}

# ------------------------------------------------------------------------------------------
# Load array: seven cascoded stacks of two long nfets, rows A B B R A A B
# ------------------------------------------------------------------------------------------

set l_step  [expr {$load_w + 2 * $l_ring + 0.6}]
set l_vss   $vss_x
set l_pad   [pad nfet_01v8 $load_w]
set c_pad   [pad nfet_01v8 $lcasc_w]
set l_rows  {
    XMLP1B XMLP1 XMLCP1 OUTP
    XMLN1B XMLN1 XMLCN1 OUTN
    XMLN2B XMLN2 XMLCN2 OUTN
    XMLRB  XMLR  XMLCR  VLQ
    XMLP2B XMLP2 XMLCP2 OUTP
    XMLP3B XMLP3 XMLCP3 OUTP
    XMLN3B XMLN3 XMLCN3 OUTN
}

# Each device has its own p-tap ring, its top side on metal1, joined to VSS along the row
set k 0
foreach {bottom load casc net} $l_rows {
    set y [expr {$array_y - $k * $l_step}]
    set ring [list w $load_w l $load_l nf 1 guard 1 viagt 100]
    device nfet_01v8 $bottom $load_x $y {*}$ring
    device nfet_01v8 $load $l_mx $y {*}$ring
    device nfet_01v8 $casc $l_cx $y w $lcasc_w l $lcasc_l nf 1 guard 1 viagt 100

    # VSS side, series joints, cascode drain to its net
    hwire metal1 $l_vss [expr {$load_x - [strip $load_l]}] $y
    hwire metal1 [expr {$load_x + [strip $load_l]}] [expr {$l_mx - [strip $load_l]}] $y
    hwire metal1 [expr {$l_mx + [strip $load_l]}] [expr {$l_cx - [strip $lcasc_l]}] $y
    if {$load ne "XMLR"} {
        tag [string range $load 2 end] metal1 [expr {($l_mx + [strip $load_l] + $l_cx - [strip $lcasc_l]) / 2.0}] $y
    }
    hwire metal1 [expr {$l_cx + [strip $lcasc_l]}] [dict get $l_bus $net] $y
    via1 [dict get $l_bus $net] $y

    # ring tops to the row's VSS bar
    set ry [expr {$y + $load_w / 2.0 + 0.785}]
    set cy [expr {$y + $lcasc_w / 2.0 + 0.785}]
    set ch [expr {$lcasc_l / 2.0 + 0.69}]
    rect metal1 $l_vss [expr {$ry - 0.115}] [expr {$l_cx + $ch}] [expr {$ry + 0.115}]
    rect metal1 [expr {$l_cx - $ch}] [expr {$cy - 0.115}] [expr {$l_cx + $ch}] [expr {$ry + 0.115}]

    # gates on the top pads
    via1 $load_x [expr {$y + $l_pad}]
    via1 $l_mx [expr {$y + $l_pad}]
    via1 $l_cx [expr {$y + $c_pad}]
    incr k
}
set l_bot [expr {$array_y - ($k - 1) * $l_step}]

# VSS line, VLQ gate lines, VBNC line
set l_top  [expr {$array_y + $load_w / 2.0 + $l_ring + 0.6}]
set l_end  [expr {$l_bot - $l_step / 2.0 - 0.8}]
vwire metal1 $l_vss [expr {$array_y + $load_w / 2.0 + 0.785}] $l_end
vwire metal2 $load_x $l_top [expr {$l_bot + $l_pad}]
vwire metal2 $l_mx $l_top [expr {$l_bot + $l_pad}]
hwire metal2 $load_x [dict get $l_bus VLQ] $l_top
vwire metal2 [dict get $l_bus VLQ] $l_top $l_bot
vwire metal2 $l_cx [expr {$array_y + $c_pad}] $l_end
pin VSS metal1 [expr {$l_vss - 0.2}] [expr {$l_end - 0.2}] [expr {$l_vss + 0.2}] [expr {$l_end + 0.2}]
pin VBNC metal2 [expr {$l_cx - 0.2}] [expr {$l_end - 0.2}] [expr {$l_cx + 0.2}] [expr {$l_end + 0.2}]

# OUTN lands on its own track, OUTP jumps it on metal3
set jump_y [expr {$vbg_y - 1.0}]
vwire metal2 [dict get $l_bus OUTN] [expr {$in_y + [dict get $tracks OUTN]}] $l_bot
vwire metal2 [dict get $l_bus OUTP] $jump_y $l_bot
via2 [dict get $l_bus OUTP] $jump_y
vwire metal3 [dict get $l_bus OUTP] $jump_y [expr {$in_y + [dict get $tracks OUTP]}]
via2 [dict get $l_bus OUTP] [expr {$in_y + [dict get $tracks OUTP]}]
pin OUTP metal2 $row_x1 [expr {$in_y + [dict get $tracks OUTP] - 0.2}] [expr {$row_x1 + 1}] [expr {$in_y + [dict get $tracks OUTP] + 0.2}]
pin OUTN metal2 $row_x1 [expr {$in_y + [dict get $tracks OUTN] - 0.2}] [expr {$row_x1 + 1}] [expr {$in_y + [dict get $tracks OUTN] + 0.2}]

# VLQ from the tail replica to the loads, on metal3 under the OUTP jump
set vlq_y [expr {$jump_y - 1.2}]
vwire metal2 [dict get $t_bus VLQ] $vlq_y $t_bot
via2 [dict get $t_bus VLQ] $vlq_y
hwire metal3 [dict get $t_bus VLQ] [dict get $l_bus VLQ] $vlq_y
via2 [dict get $l_bus VLQ] $vlq_y

# ------------------------------------------------------------------------------------------
# Cross-coupled pair on BP: ten tail units in series with a cascode, two small units
# ------------------------------------------------------------------------------------------

# The stack runs right to left in row 1 from the VDD line, back in row 2, then down to the
# cascode in row 3; every device shares one VDD well with an n-tap under the VDD line.
set x_pitch   [expr {$tail_l + 1.5}]
set x_right   [expr {$t_vdd - [strip $tail_l] - 1.4}]
set x_y1      [expr {min($l_end, $t_end) - 2.4}]
set x_step    4.0
set x_y2      [expr {$x_y1 - $x_step}]
set x_y3      [expr {$x_y2 - $x_step}]
set x_left    [expr {$x_right - 4 * $x_pitch}]
set xc_x      [expr {$t_vdd + 1.4}]

for {set k 0} {$k < 5} {incr k} {
    set xa [expr {$x_right - $k * $x_pitch}]
    set xb [expr {$x_left + $k * $x_pitch}]
    device pfet_01v8 XMX[expr {$k + 1}] $xa $x_y1 w $tail_w l $tail_l nf 1 guard 0
    device pfet_01v8 XMX[expr {$k + 6}] $xb $x_y2 w $tail_w l $tail_l nf 1 guard 0
    via1 $xa [expr {$x_y1 + $t_pad}]
    via1 $xb [expr {$x_y2 + $t_pad}]
    if {$k < 4} {
        hwire metal1 [expr {$xa - [strip $tail_l]}] [expr {$xa - $x_pitch + [strip $tail_l]}] $x_y1
        hwire metal1 [expr {$xb + [strip $tail_l]}] [expr {$xb + $x_pitch - [strip $tail_l]}] $x_y2
    }
}
device pfet_01v8 XMXC $xc_x $x_y3 w $tcasc_w l $tcasc_l nf 1 guard 0
via1 $xc_x [expr {$x_y3 + $t_pad}]

# VDD into the first unit; the turn at the left end; the last unit down to the cascode
hwire metal1 [expr {$x_right + [strip $tail_l]}] $t_vdd $x_y1
set turn_x [expr {$x_left - [strip $tail_l] - 0.8}]
hwire metal1 $turn_x [expr {$x_left - [strip $tail_l]}] $x_y1
hwire metal1 $turn_x [expr {$x_left - [strip $tail_l]}] $x_y2
vwire metal1 $turn_x $x_y1 $x_y2
set drop_x [expr {$x_right + [strip $tail_l] + 0.7}]
hwire metal1 [expr {$x_right + [strip $tail_l]}] $drop_x $x_y2
vwire metal1 $drop_x $x_y2 $x_y3
hwire metal1 $drop_x [expr {$xc_x - [strip $tcasc_l]}] $x_y3

ntap $t_vdd [expr {$x_y1 - 0.5}] [expr {$x_y1 + 0.5}] 1
foreach y [list [expr {$x_y1 - $x_step / 2.0}] [expr {$x_y2 - $x_step / 2.0}]] {
    ntap_h [expr {$x_left - $tail_l / 2.0}] [expr {$x_right + $tail_l / 2.0}] $y
}
vwire metal1 $t_vdd $t_end $x_y1
rect nwell [expr {$x_left - $tail_l / 2.0 - 0.7}] [expr {$x_y3 - $x_step / 2.0}] \
    [expr {$xc_x + [strip $tcasc_l] + 0.8}] [expr {$x_y1 + $x_step / 2.0}]

# VTQ to every unit's gate line, VBPC to the cascode
vwire metal2 $tail_x $t_end [expr {$x_y2 + $t_pad}]
hwire metal2 $x_left $tail_x [expr {$x_y1 + $t_pad}]
hwire metal2 $x_left $tail_x [expr {$x_y2 + $t_pad}]
vwire metal2 $t_cx $t_end [expr {$x_y3 + $t_pad}]
hwire metal2 $xc_x $t_cx [expr {$x_y3 + $t_pad}]

# The pair: W=2 L=4 units beside FBP, each in its own well ringed by its input
set sm_w      2
set sm_half   2.98
set xp_x      [expr {$row_end + 0.8 + $nwell_gap + $sm_half}]
set xn_x      [expr {$xp_x + 2 * $sm_half + $nwell_gap}]
set sm_strip  2.145
set sm_ring   [expr {$sm_w / 2.0 + 0.83}]
set sm_gate   [expr {-$sm_w / 2.0 - 0.32}]
device pfet_01v8 XMXP $xp_x $in_y w $sm_w l $in_l nf 1 guard 1 viagt 100
device pfet_01v8 XMXN $xn_x $in_y w $sm_w l $in_l nf 1 guard 1 viagt 100
hwire metal1 $row_end $xn_x $vbg_y

# p-tap ring round the input row, its dummies and the pair, tied to the VSS line on metal2
set ring_x1 [expr {[lindex $dummy_x 0] - $in_half - 0.9}]
set ring_x2 [expr {$xn_x + $sm_half + 0.9}]
set ring_y1 [expr {$in_y - $in_w / 2.0 - 1.7}]
set ring_y2 [expr {$in_y + $in_w / 2.0 + 1.7}]
ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
kit mcon_draw [expr {$l_vss - 0.085}] [expr {$ring_y1 - 0.085}] [expr {$l_vss + 0.085}] [expr {$ring_y1 + 0.085}]
via1 $l_vss $ring_y1
vwire metal2 $l_vss $ring_y1 [expr {$array_y + $load_w / 2.0 + 0.785}]
via1 $l_vss [expr {$array_y + $load_w / 2.0 + 0.785}]
foreach x [list $xp_x $xn_x] {
    rect metal1 [expr {$x - 0.2}] $vbg_y [expr {$x + 0.2}] [expr {$in_y + $sm_gate}]
}

# CSX: left strips, then down the right side on metal3 to the cascode's drain
set csx_y   [expr {$in_y - 0.3}]
set csx_x   [expr {$xn_x + $sm_half + 1.5}]
via1 [expr {$xp_x - $sm_strip}] $csx_y
via1 [expr {$xn_x - $sm_strip}] $csx_y
hwire metal2 [expr {$xp_x - $sm_strip}] $csx_x $csx_y
via2 $csx_x $csx_y
vwire metal3 $csx_x $csx_y $x_y3
via2 $csx_x $x_y3
via1 $csx_x $x_y3
hwire metal1 [expr {$xc_x + [strip $tcasc_l]}] $csx_x $x_y3
tag CSX metal2 [expr {$csx_x - 1.0}] $csx_y

# Cross wiring: XMXN drains into FBP on metal2, XMXP into FBN on metal3
set ring_y  [expr {$in_y + $in_w / 2.0 + 0.83}]
set fbp_x   [expr {$in_half + 2 * $in_step}]
set fbn_x   [expr {$in_half + 3 * $in_step}]
set fbp_y   [expr {$ring_y + 1.2}]
set fbn_y   [expr {$ring_y + 2.0}]
set drain_y [expr {$in_y + 0.5}]

via1 $fbp_x $ring_y
vwire metal2 $fbp_x $ring_y $fbp_y
hwire metal2 $fbp_x [expr {$xn_x + $sm_strip}] $fbp_y
vwire metal2 [expr {$xn_x + $sm_strip}] $fbp_y $drain_y
via1 [expr {$xn_x + $sm_strip}] $drain_y
via1 $xp_x [expr {$in_y + $sm_ring}]
vwire metal2 $xp_x [expr {$in_y + $sm_ring}] $fbp_y

via1 $fbn_x $ring_y
via2 $fbn_x $ring_y
vwire metal3 $fbn_x $ring_y $fbn_y
# FBN's track starts over FBP's unit as FBP's does, to load both alike
hwire metal3 $fbp_x $xn_x $fbn_y
vwire metal3 [expr {$xp_x + $sm_strip}] $fbn_y $drain_y
via2 [expr {$xp_x + $sm_strip}] $drain_y
via1 [expr {$xp_x + $sm_strip}] $drain_y
via1 $xn_x [expr {$in_y + $sm_ring}]
via2 $xn_x [expr {$in_y + $sm_ring}]
vwire metal3 $xn_x [expr {$in_y + $sm_ring}] $fbn_y

# ---- Write ----
select top cell
gds write build/layout/gm_damp.gds
quit -noprompt
