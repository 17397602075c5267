source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin c2bank

# DEVICE SIZES
#              model          W     L    nf units
set fet(trim)  {nfet_01v8_lvt 3.5   0.15 1  1}
set fet(range) {nfet_01v8_lvt 10    0.15 1  2}
set fet(hold)  {pfet_01v8     72    0.35 12 1}
set unit 5.67

# ARRAY
# Four columns of nineteen units, P N N P, so that both sides share the array's centre.
# Rows belong to one half, and the middle row holds the dummies. The halves take the rows
# at offsets from the middle that sum to zero, and each trim bit takes rows whose offsets
# sum to zero over both halves, so every half bank and every bit shares the centroid.
# A row holds at most one switched unit of each side. Every unit reaches its tab down
# into the gap below its own row, so a gap serves one half only. A vss line between the
# two N columns screens each N switched node from its fixed neighbour.
set ncol 4
set nrow 19
set colside {p n n p}
set halfrows(a) {1 2 5 6 10 11 14 15 17}
set halfrows(b) {0 3 4 7 8 12 13 16 18}
set dummyrow 9

# Switched units of each half by row. They take the west column of their side (0 for P,
# 1 for N), and the fixed units fill the remaining places. No node tab or track then
# crosses or runs beside a fixed net of its own side. The bottom row holds no switched
# unit, because an N switch sits in the row below its gap.
set switched(a) {1 1a  17 1b  2 2a  5 2b  14 2c  15 2d  10 0}
set switched(b) {7 1a  12 1b  3 2a  4 2b  13 2c  16 2d  8 0}

# Nets of each side and half: top plate, fixed bottom plate, switched node prefix
set topnet(p) outn
set topnet(n) outp
set fixnet(p,a) yp
set fixnet(n,a) yn
set fixnet(p,b) c2bp
set fixnet(n,b) c2bn

set units {}
foreach half {a b} {
    foreach {row suffix} $switched($half) {set taken($row,0) $suffix}
    set count 0
    foreach row $halfrows($half) {
        foreach col {0 3} {
            if {[info exists taken($row,$col)]} {
                set suffix $taken($row,$col)
                set kind u
                set node m$half
            } else {
                set suffix [incr count]
                set kind f
                set node ""
            }
            foreach side {p n} column [list $col [expr {$col == 0 ? 1 : 2}]] {
                set net [expr {$kind eq "u" ? "$node$side$suffix" : $fixnet($side,$half)}]
                lappend units $row $column $side $half $kind$half$side$suffix $net
            }
        }
    }
}
for {set col 0} {$col < $ncol} {incr col} {
    lappend units $dummyrow $col [lindex $colside $col] - dummy$col ""
}

# PITCH AND AREA BUDGET
# A gap holds at most four metal2 tracks: one switched node of each side and the half's
# two fixed nets. Planned: 76 positions at 8.73 x 11.77 um and the 1.6 um screen gap
# (8,170 um2), three switch columns and two spines of 11.1 um on each side of the 224 um
# tall array (4,970 um2), and below the array the plate line, the trim bus, the range
# switches and the hold well, about 30 um on the 58 um width (1,740 um2), so 14,880 um2
# and 4% for the rings.
set budget 15500
set pitch 0.9
set ntrack 4
# Metal3 of a tab keeps 1.2 um from every other unit's bottom plate (capm.2b), so the
# outer tracks sit 1.5 um inside the gap.
set margin 1.5
set gapy [expr {2 * $margin + ($ntrack - 1) * $pitch}]
set px [expr {[mimside $unit] + 1.2}]
set hy [expr {$unit / 2.0 + 0.2}]
set py [expr {2 * $hy + $gapy}]
set tabx 2.6
set riser -0.73

set screengap 1.6  ;# a 0.4 um metal3 line and its clearance to both bottom plates
proc colx {col} {
    set half [expr {($::ncol - 1) / 2.0}]
    expr {($col - $half) * $::px + ($col > $half ? 1 : -1) * $::screengap / 2.0}
}
proc rowy {row} {expr {$row * $::py}}
proc tracky {gap k} {expr {[rowy $gap] - $::hy - $::margin - $k * $::pitch}}

