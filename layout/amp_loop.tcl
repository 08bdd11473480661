# ============================================================================
# amp_loop.tcl: amp_loop cell layout from a device table
# ============================================================================
# Devices stand in rows, each in its own ring (pfets in their own n-well).
# Source and drain strips go down and gates and rings go up on metal2 into
# the channels between the rows, where every net has one metal3 track. A net
# that leaves its channel, or reaches a capacitor, runs on a metal2 column
# right of the rows. The MIM capacitors stand in a stack right of the
# columns.

drc off
snap internal
units microns
load amp_loop
box values 0 0 0 0

# ---- spacing ---------------------------------------------------------------
set dev_gap   1.4   ;# bbox to bbox, n-well included
set row_width 240
set pitch     0.8   ;# tracks and columns
set cap_gap   2.0

# ---- helpers ---------------------------------------------------------------
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc paintbox {layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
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
proc v3 {x y} { via via3_draw 0.16 $x $y }

proc hwire {layer x0 x1 y} { paintbox $layer [expr {min($x0,$x1) - 0.2}] [expr {$y - 0.2}] [expr {max($x0,$x1) + 0.2}] [expr {$y + 0.2}] }
proc vwire {layer x y0 y1} { paintbox $layer [expr {$x - 0.2}] [expr {min($y0,$y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0,$y1) + 0.2}] }

proc tag {name layer x y} {
    box values [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
    label $name c $layer
}

# Place a generator cell with its bounding box centred at (cx, cy).
proc place {name cx cy} {
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    set dx [g [expr {$cx - ($x0 + $x1) / 2.0}]]
    set dy [g [expr {$cy - ($y0 + $y1) / 2.0}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
}

# ---- device table ----------------------------------------------------------
# name kind W L drain gate source bulk, one finger each. Rows break at `row`
# and wherever a row grows past row_width.
set rows {}
set cur {}
proc row {} { global rows cur; if {[llength $cur]} { lappend rows $cur }; set cur {} }
proc d {name kind w l dn gn sn bn} { global cur; lappend cur [list $name $kind $w $l $dn $gn $sn $bn] }
proc copies {n name kind w l dn gn sn bn} {
    foreach i [lrange {a b c d e f} 0 [expr {$n - 1}]] { d ${name}_$i $kind $w $l $dn $gn $sn $bn }
}
# Series stack from top to bottom; for pfets the top is the source side.
proc stack {name kind w l n top bottom gn bn} {
    set nodes [list $top]
    for {set i 1} {$i < $n} {incr i} { lappend nodes ${name}_$i }
    lappend nodes $bottom
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $nodes $i]; set b [lindex $nodes [expr {$i + 1}]]
        if {$kind eq "p"} { d ${name}_[expr {$i + 1}] p $w $l $b $gn $a $bn } else { d ${name}_[expr {$i + 1}] n $w $l $a $gn $b $bn }
    }
}

# Crossbar, mirrored: BPP's switches left, BPN's right.
d MSP1 p 0.42 0.5 BPP   TEST  DQP   VDD
d MXP2 p 0.42 0.5 BPP   TESTB DQN   VDD
d MSN1 n 0.42 0.5 DQP   TESTB BPP   VSS
d MXN2 n 0.42 0.5 DQN   TEST  BPP   VSS
d MXN1 n 0.42 0.5 DQP   TEST  BPN   VSS
d MSN2 n 0.42 0.5 DQN   TESTB BPN   VSS
d MXP1 p 0.42 0.5 BPN   TESTB DQP   VDD
d MSP2 p 0.42 0.5 BPN   TEST  DQN   VDD
d MIP  p 0.42 0.5 TESTB TEST  VDD   VDD
d MIN  n 0.42 0.5 TESTB TEST  VSS   VSS
d MVN  n 0.42 0.5 VBPT  TESTB VTQ   VSS
d MVP  p 0.42 0.5 VTQ   TEST  VBPT  VDD
d MTS  p 1    0.5 STQ   TESTB VDD   VDD
d MTQ  p 1    8   VTQ   VTQ   STQ   VDD
d MNA  n 1    8   IAMP  IAMP  VSS   VSS
d MNAoff n 0.42 1 IAMP  TESTB VSS   VSS
d MNB  n 1    8   VPB   IAMP  VSS   VSS
d MPB  p 1    8   VPB   VPB   VDD   VDD
d MPBoff p 0.42 1 VPB   TEST  VDD   VDD

# Input switches, mirrored
foreach s {BP LP LN BN} in {BPP LPP LPN BPN} {
    d MCS$s p 0.42 0.5 X$s TESTB $in VDD
    d MCP$s p 0.42 0.5 X$s TEST  VCM VDD
}
d MPBL p 1 8 VBL  VBL  VDD VDD
d MNBL n 1 8 VBL  IAMP VSS VSS
d MRBT n 1 8 VRBT VRBT VBL VSS
d MRToff n 0.42 1 VRBT TESTB VSS VSS
stack MNBK n 2 20 2 VBL VSS VAR VSS
row
stack MPRT p 0.5 20 16 VDD VRBT VPB VDD
row

# High-pass resistors and H-node switches, two to a row, either side of the
# squarer row with their H ends at the right. BP's pair, LP's pair and each
# replica pair have equal summed distances to the squarer row and to the
# columns.
foreach pair {{R4 R2} {LN BN}} {
    foreach t $pair { stack MRT$t n 0.5 20 2 VBL H$t VRBT VSS }
    foreach t $pair { d MHS$t n 0.42 0.5 H$t PLB VBL VSS }
    row
}

# Squarer and replica units, common centroid for BP, LP and the replicas,
# with a dummy at each end.
d MQDL n 2 10 VSS VSS VSS VSS
foreach t {BP R1 LP R3 R4 LN R2 BN} {
    if {[string index $t 0] eq "R"} { d MQ$t n 2 10 P H$t SQ VSS } else { d MQ$t n 2 10 DS H$t SQ VSS }
}
d MQDR n 2 10 VSS VSS VSS VSS
row

foreach pair {{BP LP} {R1 R3}} {
    foreach t $pair { stack MRT$t n 0.5 20 2 VBL H$t VRBT VSS }
    foreach t $pair { d MHS$t n 0.42 0.5 H$t PLB VBL VSS }
    row
}


# Squarer tail: stacks of IAMP-diode units
foreach j {1 2 3 4 5 6} { stack MST$j n 1 8 2 SQ VSS IAMP VSS }
row

# Signal mirror and reference
stack MPS  p 20 20 2 VDD DS DS VDD
stack MPSC p 20 20 2 VDD P  DS VDD
row
stack MNPR n 2.25 17.5 10 P PRS IAMP VSS
d MNPRS n 0.42 0.5 PRS DT VSS VSS
stack MNMB n 1 20 4 P VSS IAMP VSS
row

# Offset memory and deficit diode with its copies
copies 5 MCM p 1 8 CMD CMG VDD VDD
copies 5 MCC p 1 8 P VPB CMD VDD
d MPPS p 0.42 0.5 PPS AZ VDD VDD
d MPP  p 1 8 P P PPS VDD
copies 4 MPPO p 1 8 Q P VDD VDD
d MPPB p 1 8 CMPB P VDD VDD
d MPPI p 1 8 UI P VDD VDD
d MPPC p 1 8 CMPN P VDD VDD
row

# Memory T-switch and its guard buffer
d MCS1 p 0.42 0.5 CMM AZB P   CMB
d MCS2 p 0.42 0.5 CMG PL  CMM CMB
d MCG  p 0.42 0.5 CMM PLB CMB CMB
d MCR  n 0.42 1   CMM TESTB VSS VSS
d MGI  n 8 16 GD  CMG GT  VSS
d MGF  n 8 16 CMB CMB GT  VSS
d MGL  p 6 20 GD  GD  VDD VDD
d MGO  p 6 20 CMB GD  VDD VDD
stack MGT n 1 20 4 GT VSS IAMP VSS
row

# Store window and its logic
stack MPD p 0.5 20 4 VDD TD VPB VDD
d MND  n 0.42 1   TD  TESTB VSS VSS
d MPI1 p 0.42 4   TDB TD  VDD VDD
d MNI1 n 0.42 4   TDB TD  VSS VSS
d MPI2 p 0.42 0.5 DT  TDB VDD VDD
d MNI2 n 0.42 0.5 DT  TDB VSS VSS
d MPN1 p 0.42 0.5 AZB TEST VDD VDD
d MPN2 p 0.42 0.5 AZB TDB VDD VDD
d MNN1 n 0.42 0.5 AZB TEST AZM VSS
d MNN2 n 0.42 0.5 AZM TDB VSS VSS
d MPI3 p 0.42 0.5 AZ  AZB VDD VDD
d MNI3 n 0.42 0.5 AZ  AZB VSS VSS
d MPL1 p 0.42 0.5 PLB TEST VDD VDD
d MPL2 p 0.42 0.5 PLB AZB VDD VDD
d MNL1 n 0.42 0.5 PLB TEST PLM VSS
d MNL2 n 0.42 0.5 PLM AZB VSS VSS
d MPLI p 0.42 0.5 PL  PLB VDD VDD
d MNLI n 0.42 0.5 PL  PLB VSS VSS
d MFS  p 0.42 2   PF  PLB P   VDD
d MFC  p 0.42 2   PF  PL  VPB VDD
row

# Proportional path, boost and clamps
d MPBS  p 1 8 BS VPB VDD VDD
d MPBW  p 0.42 0.5 Q CMPBB BS VDD
d MNTB  n 5 8 CMPB NS VSS VSS
d MNBCL n 0.42 1 CMPB TESTB VSS VSS
d MPBI  p 0.42 4 CMPBB CMPB VDD VDD
d MNBI  n 0.42 4 CMPBB CMPB VSS VSS
d MNQ   n 1 8 Q Q QC VSS
d MNQCL n 1 9 QC IAMP VSS VSS
d MNQO  n 1 8 VTQ Q PC VSS
d MNPCL n 1 9 PC IAMP VSS VSS
row

# Integral path
stack MNT n 1 20 2 VPS VSS IAMP VSS
d MPTD  p 4 2 VPS VPS VDD VDD
d MPToff p 0.42 1 VPS TEST VDD VDD
d MPTO  p 4 20 NS VPS VDD VDD
d MNTD  n 1 8 NS NS VSS VSS
d MSU   p 0.42 0.5 VA CMPN UI VDD
d MIX   n 1 8 DX NS VSS VSS
d MSD   n 0.42 0.5 VA CMPNB DX VSS
d MNTH  n 1.3 8 CMPN NS VSS VSS
d MNCL  n 0.42 1 CMPN TESTB VSS VSS
d MPCI  p 0.42 4 CMPNB CMPN VDD VDD
d MNCI  n 0.42 4 CMPNB CMPN VSS VSS
stack MA   n 1 20 4 VTQ SA VA VSS
stack MACL n 1 20 2 SA VSS IAMP VSS
d MRSW  n 0.42 1 VA TESTB VAR VSS
stack MAR  n 4 20 2 VAR VSS VAR VSS
row
stack MRR p 0.5 20 16 VDD VAR VBPT VDD
row

# Capacitors, bottom to top: name W top bottom. C_H and C_R stand in a
# palindrome, so that BP's, LP's and the replicas' caps share one centroid.
set caps {
    CR1P 10.5 XBP HR1   CHBP 15 XBP HBP   CR3P 10.5 XLP HR3   CHLP 15 XLP HLP
    CR2P 10.5 XBP HR2   CR4P 10.5 XLP HR4   CR4N 10.5 XLN HR4   CR2N 10.5 XBN HR2
    CHLN 15 XLN HLN     CR3N 10.5 XLN HR3   CHBN 15 XBN HBN     CR1N 10.5 XBN HR1
    CPF 26.5 PF VDD     CD 26 TD VSS        CBL 32 VBL VDD      CMH 34 CMG VDD
    CA 71 VA VSS
}

# ---- placement in x ----------------------------------------------------------
proc halfw {l} { return [expr {$l / 2.0 + 0.98}] }
proc halfh {kind w} { return [expr {$w / 2.0 + ($kind eq "p" ? 1.095 : 1.05)}] }

# Rows end at the right, next to the columns.
proc endline {} {
    global placed line x row_width
    set dx [expr {$row_width - $x + $::dev_gap}]
    set out {}
    foreach dv $line { lappend out [lreplace $dv 8 8 [expr {[lindex $dv 8] + $dx}]] }
    lappend placed $out
    set line {}; set x 0
}
set placed {}
foreach r $rows {
    set x 0; set line {}
    foreach dv $r {
        lassign $dv name kind w l
        set hw [halfw $l]
        if {$x + 2 * $hw > $row_width && [llength $line]} { endline }
        lappend line [concat $dv [expr {$x + $hw}]]
        set x [expr {$x + 2 * $hw + $dev_gap}]
    }
    endline
}

# Terminals: strips (down) near their lower ends, gate pad and ring (up).
proc terms {dv cy} {
    lassign $dv name kind w l dn gn sn bn cx
    set sx [expr {$l / 2.0 + 0.145}]
    set pad [expr {$cy + $w / 2.0 + ($kind eq "p" ? 0.205 : 0.16) + 0.115}]
    set ring [expr {$cy + $w / 2.0 + ($kind eq "p" ? 0.83 : 0.785)}]
    set ys [expr {$cy - $w / 2.0 + 0.16}]
    return [list [list $dn b [expr {$cx - $sx}] $ys] [list $sn b [expr {$cx + $sx}] $ys] \
                 [list $gn t $cx $pad] [list $bn t [expr {$cx + $l / 2.0 + 0.45}] $ring]]
}

# ---- channels and tracks -----------------------------------------------------
# Nets per channel, in order of first use; a net in two channels or on a
# capacitor gets a column.
set nrow [llength $placed]
array set seen {}
for {set i 0} {$i < $nrow} {incr i} {
    foreach side {b t} { set nets($i,$side) {} }
    foreach dv [lindex $placed $i] {
        foreach tm [terms $dv 0] {
            lassign $tm net side
            if {[lsearch -exact $nets($i,$side) $net] < 0} { lappend nets($i,$side) $net; lappend seen($net) $i$side }
        }
    }
}
foreach {name w top bottom} $caps { lappend seen($top) cap; lappend seen($bottom) cap }

# The high-pass nodes take the columns nearest the rows, VRBT the next ones.
set globals {}
foreach net [lsort [array names seen]] {
    if {[llength $seen($net)] < 2} continue
    if {[regexp {^H} $net]} { set globals [linsert $globals 0 $net] } else { lappend globals $net }
}
set globals [linsert [lsearch -all -inline -not -exact $globals VRBT] [llength [lsearch -all -regexp $globals {^H}]] VRBT]

# Quiet nets and the comparator outputs get two or three slots, both for
# tracks and for columns. VTQ, Q and VRBT are spaced widest: a step on VTQ
# or Q moves the tail current exponentially, and 15 fF from the H and HR
# nodes onto VRBT raised blk_amp_loop's amplitude at tt from 42 to 58 mV.
proc slots {net} {
    if {$net in {VTQ Q VRBT}} { return 3 }
    if {[regexp {^(H|CMP)} $net] || $net in {P CMG VA}} { return 2 }
    return 1
}
proc tracks {i side y0} {
    global nets trk pitch
    set k 0
    foreach net $nets($i,$side) {
        set n [slots $net]
        set trk($i,$side,$net) [g [expr {$y0 + ($k + $n / 2.0) * $pitch}]]
        incr k $n
    }
    return [expr {$y0 + $k * $pitch}]
}
set y 0
for {set i 0} {$i < $nrow} {incr i} {
    set hh 0
    foreach dv [lindex $placed $i] { set hh [expr {max($hh, [halfh [lindex $dv 1] [lindex $dv 2]])}] }
    set y1 [tracks $i b $y]
    set band($i,b) [list $y $y1]
    set rowy($i) [g [expr {$y1 + 0.6 + $hh}]]
    set y [expr {$rowy($i) + $hh + 0.6}]
    set y1 [tracks $i t $y]
    set band($i,t) [list $y $y1]
    set y [expr {$y1 + 1.0}]
}
set top_y $y

set x_rows 0
foreach line $placed { set dv [lindex $line end]; set x_rows [expr {max($x_rows, [lindex $dv 8] + [halfw [lindex $dv 3]])}] }
set x [expr {$x_rows + 2.0}]
foreach net $globals {
    set n [slots $net]
    set colx($net) [g [expr {$x + ($n - 1) * $pitch / 2.0}]]
    set x [expr {$x + $n * $pitch}]
}
set x_caps [g [expr {$x + 3.0}]]

# ---- devices and their wiring ------------------------------------------------
for {set i 0} {$i < $nrow} {incr i} {
    foreach dv [lindex $placed $i] {
        lassign $dv name kind w l dn gn sn bn cx
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name w $w l $l nf 1 guard 1 viagt 100
        place $name $cx $rowy($i)
        foreach tm [terms $dv $rowy($i)] {
            lassign $tm net side x yt
            set ty $trk($i,$side,$net)
            v1 $x $yt
            if {$side eq "t"} { paintbox m2 [expr {$x - 0.2}] [expr {$yt - 0.13}] [expr {$x + 0.2}] [expr {$ty + 0.2}] } \
            else { paintbox m2 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$yt + 0.13}] }
            v2 $x $ty
            lappend span($i,$side,$net) $x
        }
    }
    foreach side {b t} {
        foreach net $nets($i,$side) {
            set ty $trk($i,$side,$net)
            set xs $span($i,$side,$net)
            if {[info exists colx($net)]} {
                lappend xs $colx($net)
                v2 $colx($net) $ty
                lappend coly($net) $ty
            } elseif {![regexp {_[0-9]+$} $net]} {
                set lab($net) [list m3 [tcl::mathfunc::min {*}$xs] $ty]
            }
            paintbox m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] [expr {$ty - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.35}] [expr {$ty + 0.2}]
        }
    }
}

