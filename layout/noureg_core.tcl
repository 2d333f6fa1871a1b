# Noureg core layout: kit generator cells in rows, wired by explicit paint

# Devices: total width and length as in the schematic, the fingers drawn, the units that the
# device is split into for its array, then drain, gate and source. Units share the fingers out
# equally; with more units than fingers, each unit has one finger.
set devices {
    XPTAIL    pfet_g5v0d10v5   12    1     3  1  TAIL   VBP    VIN
    XPIN1     pfet_01v8        20    2     2  2  F1     VFB    TAIL
    XPIN2     pfet_01v8        20    2     2  2  F2     VREFD  TAIL
    XNSINK1   nfet_01v8        40    2     4  2  F1     VBN    VSS
    XNSINK2   nfet_01v8        40    2     4  2  F2     VBN    VSS
    XNCAS1    nfet_g5v0d10v5   40    1     4  1  N1     VCN    F1
    XNCAS2    nfet_g5v0d10v5   40    1     4  1  M2     VCN    F2
    XPMIR1    pfet_g5v0d10v5   32    1     4  2  A1     M2     VIN
    XPMIR2    pfet_g5v0d10v5   32    1     4  2  A2     M2     VIN
    XPCAS1    pfet_g5v0d10v5   32    1     4  2  N1     VCP    A1
    XPCAS2    pfet_g5v0d10v5   32    1     4  2  M2     VCP    A2
    XNOUT     nfet_g5v0d10v5   40    1     4  1  GATE   N1     VSS
    XPDIODE   pfet_g5v0d10v5  125    0.5  25  1  GATE   GATE   VIN
    XNREP     nfet_g5v0d10v5    0.42 0.9   1  1  VBP    N1     REPS
    XNRLIM    nfet_g5v0d10v5   16    2     2  1  REPS   VBS    VSS
    XNREP2    nfet_g5v0d10v5    0.84 2.5   1  1  VBP    N1     REPS2
    XNRLIM2   nfet_g5v0d10v5   24    2     3  1  REPS2  VBS    VSS
    XNLOADE   nfet_g5v0d10v5  100    2     8  1  VOUT   VBS    VSS
    XNLOADF1  nfet_g5v0d10v5  640    2    32  1  VOUT   VBL    SINKF
    XNLOADF2  nfet_g5v0d10v5  640    2    32  1  VOUT   VBL    SINKF
    XNLOADS   nfet_g5v0d10v5   20    0.5   2  1  SINKF  MODES  VSS
    XPGATEUP  pfet_g5v0d10v5    2    0.5   1  1  GATE   ENI    VIN
    XPMIRUP   pfet_g5v0d10v5    1    0.5   1  1  M2     ENI    VIN
    XNN1DN    nfet_g5v0d10v5    1    0.5   1  1  N1     ENB    VSS
    XNTAILDN  nfet_g5v0d10v5    1    0.5   1  1  TAIL   ENB    VSS

    XPB1      pfet_g5v0d10v5    4    4     1  2  VBPC   VBPC   VIN
    XPB2      pfet_g5v0d10v5    4    4     1  2  VBS    VBPC   VIN
    XMREF     nfet_g5v0d10v5   16    2     1  1  VBS    VBS    VSS
    XNB1      nfet_g5v0d10v5   64    2     4  4  VBPC   VBS    RB
    XPSU1     pfet_g5v0d10v5    0.42 1     1  1  SA     ENB    VIN
    XPSU2     pfet_g5v0d10v5    0.42 20    1  1  SB     VBS    SA
    XPSU3     pfet_g5v0d10v5    0.42 20    1  1  SU     VBS    SB
    XNSU1     nfet_g5v0d10v5    0.42 1     1  1  VBPC   SU     VSS
    XNSU2     nfet_g5v0d10v5    8    1     1  1  SU     VBS    VSS
    XNSU3     nfet_g5v0d10v5    0.42 0.5   1  1  SU     ENB    VSS
    XPEN1     pfet_g5v0d10v5    2    0.5   1  1  ENB    EN     VIN
    XNEN1     nfet_g5v0d10v5    1    0.5   1  1  ENB    EN     VSS
    XPEN2     pfet_g5v0d10v5    2    0.5   1  1  ENI    ENB    VIN
    XNEN2     nfet_g5v0d10v5    1    0.5   1  1  ENI    ENB    VSS
    XPMD1     pfet_g5v0d10v5    2    0.5   1  1  MODEB  MODE   VIN
    XNMD1     nfet_g5v0d10v5    1    0.5   1  1  MODEB  MODE   VSS
    XPMD2     pfet_g5v0d10v5    0.42 8     1  1  MODES  MODEB  VIN
    XNMD2     nfet_g5v0d10v5    0.42 16    1  1  MODES  MODEB  VSS
    XPREF     pfet_g5v0d10v5    4    1     1  1  VBP    VBP    VIN
    XNFLE     nfet_g5v0d10v5    0.42 10    1  1  VBP    VBS    VSS
    XNFLF     nfet_g5v0d10v5    0.5  2     1  1  VBP    VBS    FLF
    XNFLS     nfet_g5v0d10v5    4    0.5   1  1  FLF    MODES  VSS
    XPSB      pfet_g5v0d10v5    4    1     1  1  VBN    VBP    VIN
    XNSB      nfet_01v8         4    2     1  1  VBN    VBN    VSS
    XPCB      pfet_g5v0d10v5    0.42 1     1  1  VCN    VBP    VIN
    XPCF      pfet_g5v0d10v5    0.42 8     1  1  VCN    VBPC   VIN
    XNCB      nfet_g5v0d10v5    0.42 4     1  1  VCN    VCN    VSS
    XNPB      nfet_g5v0d10v5    0.42 4     1  1  VCP    VCN    VSS
    XPPB      pfet_g5v0d10v5    0.42 4     1  1  VCP    VCP    VIN
    XPBLS     pfet_g5v0d10v5    0.42 0.5   1  1  BLS    MODEB  VIN
    XPBL      pfet_g5v0d10v5    4    4     1  1  VBL    VBPC   BLS
    XNBL      nfet_g5v0d10v5   12    2     1  1  VBL    VBL    VSS
    XPDBC     pfet_g5v0d10v5    0.42 0.5   1  1  VBPC   ENI    VIN
    XNDBS     nfet_g5v0d10v5    0.42 0.5   1  1  VBS    ENB    VSS
    XPDBP     pfet_g5v0d10v5    0.42 0.5   1  1  VBP    ENI    VIN
    XNDBN     nfet_g5v0d10v5    0.42 0.5   1  1  VBN    ENB    VSS
    XNDCN     nfet_g5v0d10v5    0.42 0.5   1  1  VCN    ENB    VSS
    XPDCP     pfet_g5v0d10v5    0.42 0.5   1  1  VCP    ENI    VIN
    XNSS      nfet_g5v0d10v5    4    0.5   1  1  VREFD  ENB    VSS
    XPDET     pfet_g5v0d10v5    0.42 8     1  1  BOOST  VBPC   VIN
    XNDET     nfet_g5v0d10v5    2    1     1  1  BOOST  VOUT   BD
    XNDETT    nfet_g5v0d10v5    2    1     1  1  BD     TIMER  VSS
    XNDETE    nfet_g5v0d10v5    0.42 0.5   1  1  BOOST  ENB    VSS
    XNFLB     nfet_g5v0d10v5    4    0.5   1  1  FLF    BOOST  VSS
    XNFLBL    nfet_g5v0d10v5    2    2     1  1  VBP    VBS    FLB
    XNFLBS    nfet_g5v0d10v5    4    0.5   1  1  FLB    BOOST  VSS
    XPTIM     pfet_g5v0d10v5    0.42 8     1  1  TIMER  VBPC   VIN
    XNTIM     nfet_g5v0d10v5    4    0.5   1  1  TIMER  ENB    VSS
    XNDBL     nfet_g5v0d10v5    0.42 0.5   1  1  VBL    ENB    VSS
}