# From north to south a gap carries the P node, the N fixed net, the P fixed net and the
# N node, so that no switched node runs beside its own side's fixed net.
proc trackof {net} {
    if {[string match m* $net]} {
        return [expr {[string index $net 2] eq "p" ? 0 : 3}]
    }
    return [expr {$net in {yn c2bn} ? 1 : 2}]
}

# UNITS
foreach {row col side half name net} $units {
    mim X$name $unit [colx $col] [rowy $row]
}

# SWITCH COLUMNS AND SPINES
# West of the array the P side's trim switch columns, then its spines, yp inside c2bp.
# The N side mirrors it to the east. A switch of trim bit k sits under trim line k.
# A P switch sits low in the row above its unit's gap and an N switch high in the row
# below it, so that each drain meets its node's track, the gap's outermost, first.
set arrayhalf [expr {[colx [expr {$ncol - 1}]] + [mimside $unit] / 2.0}]
set devx(0) [expr {$arrayhalf + 2.0}]
set devx(1) [expr {$devx(0) + 1.8}]
set devx(2) [expr {$devx(1) + 1.8}]
set spinex(a) [expr {$devx(2) + 2.0}]
set spinex(b) [expr {$spinex(a) + 1.5}]
set wtrim [lindex $fet(trim) 1]

