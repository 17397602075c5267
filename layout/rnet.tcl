source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ARGUMENTS
# Given as key=value after the script's name, for example
#   magic -dnull -noconsole -rcfile $MAGICRC ../../layout/rnet.tcl cell=rnet_a r2=5 rq=9 r2b=2 rqb=15
# Unit counts per side, and the area budget in um2. The defaults draw rnet as in
# cells/rnet.spice.
#
# Area budget: 118 unit slots (112 units and six dummies) in rows of at most 42 at a
# 1.89 um pitch make an 82 um wide array, and three 6.8 um rows with four bus channels
# make it 40 um tall. Thirteen metal3 columns and the switch wells add 30 um of width,
# so about 4,500 um2 is drawn, and the budget leaves 10% on top.
array set arg {cell rnet rfb 17 r2 6 rq 11 r2b 3 rqb 17 budget 5000}
foreach item [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end] {
    lassign [split $item =] key value
    if {![info exists arg($key)] || $value eq ""} {
        puts "rnet.tcl: unknown argument $item"
        exit 1
    }
    set arg($key) $value
}
begin $arg(cell)

# UNIT AND SWITCHES
set unitl 1.35
set pitch [expr {1.41 + 0.48}]  ;# width and the kit's spacing of high-po units
set ringgap 1.27                ;# end unit centre to guard ring centre
#              model          W   L     nf  units
set fet(s2r)  {nfet_01v8_lvt 60  0.15  12  1}
set fet(sqb)  {nfet_01v8_lvt 10  0.15  2   1}

# Net pairs, P side first
set other [dict create outn outp inp inn v1p v1n yp yn r2bp r2bn rqbp rqbn]

# ROWS
# Each group is one resistor of both sides: name, units, P start net, P end net, and the
# side (b or t) of its first terminal. R2 is drawn from its Y end so that it shares
# the yp tap with Rq. Branches come last in their rows, next to their switches.
set rows [list \
    [list [list rq $arg(rq) outn yp b] [list r2 $arg(r2) yp v1p t]] \
    [list [list rfb $arg(rfb) outn inp b] [list r2b $arg(r2b) v1p r2bp b]] \
    [list [list rqb $arg(rqb) outn rqbp b]]]
set switches {r2b {s2r r2bp yp} rqb {sqb rqbp yp}}

# Terminal spans and link lanes, relative to the row centre
set tlow [expr {$unitl / 2.0 - 0.055}]
set thigh [expr {$unitl / 2.0 + 2.05}]
set lane(t,p) [expr {$tlow + 0.38}]
set lane(t,n) [expr {$thigh - 0.375}]
set lane(b,p) [expr {-$lane(t,n)}]
set lane(b,n) [expr {-$lane(t,p)}]
set ringhalf [expr {$unitl / 2.0 + 2.645}]
set ringout [expr {$ringhalf + 0.085}]

# Slots: dummy, then P and N units alternating, then dummy. All rows start at x = 0.
set nslots {}
set links {}
set taps {}
foreach row $rows r [lsearch -all $rows *] {
    set slot 1
    foreach group $row {
        lassign $group name count pstart pend first
        foreach side {p n} offset {0 1} {
            set start [expr {$side eq "p" ? $pstart : [dict get $other $pstart]}]
            set end [expr {$side eq "p" ? $pend : [dict get $other $pend]}]
            set enter $first
            for {set k 0} {$k < $count} {incr k} {
                set exit [expr {$enter eq "b" ? "t" : "b"}]
                set s [expr {$slot + 2 * $k + $offset}]
                if {$k == 0} {lappend taps [list $start $r $s $enter]}
                if {$k == $count - 1} {
                    lappend taps [list $end $r $s $exit]
                } else {
                    lappend links [list $r $s [expr {$s + 2}] $exit $side]
                }
                set enter $exit
            }
        }
        set rowof($name) $r
        incr slot [expr {2 * $count}]
    }
    lappend nslots [expr {$slot + 1}]
}
set nmax [tcl::mathfunc::max {*}$nslots]
proc slotx {s} {expr {$s * $::pitch}}