# ---- capacitor stack ---------------------------------------------------------
# Capacitor wires run on metal3 to their columns, clear of every channel.
proc free {y} {
    global band
    foreach key [array names band] {
        lassign $band($key) lo hi
        if {$y > $lo - 0.8 && $y < $hi + 0.8} { return 0 }
    }
    return 1
}
proc freey {lo hi} {
    for {set y $lo} {$y <= $hi} {set y [expr {$y + 0.1}]} { if {[free $y]} { return [g $y] } }
    return ""
}

set y 0
foreach {name w top bottom} $caps {
    while 1 {
        set yb [freey [expr {$y + 0.6}] [expr {$y + $w + 0.4 - 0.6}]]
        if {$yb ne ""} { set yt [freey [expr {max($yb + 1.5, $y + 1.0)}] [expr {$y + $w - 0.6}]] }
        if {$yb ne "" && $yt ne ""} break
        set y [expr {$y + 1.0}]
    }
    # The generator puts the plate's lower-left corner at the box.
    box values [g $x_caps] [g $y] [g $x_caps] [g $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w wmax 80 lmax 80

    hwire m3 $colx($bottom) [expr {$x_caps + 0.3}] $yb
    v2 $colx($bottom) $yb
    lappend coly($bottom) $yb
    set xv [expr {$x_caps - 2.5}]
    hwire m4 $xv [expr {$x_caps + 1.5}] $yt
    v3 $xv $yt
    hwire m3 $colx($top) $xv $yt
    v2 $colx($top) $yt
    lappend coly($top) $yt
    set y [expr {$y + $w + 0.4 + $cap_gap}]
}

# ---- columns and labels ------------------------------------------------------
foreach net $globals {
    set ys $coly($net)
    vwire m2 $colx($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    if {![regexp {_[0-9]+$} $net]} { set lab($net) [list m2 $colx($net) [tcl::mathfunc::min {*}$ys]] }
}
foreach net [array names lab] { lassign $lab($net) layer x y; tag $net $layer $x $y }

# ---- write -----------------------------------------------------------------
select top cell
puts "amp_loop bbox (um): [select bbox]"
file mkdir build/layout
gds write build/layout/amp_loop.gds
quit -noprompt
