source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin c1bank

# DEVICE SIZES
#              model          W     L    nf units
set fet(sw)    {nfet_01v8_lvt 20.7  0.15 1  2}
set unit 13.76

# ARRAY
# Four columns of ten units, P N N P, with one dummy in each column. A column holds one
# side only, so its top plates join on one metal4 riser.
# Each position is row, column, unit and the gap that its bottom-plate tab reaches: gap r
# lies below row r. No two switched units of a side share a gap.
# The dummies and every trim pair sit point-symmetric about the array centre, so each
# side's eighteen active units and its 2 and 4 groups share that centre exactly. up0 sits
# beside the centre, which keeps the fixed units within 0.14 of a column pitch of it.
# P switched units reach down and P fixed units up, so that a P tab crosses no P node
# track. The N side is the P side turned upside down, columns 0 and 3 onto 1 and 2 and
# gap g onto 10 - g, so that its tabs likewise miss the inn tracks.
set ncol 4
set nrow 10
set colside {p n n p}
set punits {
    0 0 dummy 0  0 3 fp1 1
    1 0 up2a 1   1 3 fp2 2
    2 0 fp3 3    2 3 up2d 2
    3 0 up1a 3   3 3 fp4 4
    4 0 up0 4    4 3 fp5 5
    5 0 fp6 6    5 3 fp7 6
    6 0 fp8 7    6 3 up1b 6
    7 0 up2c 7   7 3 fp9 8
    8 0 fp10 9   8 3 up2b 8
    9 0 fp11 9   9 3 dummy 9
}
set units {}
foreach {row col name gap} $punits {
    lappend units $row $col p $name $gap
}
foreach {row col name gap} $punits {
    lappend units [expr {$nrow - 1 - $row}] [expr {$col == 0 ? 1 : 2}] n \
        [string map {fp fn up un} $name] [expr {$nrow - $gap}]
}

# Nets of each side: top plate, bottom plate of the fixed units, switched node prefix
set topnet(p) v1n
set topnet(n) v1p
set fixnet(p) inp
set fixnet(n) inn
set nodeprefix(p) mp
set nodeprefix(n) mn

# PITCH AND AREA BUDGET
# A gap holds at most four metal2 tracks: one switched node of each side, inp and inn.
# Planned: 40 positions at 17.0 x 20.1 um, less the empty gap under row 0 and with the
# split between the N columns, 69.9 x 194.9 um (13,620 um2), two switch columns of
# 12.7 um on the 204.5 um height (5,190 um2), and the trim bus, top-plate lines and ring
# across the array (about 670 um2), so 19,700 um2 with a little spare.
set pitch 0.9
set ntrack 4
# Metal3 of a tab keeps 1.2 um from every other unit's bottom plate (capm.2b), so the
# outer tracks sit 1.5 um inside the gap.
set margin 1.5
set gapy [expr {2 * $margin + ($ntrack - 1) * $pitch}]
set px [expr {[mimside $unit] + 1.2}]
set hy [expr {$unit / 2.0 + 0.2}]
set py [expr {2 * $hy + $gapy}]
set tabdrop 4.0
set tabrise -4.0
set riser -0.73
# The two N columns stand side by side, so they are spread 1.8 um further apart to keep
# each mn plate off the inn plate beside it.
set split 1.8

proc colx {col} {
    set s [expr {$col < $::ncol / 2 ? -1 : 1}]
    expr {($col - ($::ncol - 1) / 2.0) * $::px + $s * $::split / 2.0}
}
proc rowy {row} {expr {$row * $::py}}
proc tracky {gap k} {expr {[rowy $gap] - $::hy - $::margin - $k * $::pitch}}

# UNITS
foreach {row col side name gap} $units {
    mim X$name $unit [colx $col] [rowy $row]
}

# SWITCH COLUMNS
# P switches west of the array, N switches east, mirrored. A switch of trim bit k sits
# under trim line k and straddles the tracks of its unit's gap, so that its stripes take
# the vias directly. Each switch is two parallel halves of one finger, because at
# L = 0.15 a two-finger device from the kit alternates its gate contacts between top and
# bottom. The inp and inn spines stand outside the switches, because beside the array
# they would run along the bottom plates of their own side.
set arrayhalf [expr {[colx [expr {$ncol - 1}]] + [mimside $unit] / 2.0}]
set devx(0) [expr {$arrayhalf + 3.0}]
set devx(1) [expr {$devx(0) + 3.0}]
set devx(2) [expr {$devx(1) + 3.0}]
set spinex [expr {$devx(2) + 2.0}]
set halfx 0.6
# Half b takes its drain on stripe 1, so that the two sources face each other. With the
# drains outside, each drain runs beside one source stripe, not two, which keeps the
# switched node's coupling to its own virtual ground low.
set drainstripe(a) 0
set drainstripe(b) 1
set switches {}
foreach {row col side name gap} $units {
    if {![string match u* $name]} continue
    set suffix [string range $name 2 end]
    set bit [string index $suffix 0]
    set s [expr {$side eq "p" ? -1 : 1}]
    set x [expr {$s * $devx($bit)}]
    set y [tracky $gap [expr {($ntrack - 1) / 2.0}]]
    set inst Xs$side$suffix
    foreach half {a b} dx [list -$halfx $halfx] {
        fet $inst$half sw [expr {$x + $dx}] $y n
    }
    set switch($inst) [dict create x $x gap $gap bit $bit side $side node $nodeprefix($side)$suffix]
    lappend switches $inst
}