# The kit's trim switch with bare local interconnect on its drain and source, and
# contacts drawn only where they are joined. Full metal1 stripes alone put 0.35 fF
# between the switched node and Y, and the bank at code 0 takes nearly all of it.
proc switchfet {inst x y gate} {
    lassign $::fet(trim) model w l
    set topc [expr {$gate eq "n"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 \
        guard 0 topc $topc botc [expr {!$topc}] viasrc 0 viadrn 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $inst
    set ::dev($inst) [dict create x $x y $y w $w l $l nf 1 p [pitch $l] gate $gate gpc 0.275]
}

set switches {}
foreach {row col side half name net} $units {
    if {![string match u* $name]} continue
    set suffix [string range $name 3 end]
    set bit [string index $suffix 0]
    set s [expr {$side eq "p" ? -1 : 1}]
    set x [expr {$s * $devx($bit)}]
    set inst Xs$half$side$suffix
    if {$side eq "p"} {
        set y [expr {[rowy $row] - $hy + $wtrim / 2.0 + 0.4}]
        set yend [expr {$y - $wtrim / 2.0 + 0.2}]
        switchfet $inst $x $y n
    } else {
        set y [expr {[rowy [expr {$row - 1}]] + $hy - $wtrim / 2.0 - 0.4}]
        set yend [expr {$y + $wtrim / 2.0 - 0.2}]
        switchfet $inst $x $y s
    }
    set switch($inst) [dict create x $x y $y yend $yend gap $row side $side half $half node $net s $s]
    lappend switches $inst
}

# The drain is the stripe nearer the array
proc drain {side} {expr {$side eq "p" ? 1 : 0}}

# GAP TRACKS
# A track spans the x of everything that lands on it.
foreach {row col side half name net} $units {
    if {$half eq "-"} continue
    set tx [expr {[colx $col] + $tabx}]
    reach $row $net $tx
    set tab($name) [list $tx $row $net]
}
foreach inst $switches {
    dict with switch($inst) {
        reach $gap $node [stripe $inst [drain $side]]
    }
}
# Screens in the track between each node and its own fixed net: yp or c2bp runs on past
# the whole N node track, and a vss track from the west ring past the P node track.
foreach inst $switches {
    dict with switch($inst) {
        if {$side eq "n"} {
            reach $gap $fixnet(p,$half) [expr {[lindex $span($gap,$node) 1] + 0.6}]
        } else {
            lappend screens $gap [expr {[lindex $span($gap,$node) 1] + 0.6}]
        }
    }
}
for {set gap 0} {$gap < $nrow} {incr gap} {
    foreach side {p n} s {-1 1} {
        foreach half {a b} {
            set net $fixnet($side,$half)
            if {[info exists span($gap,$net)]} {reach $gap $net [expr {$s * $spinex($half)}]}
        }
    }
    foreach key [array names span $gap,*] {
        set net [lindex [split $key ,] 1]
        set y [tracky $gap [trackof $net]]
        set track($gap,$net) $y
        lassign $span($key) a b
        hwire m2 $y $a $b
    }
}

# Bottom-plate tabs down to their tracks
foreach name [array names tab] {
    lassign $tab($name) x row net
    set y $track($row,$net)
    vwire m3 $x [expr {[rowy $row] - $hy}] $y
    via 2 $x $y
}

# Switch drains to the node track, sources out to the spine on a metal2 strap at mid
# height, gates to the trim lines. Drain and source never run side by side outside the
# device, because every femtofarad between them adds to the bank at code 0.
foreach inst $switches {
    dict with switch($inst) {
        set yd $track($gap,$node)
        set xd [stripe $inst [drain $side]]
        via 0 $xd $yend
        vwire m1 $xd $yend $yd 0.3
        via 1 $xd $yd
        set xs [stripe $inst [expr {1 - [drain $side]}]]
        via 0 $xs $y
        via 1 $xs $y
        hwire m2 $y $xs [expr {$s * $spinex($half)}] 0.4
        lappend spinetaps($fixnet($side,$half)) $y
        set yg [gatestrap $inst [expr {$x - 0.25}] [expr {$x + 0.25}]]
        stack $x $yg 1 3
    }
}

# TOP PLATES
# Column risers on metal4, P columns to the outn line north of the array, N columns to
# the outp line south of it. The dummies join their column's riser with both plates.
set ylow [tracky 0 [expr {$ntrack - 1}]]
set ynorth [expr {[rowy [expr {$nrow - 1}]] + $hy + 1.5}]
set ysouth [expr {$ylow - 1.5}]
for {set col 0} {$col < $ncol} {incr col} {
    set x [expr {[colx $col] + $riser}]
    set y [expr {[lindex $colside $col] eq "p" ? $ynorth : $ysouth}]
    vwire m4 $x [rowy 0] $y 1.2
    vwire m4 $x [rowy 0] [rowy [expr {$nrow - 1}]] 1.2
}
hwire m4 $ynorth [expr {[colx 0] + $riser}] [expr {[colx 3] + $riser}] 1.2
hwire m4 $ysouth [expr {[colx 1] + $riser}] [expr {[colx 2] + $riser}] 1.2
for {set col 0} {$col < $ncol} {incr col} {
    set x [expr {[colx $col] + $riser}]
    set edge [expr {[rowy $dummyrow] - $hy}]
    vwire m3 $x $edge [expr {$edge - 0.6}]
    via 3 $x [expr {$edge - 0.6}]
}

# TRIM LINES
# Metal3 over each column of switches, joined across the array by a metal2 bus below it
set ytop [expr {[rowy [expr {$nrow - 1}]] + $hy}]
set ybus [expr {$ysouth - 1.6}]
foreach bit {0 1 2} {
    set y [expr {$ybus - $bit * $pitch}]
    set ytrim($bit) $y
    foreach s {-1 1} {
        set x [expr {$s * $devx($bit)}]
        vwire m3 $x $y $ytop
        via 2 $x $y
    }
    hwire m2 $y [expr {-$devx($bit)}] $devx($bit)
}

# Ends of a drain or source strap that runs from the device out to x
proc ends {inst which x} {
    set xs [stripes $inst $which]
    list [expr {min($x, [lindex $xs 0] - 0.2)}] [expr {max($x, [lindex $xs end] + 0.2)}]
}

# RANGE SWITCHES
# Two single-finger halves per side under the array's outer column, gates south.
# At L = 0.15 a two-finger device from the kit alternates its gate contacts between
# its ends, so the halves are separate devices on one gate strap.
set wrange [expr {[lindex $fet(range) 1] / double([lindex $fet(range) 4])}]
set xrange [expr {$arrayhalf - 1.5}]
set yrange [expr {$ytrim(2) - 1.2 - $wrange / 2.0}]
set halfx 0.6
foreach side {p n} s {-1 1} {
    set inst Xs2b$side
    foreach part {a b} dx [list -$halfx $halfx] {
        fet $inst$part range [expr {$s * $xrange + $dx}] $yrange s
    }
    set yd [expr {$yrange + 0.25 * $wrange}]
    set ys [expr {$yrange - 0.25 * $wrange}]
    foreach part {a b} {
        sdstrap $inst$part d $yd 0.4 {*}[ends $inst$part d [expr {$s * $spinex(b)}]]
        sdstrap $inst$part s $ys 0.4 {*}[ends $inst$part s [expr {$s * $spinex(a)}]]
    }
    via 2 [expr {$s * $spinex(b)}] $yd
    via 2 [expr {$s * $spinex(a)}] $ys
    set spinelow(a,$side) $ys
    set yg [gatestrap ${inst}a "" [expr {[dv ${inst}b x] + 0.2}]]
    set rangegate($side) [list [expr {$s * $xrange}] $yg]
}

# HOLDS
# Both in one vdd well below the range switches, gates north, sources to the well's
# south side, drains west or east to the c2bp or c2bn spine.
set whold [expr {[lindex $fet(hold) 1] / double([lindex $fet(hold) 3])}]
set yrangeb [expr {[lindex $rangegate(p) 1] - 1.0}]
set wellnorth [expr {$yrangeb - 1.0}]
set yhold [expr {$wellnorth - 1.5 - $whold / 2.0}]
set xhold [expr {$spinex(b) - [width hold] / 2.0 - 1.0}]
foreach side {p n} s {-1 1} {
    set inst Xh2b$side
    fet $inst hold [expr {$s * $xhold}] $yhold n
    sdstrap $inst d $yhold 0.8 {*}[ends $inst d [expr {$s * $spinex(b)}]]
    via 2 [expr {$s * $spinex(b)}] $yhold
    set spinelow(b,$side) $yhold
    set holdgate($side) [list [expr {$s * $xhold}] [gatestrap $inst]]
}
set wellsouth [expr {$yhold - $whold / 2.0 - 1.0}]
foreach side {p n} {
    sdext Xh2b$side s $wellsouth
}
set xwell [expr {$xhold + [width hold] / 2.0 + 1.0}]
ring n -$xwell $wellsouth $xwell $wellnorth s

# range_b line between the range switch gates and the hold gates
foreach side {p n} {
    foreach gate [list $rangegate($side) $holdgate($side)] {
        lassign $gate x y
        via 1 $x $y
        vwire m2 $x $y $yrangeb 0.4
    }
}
hwire m2 $yrangeb -$xhold $xhold

# Spines joining each fixed net's tracks, down to the range switch or the hold
foreach side {p n} s {-1 1} {
    foreach half {a b} {
        set net $fixnet($side,$half)
        set x [expr {$s * $spinex($half)}]
        set ys [concat $spinelow($half,$side) $spinetaps($net)]
        foreach y $spinetaps($net) {via 2 $x $y}
        for {set gap 0} {$gap < $nrow} {incr gap} {
            if {[info exists track($gap,$net)]} {
                via 2 $x $track($gap,$net)
                lappend ys $track($gap,$net)
            }
        }
        vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.8
        set spinemid($net) [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    }
}

# SUBSTRATE RING
set xring [expr {$spinex(b) + 2.0}]
set yring0 [expr {$wellsouth - 2.0}]
set yring1 [expr {$ynorth + 1.5}]
ring p -$xring $yring0 $xring $yring1
foreach {gap x} $screens {
    set y [tracky $gap 1]
    hwire m2 $y -$xring $x
    via 1 -$xring $y
}

# vss screen down the middle, between the N columns
vwire m3 0 [expr {$yring0 + 0.6}] [expr {$yring1 - 0.6}] 0.4
stack 0 $yring0 1 3
stack 0 $yring1 1 3 -0.6

# PORTS AND NET LABELS
foreach {name layer x y} [list \
        outp m4 0 $ysouth \
        outn m4 0 $ynorth \
        yp m3 -$spinex(a) $spinemid(yp) \
        yn m3 $spinex(a) $spinemid(yn) \
        trim0 m2 0 $ytrim(0) \
        trim1 m2 0 $ytrim(1) \
        trim2 m2 0 $ytrim(2) \
        range_b m2 0 $yrangeb \
        vdd m1 0 $wellsouth \
        vss m1 0 $yring0] {
    pin $name $layer $x $y
    port make
}
pin c2bp m3 -$spinex(b) $spinemid(c2bp)
pin c2bn m3 $spinex(b) $spinemid(c2bn)
foreach inst $switches {
    set gap [dict get $switch($inst) gap]
    set net [dict get $switch($inst) node]
    lassign $span($gap,$net) a b
    pin $net m2 [expr {($a + $b) / 2.0}] $track($gap,$net)
}

finish c2bank $budget
