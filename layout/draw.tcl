# Drawing helpers that every layout script sources: boxes, wires, vias, pins, the kit's
# transistor, resistor and MIM generators, guard rings, and the start and end of a cell.
# Nothing here places or routes: each script gives its own positions.

# Opens cell NAME in build/layout. Only this cell's own files are removed first.
proc begin {name} {
    set out [file join [file dirname [file dirname [file normalize [info script]]]] build layout]
    file mkdir $out
    cd $out
    foreach old [list $name.mag $name.gds] {file delete -force $old}
    drc off
    load $name -silent
    box values 0 0 0 0
}

# Prints the cell's size against its area budget, writes its GDS, and fails over budget
proc finish {name budget} {
    select top cell
    set bbox [box values]
    set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}]
    set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]
    set area [expr {$width * $height}]
    puts [format "%s: %.1f x %.1f um, %.0f um2 of a %.0f um2 budget" $name $width $height $area $budget]
    gds write $name.gds
    if {$area > $budget} {
        puts "$name: over its area budget"
        exit 1
    }
}

proc grid {v} {expr {round($v * 200.0) / 200.0}}

proc setbox {x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.5}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.5}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via {level x y} {
    set half [dict get {0 0.085 1 0.13 2 0.14 3 0.16} $level]
    setbox [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    switch $level {
        0 {sky130::mcon_draw}
        1 {sky130::via1_draw}
        2 {sky130::via2_draw}
        3 {sky130::via3_draw}
    }
}

# Vias from metal a up to metal b, stepped 0.6 um to the north so that no two cuts stack
proc stack {x y a b {dy 0.6}} {
    for {set level $a} {$level < $b} {incr level} {
        set yy [expr {$y + ($level - $a) * $dy}]
        via $level $x $yy
        if {$level + 1 < $b} {
            vwire m[expr {$level + 1}] $x $yy [expr {$yy + $dy}] 0.4
        }
    }
}

proc pin {name layer x y} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# TRANSISTORS
# Gencells are centred on their origin. Stripe k of a device is its drain for even k and its source for odd k.

proc fet {inst kind x y gate {w ""} {nfingers ""}} {
    lassign $::fet($kind) model total l nf units
    if {$nfingers ne ""} {set nf $nfingers}
    if {$w eq ""} {set w [expr {double($total) / ($nf * $units)}]}
    set topc [expr {$gate eq "n"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf \
        guard 0 topc $topc botc [expr {!$topc}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $inst
    set gpc [expr {[string index $model 0] eq "p" ? 0.32 : 0.275}]
    set ::dev($inst) [dict create x $x y $y w $w l $l nf $nf p [pitch $l] gate $gate gpc $gpc]
    return $inst
}

# Finger pitch: the kit spaces the contacts 0.48 um apart at L = 0.15, and L + 0.29 above it
proc pitch {l} {expr {max($l + 0.29, 0.48)}}

proc dv {inst key} {dict get $::dev($inst) $key}

proc width {kind} {
    lassign $::fet($kind) model total l nf units
    expr {$nf * [pitch $l] + 0.29}
}

proc stripe {inst k} {
    expr {[dv $inst x] + ($k - [dv $inst nf] / 2.0) * [dv $inst p]}
}

proc stripes {inst which} {
    set list {}
    for {set k [expr {$which eq "d" ? 0 : 1}]} {$k <= [dv $inst nf]} {incr k 2} {
        lappend list [stripe $inst $k]
    }
    return $list
}

proc edge {inst side} {
    set y [dv $inst y]
    set h [expr {[dv $inst w] / 2.0}]
    expr {$side eq "n" ? $y + $h : $y - $h}
}

# Centre of the gate strap, which is 0.5 um of metal1 over the poly contacts
proc gatey {inst} {
    set s [expr {[dv $inst gate] eq "n" ? 1 : -1}]
    expr {[dv $inst y] + $s * ([dv $inst w] / 2.0 + [dv $inst gpc] + 0.135)}
}

proc gatestrap {inst {x1 ""} {x2 ""}} {
    set nf [dv $inst nf]
    set p [dv $inst p]
    set hw [expr {max([dv $inst l] / 2.0 - 0.02, 0.145)}]
    if {$x1 eq ""} {set x1 [expr {[dv $inst x] - ($nf - 1) * $p / 2.0 - $hw}]}
    if {$x2 eq ""} {set x2 [expr {[dv $inst x] + ($nf - 1) * $p / 2.0 + $hw}]}
    set y [gatey $inst]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    return $y
}

# Via1 on every drain or source stripe at height y, joined by a metal2 strap
proc sdstrap {inst which y {h 0.8} {x1 ""} {x2 ""}} {
    set xs [stripes $inst $which]
    if {$x1 eq ""} {set x1 [expr {[lindex $xs 0] - 0.2}]}
    if {$x2 eq ""} {set x2 [expr {[lindex $xs end] + 0.2}]}
    rect m2 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
    foreach x $xs {via 1 $x $y}
}

# Metal1 from the end of every drain or source stripe to height y
proc sdext {inst which y} {
    set side [expr {$y > [dv $inst y] ? "n" : "s"}]
    set e [edge $inst $side]
    foreach x [stripes $inst $which] {
        rect m1 [expr {$x - 0.115}] $e [expr {$x + 0.115}] $y
    }
}

# Centres of a row of widths separated by gap, centred on x0
proc rowx {widths gap {x0 0}} {
    set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $widths] - 1)}]
    set x [expr {$x0 - $total / 2.0}]
    set list {}
    foreach w $widths {
        lappend list [expr {$x + $w / 2.0}]
        set x [expr {$x + $w + $gap}]
    }
    return $list
}