# GAP TRACKS
# Each net has its own track in a gap, from north to south the P node, inn, inp and the
# N node, so that a switched node never runs beside its own side's virtual ground.
# A node track spans the x of everything that lands on it. inp and inn run from spine to
# spine, so that the other side's virtual ground lies between a node track and its own
# over the whole length.
foreach {row col side name gap} $units {
    set x [colx $col]
    if {$name eq "dummy"} continue
    set tx [expr {$x + ($gap == $row ? $tabdrop : $tabrise)}]
    if {[string match u* $name]} {
        set net $nodeprefix($side)[string range $name 2 end]
    } else {
        set net $fixnet($side)
    }
    reach $gap $net $tx
    dict set tab($name) x $tx
    dict set tab($name) net $net
}
foreach inst $switches {
    dict with switch($inst) {
        foreach half {a b} {
            reach $gap $node [stripe $inst$half $drainstripe($half)]
            reach $gap $fixnet($side) [stripe $inst$half [expr {1 - $drainstripe($half)}]]
        }
    }
}
for {set gap 0} {$gap < $nrow} {incr gap} {
    foreach side {p n} {
        if {[info exists span($gap,$fixnet($side))]} {
            reach $gap $fixnet($side) -$spinex
            reach $gap $fixnet($side) $spinex
        }
    }
    foreach net [lsort [array names span $gap,*]] {
        set net [lindex [split $net ,] 1]
        set k [dict get {mp 0 inn 1 inp 2 mn 3} [string range $net 0 [expr {[string match m* $net] ? 1 : 2}]]]
        set y [tracky $gap $k]
        set track($gap,$net) $y
        lassign $span($gap,$net) a b
        hwire m2 $y $a $b
    }
}

# Bottom-plate tabs down or up to their tracks
foreach {row col side name gap} $units {
    if {$name eq "dummy"} continue
    set x [dict get $tab($name) x]
    set y $track($gap,[dict get $tab($name) net])
    set edge [expr {[rowy $row] + ($gap == $row ? -$hy : $hy)}]
    vwire m3 $x $edge $y
    via 2 $x $y
}

# Switch drains to the node track, sources to inp or inn, gates up to the trim lines
foreach inst $switches {
    dict with switch($inst) {
        set yd $track($gap,$node)
        set ys $track($gap,$fixnet($side))
        foreach half {a b} {
            set drain $drainstripe($half)
            via 1 [stripe $inst$half $drain] $yd
            via 1 [stripe $inst$half [expr {1 - $drain}]] $ys
        }
        set yg [gatestrap ${inst}a "" [expr {[dv ${inst}b x] + 0.2}]]
        stack $x $yg 1 3
    }
}

# Spines joining each side's inp or inn tracks
set ylow [tracky 1 [expr {$ntrack - 1}]]
set yhigh [tracky [expr {$nrow - 1}] 0]
foreach side {p n} s {-1 1} {
    set x [expr {$s * $spinex}]
    vwire m3 $x $ylow $yhigh 0.8
    for {set gap 0} {$gap < $nrow} {incr gap} {
        if {[info exists track($gap,$fixnet($side))]} {via 2 $x $track($gap,$fixnet($side))}
    }
}

# TOP PLATES
# Column risers on metal4, P columns to the v1n line north of the array, N columns to
# the v1p line south of it. The dummies join their column's riser with both plates.
set ynorth [expr {[rowy [expr {$nrow - 1}]] + $hy + 1.5}]
set ysouth [expr {[rowy 0] - $hy - 1.5}]
for {set col 0} {$col < $ncol} {incr col} {
    set x [expr {[colx $col] + $riser}]
    set y [expr {[lindex $colside $col] eq "p" ? $ynorth : $ysouth}]
    vwire m4 $x [rowy 0] $y 1.2
    vwire m4 $x [rowy 0] [rowy [expr {$nrow - 1}]] 1.2
}
hwire m4 $ynorth [expr {[colx 0] + $riser}] [expr {[colx 3] + $riser}] 1.2
hwire m4 $ysouth [expr {[colx 1] + $riser}] [expr {[colx 2] + $riser}] 1.2
foreach {row col side name gap} $units {
    if {$name ne "dummy"} continue
    set x [expr {[colx $col] + $riser}]
    set edge [expr {[rowy $row] - $hy}]
    vwire m3 $x $edge [expr {$edge - 0.6}]
    via 3 $x [expr {$edge - 0.6}]
    vwire m4 $x [expr {$edge - 0.6}] [rowy $row] 1.2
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

# SUBSTRATE RING
set xring [expr {$spinex + 2.0}]
set yring0 [expr {$ytrim(2) - 1.2}]
set yring1 [expr {$ynorth + 1.5}]
ring p -$xring $yring0 $xring $yring1

# PORTS AND NET LABELS
foreach {name layer x y} [list \
        v1p m4 0 $ysouth \
        v1n m4 0 $ynorth \
        inp m3 -$spinex [rowy 5] \
        inn m3 $spinex [rowy 5] \
        trim0 m2 0 $ytrim(0) \
        trim1 m2 0 $ytrim(1) \
        trim2 m2 0 $ytrim(2) \
        vss m1 0 $yring0] {
    pin $name $layer $x $y
    port make
}
foreach inst $switches {
    set gap [dict get $switch($inst) gap]
    set net [dict get $switch($inst) node]
    lassign $span($gap,$net) a b
    pin $net m2 [expr {($a + $b) / 2.0}] $track($gap,$net)
}

finish c1bank 19700