# Poly resistors (width code, total length, segments in series, first and last end) and MIM
# capacitors (width, length, top and bottom plate)
set resistors {
    XRB   0p69  100  1  RB  VSS
}
set capacitors {
    XCC   20    20    VOUT  F2
    XCN1  19    19    N1    VSS
    XCNK  11    11    N1    VIN
    XCTIM 30    30    TIMER VSS
}

# Floorplan: rows from the bottom, each a list of groups. A group is its well or substrate net
# and its cells from left to right, d being a dummy of the group's first device; "-" is a group
# without a guard ring.
set rows {
    {{VSS XNLOADF1} {VSS XNLOADS XNLOADE}}
    {{VSS XNLOADF2} {- XCC}}
    {{VSS XNTAILDN XNN1DN XNCAS1 XNCAS2 XNOUT XNREP XNREP2}
     {VSS d XNSINK1 XNSINK2 XNSINK2 XNSINK1 d} {VSS XNSB}}
    {{TAIL d XPIN1 XPIN2 XPIN2 XPIN1 d} {VIN XPTAIL XPDIODE XPGATEUP XPMIRUP}}
    {{- XCNK XCN1} {VIN d XPCAS1 XPCAS2 XPCAS2 XPCAS1 d} {VIN d XPMIR1 XPMIR2 XPMIR2 XPMIR1 d}}
    {{VSS XRB}}
    {{VSS d XNB1 XNB1 XMREF XNB1 XNB1 d} {VSS XNBL XNSU2 XNRLIM XNRLIM2 XNDBL XNDETT XNTIM XNFLBL XNFLBS} {- XCTIM}}
    {{VSS XNSU1 XNSU3 XNEN1 XNEN2 XNMD1 XNMD2 XNFLE}
     {VSS XNFLF XNFLS XNFLB XNDET XNDETE XNCB XNPB XNDBS XNDBN XNDCN XNSS}}
    {{VIN d XPB1 XPB2 XPB2 XPB1 d} {VIN XPBL XPBLS XPCF XPPB XPREF XPSB XPCB}}
    {{VIN XPSU1 XPSU2 XPSU3 XPEN1 XPEN2} {VIN XPMD1 XPMD2 XPDBC XPDBP XPDCP XPDET XPTIM}}
}

