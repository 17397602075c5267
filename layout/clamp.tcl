source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin clamp

# DEVICE SIZES
# The clamp units keep one finger, because at L = 0.15 the generator puts the gate contact
# of every second finger on the far side.
#              model          W    L    nf units
set fet(clamp) {nfet_01v8_lvt 40   0.15 1  4}
set fet(catch) {nfet_01v8_lvt 20   0.5  2  2}
set fet(hold)  {nfet_01v8     4    0.15 1  1}
set diode 2.0

# Each half, from the centre out: its own clamp unit (diode-connected to its input), two of
# the other way, its own again, two catch units and the hold. The west half carries inp and
# the east half inn, so ABBA BAAB along the row puts both ways on one centroid.
set half  {own other other own catch catch hold}
set gaps  {0.8 0.8 0.8 1.0 0.8 0.8 0}
set centregap 3.0
set yrow 0.0
set ytop [expr {$yrow + 1.2}]
set ybot [expr {$yrow - 1.2}]

# Planned from the row above: 7 units and gaps of each half, a ring and a 4.4 um diode
# column at each end, 42 um wide, and 16 um tall from the 10 um clamp units, their gate
# lines and the ring. 20% is added for clearances.
set budget 800

# NMOS ROW

set xo [expr {$centregap / 2.0}]
set units {}
foreach kind $half gap $gaps i [lsearch -all $half *] {
    set kk [expr {$kind in {own other} ? "clamp" : $kind}]
    set w [width $kk]
    set ux [expr {$xo + $w / 2.0}]
    foreach side {p n} s {-1 1} {
        fet u${side}_$i $kk [expr {$s * $ux}] $yrow n
        dict set ::dev(u${side}_$i) role $kind
        dict set ::dev(u${side}_$i) side $side
    }
    set xo [expr {$xo + $w + $gap}]
}
set rowhalf $xo
set ringx [expr {$rowhalf + 1.2}]
set ygate [gatey up_0]
set yline(vcatch) [expr {$ygate + 1.6}]
set yline(pd) [expr {$ygate + 2.45}]
set yline(vdd) [expr {$ygate + 3.3}]
set ynb [expr {$yrow - [dv up_0 w] / 2.0 - 1.0}]
set ynr [expr {$ygate + 0.9}]
set xd [expr {$ringx + 3.0}]
set xvt [expr {$rowhalf + 0.6}]

foreach side {p n} s {-1 1} {
    set own [expr {$side eq "p" ? "inp" : "inn"}]
    set xin [expr {$s * $centregap / 2.0 - $s * 0.4}]
    set clampunits {}

    foreach i {0 1 2 3 4 5 6} {
        set inst u${side}_$i
        set role [dict get $::dev($inst) role]
        set x [dv $inst x]

        # A one-finger unit is mirrored by exchanging its drain and source
        set dxs [stripes $inst d]
        set sxs [stripes $inst s]
        if {[dv $inst nf] == 1 && $s > 0} {lassign [list $sxs $dxs] dxs sxs}

        switch $role {
            own {
                # drains and gate to the own strap, source to the other
                foreach xx $dxs {via 1 $xx $ytop}
                foreach xx $sxs {via 1 $xx $ybot}
                set ygate [gatestrap $inst]
                via 1 $x $ygate
                vwire m2 $x $ygate $ytop 0.4
                lappend clampunits $inst
            }
            other {
                # drains and gate to the other strap, over the own strap on metal3
                foreach xx $dxs {via 1 $xx $ybot}
                foreach xx $sxs {via 1 $xx $ytop}
                set ygate [gatestrap $inst]
                stack $x $ygate 1 3
                vwire m3 $x [expr {$ygate + 0.6}] $ybot
                via 2 $x $ybot
                lappend clampunits $inst
            }
            catch {
                foreach xx [stripes $inst s] {via 1 $xx $ytop}
                foreach xx [stripes $inst d] {via 1 $xx $ybot}
                set yg [gatestrap $inst]
                vwire m1 $x $yg $yline(vcatch) 0.3
                via 1 $x $yline(vcatch)
            }
            hold {
                set xsource [lindex $sxs 0]
                via 1 [lindex $dxs 0] $ytop
                rect m1 [expr {$xsource - 0.115}] [edge $inst s] [expr {$xsource + 0.115}] $ynb
                set yg [gatestrap $inst]
                vwire m1 $x $yg $yline(pd) 0.3
                via 1 $x $yline(pd)
            }
        }
    }

    # Own strap from the centre gap to the diode column, other strap over the clamp units,
    # vdd strap under the catch units out to its riser
    set xlast [expr {[dv [lindex $clampunits end] x] + $s * [width clamp] / 2.0}]
    hwire m2 $ytop $xin [expr {$s * $xd}] 0.8
    hwire m2 $ybot $xin $xlast 0.8
    hwire m2 $ybot [expr {[dv u${side}_4 x] - $s * [width catch] / 2.0}] [expr {$s * $xvt}] 0.8
    vwire m3 [expr {$s * $xvt}] $ybot $yline(vdd)
    via 2 [expr {$s * $xvt}] $ybot
    via 2 [expr {$s * $xvt}] $yline(vdd)
}

# Centre crossover: inp leaves the west own strap on metal3 for the east other strap,
# inn jogs on metal2 from the west other strap to the east own strap
set xc [expr {$centregap / 2.0 - 0.4}]
via 2 -$xc $ytop
vwire m3 -$xc $ytop $yrow
hwire m3 $yrow -$xc $xc
vwire m3 $xc $yrow $ybot
via 2 $xc $ybot
set xj [expr {$xc - 1.1}]
hwire m2 $ybot -$xc $xj 0.8
vwire m2 $xj $ybot $ytop 0.4
hwire m2 $ytop $xj $xc 0.8

foreach net {vcatch pd} {
    hwire m2 $yline($net) -$rowhalf $rowhalf
}
hwire m2 $yline(vdd) [expr {-$xd - 1.0}] [expr {$xd + 1.0}]
ring p -$ringx $ynb $ringx $ynr s

# RAIL BACKSTOP DIODES
# Each pd2nw brings its own well, whose tap ring is wired to vdd here, and its own
# substrate ring. Each pw2nd sits in the substrate under it.

foreach side {p n} s {-1 1} {
    set x [expr {$s * $xd}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__diode_pd2nw_05v5 w $diode l $diode]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $ytop]um
    identify bp$side
    set ydn [expr {$ytop - 4.4}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__diode_pw2nd_05v5 w $diode l $diode]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $ydn]um
    identify bn$side

    via 1 $x $ytop
    vwire m1 $x $ytop $ydn 0.5
    set yw [expr {$ytop + $diode / 2.0 + 0.425}]
    setbox [expr {$x - 1.0}] [expr {$yw - 0.085}] [expr {$x + 1.0}] [expr {$yw + 0.085}]
    sky130::mcon_draw
    rect m1 [expr {$x - 1.0}] [expr {$yw - 0.25}] [expr {$x + 1.0}] [expr {$yw + 0.25}]
    vwire m1 $x $yw $yline(vdd) 0.5
    via 1 $x $yline(vdd)
}

# PORTS AND NET LABELS

set xpin [expr {$ringx + 0.8}]
foreach {name layer x y} [list \
        inp m2 -$xpin $ytop \
        inn m2 $xpin $ytop \
        vcatch m2 0 $yline(vcatch) \
        pd m2 0 $yline(pd) \
        vdd m2 0 $yline(vdd) \
        vss m1 0 $ynb] {
    pin $name $layer $x $y
    port make
}

finish clamp $budget