# GUARD RINGS
# The box is the centre line of the ring. Metal1 is added on the listed sides.

proc ring {kind x1 y1 x2 y2 {sides {n s e w}}} {
    setbox $x1 $y1 $x2 $y2
    if {$kind eq "p"} {sky130::subconn_guard_draw} else {sky130::nwell_draw}
    foreach side $sides {
        switch $side {
            n {set b [list [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]]}
            s {set b [list [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]]}
            e {set b [list [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]]}
            w {set b [list [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]]}
        }
        setbox {*}$b
        sky130::mcon_draw
        lassign $b a b c d
        if {$side in {n s}} {
            rect m1 $x1 [expr {($b + $d) / 2 - 0.25}] $x2 [expr {($b + $d) / 2 + 0.25}]
        } else {
            rect m1 [expr {($a + $c) / 2 - 0.25}] $y1 [expr {($a + $c) / 2 + 0.25}] $y2
        }
    }
}

# RESISTORS AND CAPACITORS
# The generators place a snake's ends differently for each width. Per width: half the
# segment pitch, the end's reach beyond half a segment, the length that the extraction
# adds at the ends and at each bend, and the guard ring's distance from the outer segment.
# The segment length is set from the total that LVS and the benches see. The 0p69 figures
# hold for an odd number of segments only.
set snake(0p35) {0.415 -1.08 -4.16 0.13 0.74}
set snake(0p69) {0.585 1.6 1.2 -0.21 0.91}

proc resistor {inst kind x y {orient 0}} {
    lassign $::res($kind) type total nx
    if {$nx > 1} {
        lassign $::snake($type) halfpitch endreach endgain bendgain ringgap
        set l [expr {round(($total - $endgain - $bendgain * ($nx - 1)) / $nx * 100) / 100.0}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$type l $l nx $nx snake 1 guard 1 viagl 100 viagr 100]
        set reach [expr {$l / 2.0 + $endreach}]
        set side [expr {($nx - 1) * $halfpitch + $ringgap}]
    } else {
        set halfpitch 0
        set l $total
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$type l $l guard 1 viagl 100 viagr 100]
        set reach [expr {$l / 2.0 + 1.0}]
        set side [expr {$type eq "5p73" ? 3.43 : 0.74}]
    }
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    identify $inst
    set sx [expr {$orient in {180 h} ? -1 : 1}]
    set sy [expr {$orient in {180 v} ? -1 : 1}]
    set xa [expr {$x - $sx * ($nx - 1) * $halfpitch}]
    set xb [expr {$x + $sx * ($nx - 1) * $halfpitch}]
    set ya [expr {$y - $sy * $reach}]
    set yb [expr {$nx % 2 ? $y + $sy * $reach : $ya}]
    set contact [expr {$type eq "0p35" || $nx > 1}]
    set ::dev($inst) [dict create a [list $xa $ya] b [list $xb $yb] type $type x $x y $y side $side contact $contact]
}

# Terminal of a resistor on metal1. Snake ends and every 0p35 end are local interconnect only.
proc rterm {inst end} {
    lassign [dict get $::dev($inst) $end] x y
    if {[dict get $::dev($inst) contact]} {via 0 $x $y}
    return [list $x $y]
}

proc mim {inst a x y {flip 0}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $a l $a]
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    }
    identify $inst
    set s [expr {$flip ? -1 : 1}]
    set t1 [expr {$x - $s * ($a / 2.0 + 0.535)}]
    set t2 [expr {$x + $s * ($a / 2.0 - 0.925)}]
    set ::dev($inst) [dict create x $x y $y a $a top [list [expr {min($t1, $t2)}] [expr {max($t1, $t2)}]] \
        half [expr {$a / 2.0 + 0.93}] tophalf [expr {$a / 2.0 - 0.195}]]
}

proc mimside {a} {expr {$a + 1.86}}

# Two rows of nx plates of side a on the given pitches, centred on x = 0 and on yarray.
# The top plates join on metal4 along yarray between the rows, and the bottom plates on
# metal3 bridges between neighbours and at both ends between the rows.
proc mimrows {prefix a nx pitchx pitchy yarray} {
    set arrayhalf [expr {(($nx - 1) * $pitchx + [mimside $a]) / 2.0}]
    foreach j {0 1} {
        for {set i 0} {$i < $nx} {incr i} {
            set px [expr {($i - ($nx - 1) / 2.0) * $pitchx}]
            set py [expr {$yarray + ($j - 0.5) * $pitchy}]
            mim ${prefix}_${i}_$j $a $px $py
            lassign [dict get $::dev(${prefix}_${i}_$j) top] t1 t2
            set tx [expr {($t1 + $t2) / 2.0}]
            set ty [expr {$j == 0 ? $py + $a / 2.0 - 0.3 : $py - $a / 2.0 + 0.3}]
            vwire m4 $tx $ty $yarray 0.6
            if {$i > 0} {
                vwire m3 [expr {$px - $pitchx / 2.0}] [expr {$py - 2.0}] [expr {$py + 2.0}] 1.6
            }
        }
        if {$j > 0} {
            set bx [expr {-$arrayhalf + 2.0}]
            vwire m3 $bx [expr {$py - $pitchy + $a / 2.0}] [expr {$py - $a / 2.0}] 1.6
            vwire m3 [expr {-$bx}] [expr {$py - $pitchy + $a / 2.0}] [expr {$py - $a / 2.0}] 1.6
        }
    }
}

# Span of the x that land on the track of a net in a gap between array rows, kept in the
# global array span(GAP,NET) for the track that is drawn afterwards
proc reach {gap net x} {
    global span
    if {![info exists span($gap,$net)]} {set span($gap,$net) [list $x $x]}
    lassign $span($gap,$net) a b
    set span($gap,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