# rails drawn wider, and the ports in order
set wide {VIN 0.8 VSS 0.8}
set ports {VIN VSS EN MODE VREFD VFB GATE VOUT}

# grid, widths and spacings (um)
set grid 0.005
set trackw 0.32
set trackspace 0.42
set riserw 0.3
set m3space 0.32
set ringw 0.41
set ringgap 1.1
set cellgap 1.1
set groupgap 3.0
set capgap 3.0
set changap 0.7

# Paint

proc ongrid {v} {
    return [expr {round($v / $::grid) * $::grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid [expr {min($x1, $x2)}]] [ongrid [expr {min($y1, $y2)}]] \
        [ongrid [expr {max($x1, $x2)}]] [ongrid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set x [ongrid $x]
    set y [ongrid $y]
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via {kind x y} {
    switch $kind {
        mcon { square li $x $y 0.29; square m1 $x $y 0.29; square mcon $x $y 0.17 }
        via1 { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
        via2 { square m2 $x $y 0.38; square m3 $x $y 0.34; square via2 $x $y 0.28 }
        via3 { square m3 $x $y 0.50; square m4 $x $y 0.40; square via3 $x $y 0.32 }
    }
}

proc selected {} {
    if {[lindex [what -list] 0] eq {}} {return {}}
    return [select bbox]
}

# Metal 1 pieces that a line along x (at y) or along y (at x) meets, as boxes in order
proc pieces {axis from to at} {
    set along [expr {$axis eq "x" ? 0 : 1}]
    set found {}
    while {$from < $to} {
        if {$along} {
            box values [ongrid $at] [ongrid $from] [ongrid [expr {$at + $::grid}]] [ongrid $to]
        } else {
            box values [ongrid $from] [ongrid $at] [ongrid $to] [ongrid [expr {$at + $::grid}]]
        }
        select clear
        select area m1
        set b [selected]
        if {$b eq {}} break
        set p [ongrid [expr {[lindex $b $along] + $::grid}]]
        if {$along} {box values [ongrid $at] $p [ongrid $at] $p} else {box values $p [ongrid $at] $p [ongrid $at]}
        select clear
        select region m1
        set r [selected]
        if {$r eq {}} {error "no metal 1 region at $p"}
        lappend found $r
        set from [expr {[lindex $r [expr {$along + 2}]] + $::grid}]
    }
    select clear
    return $found
}

proc middle {b axis} {
    set i [expr {$axis eq "x" ? 0 : 1}]
    return [expr {([lindex $b $i] + [lindex $b [expr {$i + 2}]]) / 2.0}]
}

# Generator cells

# Each cell is made at the origin, where its pins are read off, and then parked out of the way.
# A pin is {up|down|down3 net x y width}, relative to the cell's lower-left corner: up goes on
# metal 1 to the channel above the row, down to the channel below, and down3 on metal 3. Local
# paint is {layer x1 y1 x2 y2} or {via x y}.
set parked 0

proc park {inst} {
    select cell $inst
    set b [box values]
    set ::size($inst) [list [lindex $b 2] [lindex $b 3]]
    move to -2000 [expr {-2000 - $::parked}]
    set ::parked [expr {$::parked + [lindex $b 3] + 5}]
}

proc mos {inst model w l nf nets gate} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $inst w $w l $l nf $nf guard 0 topc 1 botc 0
    select cell $inst
    select area m1
    lassign [selected] ux1 uy1 ux2 uy2

    # source and drain columns, with the gate pads above them
    set columns [pieces x $ux1 $ux2 [expr {$uy1 + 0.01}]]
    if {[llength $columns] != $nf + 1} {error "$inst: [llength $columns] columns for $nf fingers"}
    set pins {}
    set xs {}
    foreach c $columns net $nets {
        lappend xs [middle $c x]
        lappend pins [list down $net [middle $c x] [expr {$uy1 + 0.1}] 0.23]
    }
    set top [lindex [pieces y $uy1 $uy2 [lindex $xs 0]] 0 3]

    # gate strap
    set pad [lindex [pieces y [expr {$top + 0.01}] $uy2 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]] 0]
    set py1 [lindex $pad 1]
    set py2 [lindex $pad 3]
    set pads [pieces x $ux1 $ux2 [expr {($py1 + $py2) / 2.0}]]
    set px1 [lindex $pads 0 0]
    set px2 [lindex $pads end 2]
    set shapes [list [list m1 $px1 $py1 $px2 $py2]]
    if {$gate eq ""} {
        # dummy gate on its first column
        set cx [lindex $xs 0]
        lappend shapes [list m1 [expr {$cx - 0.115}] [expr {$top - 0.1}] [expr {$cx + 0.115}] $py2]
        lappend shapes [list m1 [expr {$cx - 0.115}] $py1 $px2 $py2]
    } else {
        lappend pins [list up $gate [expr {($px1 + $px2) / 2.0}] [expr {$py2 - 0.05}] 0.23]
    }
    set ::pins($inst) $pins
    set ::shapes($inst) $shapes
    park $inst
}

# Resistor segments lie along x, joined in series at alternate ends
proc resistor {inst code l nx a b} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$code $inst l $l nx $nx guard 0
    select cell $inst
    rotate 90
    select cell $inst
    move to 0 0
    select area m1
    lassign [selected] ux1 uy1 ux2 uy2
    set left [pieces y $uy1 $uy2 [expr {$ux1 + 0.01}]]
    set right [pieces y $uy1 $uy2 [expr {$ux2 - 0.01}]]
    set shapes {}
    for {set k 0} {$k < $nx - 1} {incr k} {
        set ends [expr {$k % 2 ? $left : $right}]
        lassign [lindex $ends $k] x1 y1 x2
        lappend shapes [list m1 $x1 $y1 $x2 [lindex $ends [expr {$k + 1}] 3]]
    }
    set first [lindex $left 0]
    set last [lindex [expr {$nx % 2 ? $right : $left}] end]
    set ::pins($inst) [list [list down $a [middle $first x] [expr {[lindex $first 1] + 0.1}] 0.3] \
                           [list up $b [middle $last x] [expr {[lindex $last 3] - 0.1}] 0.3]]
    set ::shapes($inst) $shapes
    park $inst
}

proc capacitor {inst w l top bottom} {
    box values 0 0 0 0
    # The top plate's contact covers a fifth of the plate. Magic takes metal 4 over the bottom
    # plate as extra capacitance across the MIM, about 4 % of its value at full cover.
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $w l $l bconnect 0 ccov 20
    select cell $inst
    select area m3
    lassign [selected] bx1 by1 bx2 by2
    select cell $inst
    select area m4
    lassign [selected] tx1 ty1 tx2 ty2
    select clear

    # The top plate comes out on metal 4 and drops to metal 3 well clear of the bottom plate,
    # which must keep 1.2 um from any other metal 3.
    set xt [expr {$tx1 + 1.0}]
    set yv [expr {$by1 - 2.0}]
    set xb [expr {$bx2 - 3.0}]
    set ::shapes($inst) [list [list m4 [expr {$xt - 0.5}] [expr {$yv - 0.2}] [expr {$xt + 0.5}] [expr {$ty1 + 0.5}]] \
        [list via3 $xt $yv] [list m3 [expr {$xb - 0.5}] [expr {$by1 - 0.3}] [expr {$xb + 0.5}] [expr {$by1 + 0.5}]]]
    set ::pins($inst) [list [list down3 $top $xt $yv 0.4] [list down3 $bottom $xb [expr {$by1 - 0.2}] 0.4]]
    set ::plates($inst) [list $bx1 $by1 $bx2 $by2]
    park $inst
}

proc paintshape {s dx dy} {
    if {[llength $s] == 3} {
        via [lindex $s 0] [expr {[lindex $s 1] + $dx}] [expr {[lindex $s 2] + $dy}]
    } else {
        lassign $s layer x1 y1 x2 y2
        rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
}

# Guard ring, tapped on local interconnect only so that metal 1 crosses it freely
proc ring {x1 y1 x2 y2 diff contact} {
    set w $::ringw
    set c 0.085
    set xa [expr {$x1 + $w / 2.0}]
    set xb [expr {$x2 - $w / 2.0}]
    set ya [expr {$y1 + $w / 2.0}]
    set yb [expr {$y2 - $w / 2.0}]
    rect $diff $x1 $y1 $x2 [expr {$y1 + $w}]
    rect $diff $x1 [expr {$y2 - $w}] $x2 $y2
    rect $diff $x1 $y1 [expr {$x1 + $w}] $y2
    rect $diff [expr {$x2 - $w}] $y1 $x2 $y2
    foreach y [list $ya $yb] {
        rect li [expr {$xa - $c}] [expr {$y - $c}] [expr {$xb + $c}] [expr {$y + $c}]
        rect $contact [expr {$xa + 0.3}] [expr {$y - $c}] [expr {$xb - 0.3}] [expr {$y + $c}]
    }
    foreach x [list $xa $xb] {
        rect li [expr {$x - $c}] [expr {$ya - $c}] [expr {$x + $c}] [expr {$yb + $c}]
        rect $contact [expr {$x - $c}] [expr {$ya + 0.3}] [expr {$x + $c}] [expr {$yb - 0.3}]
    }
}

# Cells

cellname rename (UNNAMED) noureg_core
units microns
snap internal

# ring diffusion and contact, and whether it sits in an n-well
set taps {
    pfet_01v8      {nsd nsc 1}
    nfet_01v8      {psd psc 0}
    pfet_g5v0d10v5 {mvnsd mvnsc 1}
    nfet_g5v0d10v5 {mvpsd mvpsc 0}
    res            {psd psc 0}
}

foreach {name model w l nf count d gate s} $devices {
    if {$nf % $count && $count % $nf} {error "$name: $nf fingers do not split into $count units"}
    set fingers [expr {max(1, $nf / $count)}]
    set device($name) [list $model [expr {double($w) / $count / $fingers}] $l $fingers $d $gate $s]
    set unitcount($name) $count
    set placed($name) 0
}
foreach {name code l nx a b} $resistors {
    set device($name) [list res $code [expr {double($l) / $nx}] $nx $a $b]
    set unitcount($name) 1
    set placed($name) 0
}
foreach {name w l top bottom} $capacitors {
    set device($name) [list cap $w $l $top $bottom]
    set unitcount($name) 1
    set placed($name) 0
}

set r 0
foreach row $rows {
    set groups {}
    foreach group $row {
        set well [lindex $group 0]
        set template [lsearch -inline -not [lrange $group 1 end] d]
        set cells {}
        set k 0
        foreach token [lrange $group 1 end] {
            incr k
            if {$token eq "d"} {
                lassign $device($template) model w l
                set inst ${template}_D$k
                mos $inst $model $w $l 1 [list $well $well] ""
            } else {
                incr placed($token)
                set inst [expr {$unitcount($token) > 1 ? "${token}_$placed($token)" : $token}]
                lassign $device($token) model
                switch $model {
                    res {resistor $inst {*}[lrange $device($token) 1 end]}
                    cap {capacitor $inst {*}[lrange $device($token) 1 end]}
                    default {
                        lassign $device($token) model w l nf d gate s
                        set nets {}
                        for {set c 0} {$c <= $nf} {incr c} {lappend nets [expr {$c % 2 ? $d : $s}]}
                        mos $inst $model $w $l $nf $nets $gate
                    }
                }
            }
            lappend cells $inst
        }
        lappend groups [list $well [lindex $device($template) 0] $cells]
    }
    set rowgroups($r) $groups
    incr r
}
set nrows $r
foreach name [array names unitcount] {
    if {$placed($name) != $unitcount($name)} {error "$name: $placed($name) of $unitcount($name) units placed"}
}

# Rows, each between its channel below and its channel above

proc uniq {items} {
    set out {}
    foreach item $items {if {$item ni $out} {lappend out $item}}
    return $out
}

proc width {net fallback} {
    if {[dict exists $::wide $net]} {return [dict get $::wide $net]}
    return $fallback
}

# one track a net, upward from y; returns the top
proc tracks {chan nets y} {
    foreach net $nets {
        set w [width $net $::trackw]
        set ::level($chan,$net) [expr {$y + $w / 2.0}]
        lappend ::channels($net) $chan
        set y [expr {$y + $w + $::trackspace}]
    }
    return [expr {$y - $::trackspace}]
}

set margin [expr {$ringw + $ringgap}]
set allpins {}
set taken {}
set y 0
for {set r 0} {$r < $nrows} {incr r} {
    set down {}
    set up {}
    foreach group $rowgroups($r) {
        lassign $group well model cells
        if {$well ne "-"} {lappend down $well}
        foreach inst $cells {
            foreach p $pins($inst) {
                if {[lindex $p 0] eq "up"} {lappend up [lindex $p 1]} else {lappend down [lindex $p 1]}
            }
        }
    }
    set bottom [expr {[tracks $r.down [uniq $down] [expr {$y + $changap}]] + $changap}]

    set height 0
    foreach group $rowgroups($r) {
        set m [expr {[lindex $group 0] eq "-" ? $ringgap : $margin}]
        set h 0
        foreach inst [lindex $group 2] {set h [expr {max($h, [lindex $size($inst) 1])}]}
        set height [expr {max($height, $h + 2 * $m)}]
    }

    # groups from the left
    set x 0
    foreach group $rowgroups($r) {
        lassign $group well model cells
        set m [expr {$well eq "-" ? $ringgap : $margin}]
        set gap [expr {$well eq "-" ? $capgap : $cellgap}]
        set cx [expr {$x + $m}]
        set h 0
        foreach inst $cells {
            lassign $size($inst) cw ch
            set h [expr {max($h, $ch)}]
            set cx [ongrid $cx]
            set cy [ongrid [expr {$bottom + $m}]]
            select cell $inst
            move to $cx $cy
            foreach s $shapes($inst) {paintshape $s $cx $cy}
            foreach p $pins($inst) {
                lassign $p dir net px py pw
                set chan [expr {$dir eq "up" ? "$r.up" : "$r.down"}]
                lappend allpins [list $dir $net [expr {$px + $cx}] [expr {$py + $cy}] $pw $chan]
            }
            if {[info exists plates($inst)]} {
                lassign $plates($inst) a b e f
                lappend taken [list [expr {$a + $cx - 1.1}] [expr {$e + $cx + 1.1}] [expr {$b + $cy - 1.1}] [expr {$f + $cy + 1.1}]]
            }
            set cx [expr {$cx + $cw + $gap}]
        }
        set x2 [expr {$cx - $gap + $m}]
        set y2 [expr {$bottom + $h + 2 * $m}]
        if {$well ne "-"} {
            lassign [dict get $taps $model] diff contact nwell
            ring $x $bottom $x2 $y2 $diff $contact
            if {$nwell} {rect nwell [expr {$x - 0.45}] [expr {$bottom - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]}
            set tx [expr {$x + 0.62}]
            set ty [expr {$bottom + $ringw / 2.0}]
            via mcon $tx $ty
            lappend allpins [list down $well $tx $ty 0.23 $r.down]
        }
        set x [expr {$x2 + $groupgap}]
    }
    set y [expr {[tracks $r.up [uniq $up] [expr {$bottom + $height + $changap}]] + $changap}]
}

# Risers on metal 3 join the channels of a net. Each takes the free place nearest the middle
# of its pins, clear of other risers, the capacitor leads and the plates.
foreach p $allpins {
    lassign $p dir net x py w chan
    lappend pinx($net) $x
    if {$dir eq "down3"} {
        lappend taken [list [expr {$x - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {$level($chan,$net) - 0.2}] $py]
    }
}

proc clear {x half y1 y2} {
    foreach used $::taken {
        lassign $used a e b f
        if {$y2 + 0.6 < $b || $y1 - 0.6 > $f} continue
        if {$x + $half + $::m3space > $a && $x - $half - $::m3space < $e} {return 0}
    }
    return 1
}

# the sensitive nets are placed first, closest to their pins
set critical {N1 F1 F2 M2 GATE A1 A2 TAIL}
foreach net [uniq [concat $critical [lsort [array names channels]]]] {
    if {![info exists channels($net)] || [llength $channels($net)] < 2} continue
    set ys {}
    foreach chan $channels($net) {lappend ys $level($chan,$net)}
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set w [width $net $riserw]
    set half [expr {max($w / 2.0, 0.17)}]
    set xs $pinx($net)
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    for {set k 0} {$k < 2000} {incr k} {
        set x [ongrid [expr {$middle + ($k % 2 ? -1 : 1) * (($k + 1) / 2) * 0.35}]]
        if {[clear $x $half $y1 $y2]} break
    }
    set riser($net) [list $x $y1 $y2 $w]
    lappend taken [list [expr {$x - $half}] [expr {$x + $half}] $y1 $y2]
    lappend pinx($net) $x
}

# Tracks on metal 2
foreach key [array names level] {
    lassign [split $key ,] chan net
    set xs {}
    foreach p $allpins {
        if {[lindex $p 1] eq $net && [lindex $p 5] eq $chan} {lappend xs [lindex $p 2]}
    }
    if {[info exists riser($net)]} {lappend xs [lindex $riser($net) 0]}
    set w [width $net $trackw]
    set yt $level($key)
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$yt - $w / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$yt + $w / 2.0}]
}

# Pins to their tracks
foreach p $allpins {
    lassign $p dir net x py w chan
    set x [ongrid $x]
    set yt $level($chan,$net)
    set h [expr {$w / 2.0}]
    if {$dir eq "down3"} {
        rect m3 [expr {$x - $h}] [expr {$yt - 0.17}] [expr {$x + $h}] $py
        via via2 $x $yt
    } else {
        rect m1 [expr {$x - $h}] $py [expr {$x + $h}] [expr {$yt + ($dir eq "up" ? 0.16 : -0.16)}]
        via via1 $x $yt
    }
}

# Risers
foreach net [array names riser] {
    lassign $riser($net) x y1 y2 w
    rect m3 [expr {$x - $w / 2.0}] [expr {$y1 - 0.17}] [expr {$x + $w / 2.0}] [expr {$y2 + 0.17}]
    foreach chan $channels($net) {via via2 $x $level($chan,$net)}
}

# Port labels on the riser, or on the track of a net in one channel
set order 0
foreach net $ports {
    if {![info exists channels($net)]} {error "port $net reaches no device"}
    if {[info exists riser($net)]} {
        lassign $riser($net) x y1 y2
        box values [ongrid $x] [ongrid [expr {$y2 + 0.16}]] [ongrid $x] [ongrid [expr {$y2 + 0.16}]]
        label $net c metal3
    } else {
        set chan [lindex $channels($net) 0]
        set x [tcl::mathfunc::min {*}$pinx($net)]
        box values [ongrid [expr {$x - 0.2}]] [ongrid $level($chan,$net)] [ongrid [expr {$x - 0.2}]] [ongrid $level($chan,$net)]
        label $net c metal2
    }
    port make [incr order]
}

# Views
select top cell
file mkdir build/layout
cd build/layout
writeall force
gds write noureg_core.gds

# Magic's own rules run on its database too, because a via under its minimum size is silently
# left out of the GDS. They run after writing, since loading them drops RPM from the output.
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
if {$errors} {
    puts stderr "noureg_core: $errors design rule errors, GDS removed"
    foreach {why boxes} [drc listall why] {puts stderr "  $why: [llength $boxes]"}
    file delete noureg_core.gds
}
quit -noprompt