# Channel c lies below row c. Each net tapped in a channel gets its own metal2 bus.
set nchannels [expr {[llength $rows] + 1}]
for {set c 0} {$c < $nchannels} {incr c} {set busnets($c) {}}
foreach tap $taps {
    lassign $tap net r s side
    set c [expr {$side eq "t" ? $r + 1 : $r}]
    if {$net ni $busnets($c)} {lappend busnets($c) $net}
}

# Row and bus heights, bottom up
set y 0.0
for {set c 0} {$c < $nchannels} {incr c} {
    set k 0
    foreach net $busnets($c) {
        set bus($c,$net) [expr {$y + 0.9 + 0.8 * $k}]
        incr k
    }
    set y [expr {$y + max(1.0, 0.8 * ($k + 1) + 0.2)}]
    if {$c < [llength $rows]} {
        set yrow($c) [expr {$y + $ringout}]
        set y [expr {$y + 2 * $ringout}]
    }
}
set ytop $y

# RESISTOR ROWS
# One PCell per row with its own guard ring, metal1 on the ring's west and east sides

foreach row $rows r [lsearch -all $rows *] {
    set n [lindex $nslots $r]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l $unitl nx $n \
        guard 1 viagl 100 viagr 100]
    set xc [expr {($n - 1) * $pitch / 2.0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $xc]um [grid $yrow($r)]um
    identify row$r
    set ringw($r) -$ringgap
    set ringe($r) [expr {($n - 1) * $pitch + $ringgap}]

    # Dummies: both ends on the ring
    foreach s [list 0 [expr {$n - 1}]] edge [list $ringw($r) $ringe($r)] {
        foreach sign {1 -1} {
            set ya [expr {$yrow($r) + $sign * $tlow}]
            set yb [expr {$yrow($r) + $sign * $thigh}]
            rect m1 [slotx $s] $ya $edge $yb
        }
    }
}

# Series links on metal2 over the terminals. The P and N chains use the inner and outer
# lanes at opposite ends, so that both chains see the same wiring.
foreach link $links {
    lassign $link r s1 s2 side chain
    set yl [expr {$yrow($r) + $lane($side,$chain)}]
    hwire m2 $yl [slotx $s1] [slotx $s2] 0.3
    via 1 [slotx $s1] $yl
    via 1 [slotx $s2] $yl
}

# Chain ends: a metal1 riser from the terminal to the net's bus. Risers from the row
# below a channel sit east of the unit centre and those from the row above sit west.
foreach tap $taps {
    lassign $tap net r s side
    set c [expr {$side eq "t" ? $r + 1 : $r}]
    set sign [expr {$side eq "t" ? 1 : -1}]
    set x [expr {[slotx $s] + $sign * 0.4}]
    set yb $bus($c,$net)
    vwire m1 $x [expr {$yrow($r) + $sign * ($tlow + $thigh) / 2.0}] $yb 0.3
    via 1 $x $yb
    lappend busx($c,$net) $x
}

# METAL3 COLUMNS
# Ports leave on columns west of the array, the Y side and the branch nets east of it

set arraye [expr {($nmax - 1) * $pitch + $ringgap}]
set xcol {}
set k 0
foreach net {outn outp inp inn v1p v1n} {
    dict set xcol $net [expr {-$ringgap - 1.6 - $k * 1.0}]
    incr k
}
set k 0
foreach net {yp yn r2bp r2bn rqbp rqbn range} {
    dict set xcol $net [expr {$arraye + 1.6 + $k * 1.0}]
    incr k
}
set xeast [expr {[dict get $xcol range] + 1.5}]
foreach net [dict keys $xcol] {set coly($net) {}}

# Buses run from their risers to their columns
for {set c 0} {$c < $nchannels} {incr c} {
    foreach net $busnets($c) {
        set xs [concat $busx($c,$net) [dict get $xcol $net]]
        hwire m2 $bus($c,$net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.4
        via 2 [dict get $xcol $net] $bus($c,$net)
        lappend coly($net) $bus($c,$net)
    }
}

# RANGE SWITCHES
# A P and N pair east of its branch's row, drains and sources on metal2 straps that run
# west to the columns. Each pair has its own p-tap ring.
# At L = 0.15 the kit spreads the fingers to a 0.48 um pitch and puts the gate contacts
# of alternate fingers at opposite ends, so each gate gets straps at both ends joined
# on its west side.

foreach {branch spec} $switches {
    lassign $spec kind dnet snet
    lassign $fet($kind) model total l nf units
    set wf [expr {double($total) / ($nf * $units)}]
    set wd [width $kind]
    set r $rowof($branch)
    set y0 $yrow($r)
    set xp [expr {$xeast + 1.8 + $wd / 2.0}]
    set xn [expr {$xp + $wd + 1.0}]
    foreach inst [list sw${branch}p sw${branch}n] x [list $xp $xn] {
        fet $inst $kind $x $y0 n
    }
    set h [expr {$wf / 2.0}]
    set straps [list \
        sw${branch}p d $dnet [expr {$y0 + 0.7 * $h}] \
        sw${branch}n d [dict get $other $dnet] [expr {$y0 + 0.25 * $h}] \
        sw${branch}p s $snet [expr {$y0 - 0.25 * $h}] \
        sw${branch}n s [dict get $other $snet] [expr {$y0 - 0.7 * $h}]]
    foreach {inst which net ys} $straps {
        sdstrap $inst $which $ys 0.4 [dict get $xcol $net]
        via 2 [dict get $xcol $net] $ys
        lappend coly($net) $ys
    }

    # Gates
    set yg [expr {$y0 + $h + 0.275}]
    set xg [expr {[stripe sw${branch}p 0] - 0.5}]
    foreach inst [list sw${branch}p sw${branch}n] {
        set xw [expr {[stripe $inst 0] - 0.5}]
        set xe [expr {[stripe $inst $nf] - [dv $inst p] / 2.0 + 0.145}]
        foreach sign {1 -1} {
            rect m1 [expr {$xw - 0.15}] [expr {$y0 + $sign * ($h + 0.16)}] $xe [expr {$y0 + $sign * ($h + 0.39)}]
        }
        vwire m1 $xw [expr {$y0 - $h - 0.275}] $yg 0.3
    }
    hwire m1 $yg $xg [stripe sw${branch}n 0] 0.23
    set xr [dict get $xcol range]
    via 1 $xg $yg
    hwire m2 $yg $xr $xg 0.4
    via 2 $xr $yg
    lappend coly(range) $yg

    # Body ring, tied to the row's ring on metal1
    set xr2 [expr {$xn + $wd / 2.0 + 1.0}]
    ring p $xeast [expr {$y0 - $h - 1.4}] $xr2 [expr {$y0 + $h + 1.4}]
    hwire m1 $y0 $ringe($r) $xeast 0.5
}

# Port columns span the whole height, so that the level above can reach them from either edge
foreach net {outn outp inp inn v1p v1n yp yn range} {lappend coly($net) 0.5 [expr {$ytop - 0.5}]}
foreach net [dict keys $xcol] {
    set ys $coly($net)
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    vwire m3 [dict get $xcol $net] $y1 $y2 0.4
    set ycol($net) [expr {($y1 + $y2) / 2.0}]
}

# vss: the west sides of the row rings joined on metal1
set nrows [llength $rows]
vwire m1 -$ringgap $yrow(0) $yrow([expr {$nrows - 1}]) 0.3

# PORTS AND NET LABELS

foreach net {inp inn outp outn v1p v1n yp yn range} {
    pin $net m3 [dict get $xcol $net] $ycol($net)
    port make
}
pin vss m1 -$ringgap $yrow(0)
port make
foreach net {r2bp r2bn rqbp rqbn} {
    pin $net m3 [dict get $xcol $net] $ycol($net)
}

finish $arg(cell) $arg(budget)
