source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin bias

# DEVICE SIZES
# The input diode and both sinks are drawn as 2/2 units: four for the diode, two per sink.
#                 model      W   L    nf units
set fet(unit)     {nfet_01v8 16  2    1  8}
set fet(pulldown) {nfet_01v8 1   0.15 1  1}
set fet(header)   {pfet_01v8 20  0.5  4  1}

# Poly resistors: total length as extracted, number of snake segments
set res(sink)  {0p35 107   8}
set res(top)   {0p69 60.2  5}
set res(mid)   {0p69 23.26 3}
set res(base)  {0p69 72    5}

set cap(decouple) 22.21

# Planned from the decoupling array, two rows of two 24.1 um plates (49.3 um square), with
# the sink row (8 um) and the resistor row (22 um) above it on the array's width:
# 49.3 x 82 um, and 20% for clearances.
set budget 4800

# SINK ROW
# Dummies at the ends, then sink 1, diode, sink 2, diode, diode, sink 2, diode, sink 1,
# so that both sinks share the diode's centroid. The power-down pull-down closes the row.

set order {D A d B d d B d A D}
set widths {}
foreach u $order {lappend widths [width unit]}
set unitx [rowx $widths 0.8]
set y0 0.0
set i 0
foreach u $order x $unitx {
    fet n_$i unit $x $y0 n
    dict set ::dev(n_$i) unit $u
    incr i
}
set units [lsearch -all -inline [array names ::dev] n_*]
set xpo [expr {[lindex $unitx end] + ([width unit] + [width pulldown]) / 2.0 + 0.8}]
fet po pulldown $xpo $y0 n

set ygate [gatey n_0]
set yline(ibias) [expr {$ygate + 0.9}]
set yline(sinkg) [expr {$ygate + 1.75}]
set yline(pd) [expr {$ygate + 2.6}]
set ynb [expr {$y0 - [dv n_0 w] / 2.0 - 1.0}]
set ynr [expr {$yline(pd) + 0.8}]
set ringx [expr {$xpo + [width pulldown] / 2.0 + 1.0}]
set ringw [expr {[lindex $unitx 0] - [width unit] / 2.0 - 1.0}]
set ybias(A) [expr {$y0 + 0.45}]
set ybias(B) [expr {$y0 - 0.45}]

foreach inst $units {
    set u [dict get $::dev($inst) unit]
    set x [dv $inst x]
    sdext $inst s $ynb
    if {$u in {D d}} {
        # drain up to its own gate strap, from the unit's centre because the generator
        # shifts a short unit's diffusion away from its gate contact
        set xd [stripe $inst 0]
        set yg [gatestrap $inst [expr {$xd - 0.115}]]
        rect m1 [expr {$xd - 0.115}] [dv $inst y] $x [expr {$yg + 0.25}]
    } else {
        set yg [gatestrap $inst]
        via 1 [stripe $inst 0] $ybias($u)
    }
    switch $u {
        D {sdext $inst d $ynb}
        d {
            vwire m1 $x $yg $yline(ibias) 0.3
            via 1 $x $yline(ibias)
        }
        default {
            vwire m1 $x $yg $yline(sinkg) 0.3
            via 1 $x $yline(sinkg)
        }
    }
}

# Pull-down: drain to sinkg over the lines on metal3, gate to the pd line
sdext po s $ynb
set xpd [stripe po 0]
stack $xpd [expr {$y0 - 0.2}] 1 3
vwire m3 $xpd [expr {$y0 + 0.4}] $yline(sinkg)
via 2 $xpd $yline(sinkg)
set yg [gatestrap po]
vwire m1 $xpo $yg $yline(pd) 0.3
via 1 $xpo $yline(pd)

# Sink drains leave the ring to the west
set xout [expr {$ringw - 2.0}]
set last(A) [stripe n_8 0]
set last(B) [stripe n_6 0]
foreach u {A B} {
    hwire m2 $ybias($u) $xout [expr {$last($u) + 0.2}] 0.4
}
ring p $ringw $ynb $ringx $ynr

# RESISTOR ROW
# West to east: the sink resistor, then the divider from its foot to its header, folded so
# that each joint is a short metal2 hop between neighbours.

set yrbot [expr {$ynr + 1.5}]
set yres [expr {$yrbot + 11.0}]
set x [expr {$ringw - 2.0}]
foreach name {rs rb rm rt2 rt1} kind {sink base mid top top} orient {0 180 h 180 h} {
    lassign $res($kind) type total nx
    set half [expr {$type eq "0p35" ? ($nx - 1) * 0.415 + 0.74 : ($nx - 1) * 0.585 + 0.91}]
    set x [expr {$x + $half}]
    resistor $name $kind $x $yres $orient
    set x [expr {$x + $half + 1.4}]
}

# Sink resistor: ibias at its west end, sinkg at its east end, down onto the lines
foreach end {a b} net {ibias sinkg} {
    lassign [rterm rs $end] xr yr
    stack $xr $yr 1 3
    vwire m3 $xr [expr {$yr + 0.6}] $yline($net)
    via 2 $xr $yline($net)
    set xw($net) $xr
}
hwire m2 $yline(ibias) $xw(ibias) [dv n_7 x]
hwire m2 $yline(sinkg) $xw(sinkg) $xpd
set xpdline [expr {$ringx + 2.0}]
hwire m2 $yline(pd) [dv po x] $xpdline

# Divider joints on metal2
foreach net {vt vlatch vcm} from {rt1 rt2 rm} to {rt2 rm rb} {
    lassign [rterm $from b] x1 y1
    lassign [rterm $to a] x2 y2
    via 1 $x1 $y1
    via 1 $x2 $y2
    hwire m2 $y1 $x1 $x2 0.4
    vwire m2 $x2 $y1 $y2 0.4
    set node($net) [list [expr {($x1 + $x2) / 2.0}] $y1]
}

# Divider foot to the base resistor's own guard ring
lassign [rterm rb b] xr yr
hwire m1 $yr $xr [expr {[dv rb x] - [dv rb side]}] 0.3

# DIVIDER HEADER
# In its own vdd well east of the resistors, gate facing the sink row

set xph [expr {$x + [width header] / 2.0 + 0.6}]
set wph [expr {[lindex $fet(header) 1] / double([lindex $fet(header) 3])}]
set yph [expr {$yrbot + 2.0 + $wph / 2.0}]
fet ph header $xph $yph s
set ypt [expr {$yph + $wph / 2.0 + 1.0}]
sdext ph s $ypt
sdstrap ph d $yph
set ygp [gatestrap ph]
via 1 $xph $ygp
vwire m2 $xpdline $yline(pd) [expr {$ygp - 0.3}] 0.4
hwire m2 [expr {$ygp - 0.3}] $xpdline $xph 0.4
set pleft [expr {$xph - [width header] / 2.0 - 1.0}]
set pright [expr {$xph + [width header] / 2.0 + 1.0}]
ring n $pleft [expr {$ygp - 0.8}] $pright $ypt n

# vtop: header drains to the top resistor's foot
lassign [rterm rt1 a] xr yr
via 1 $xr $yr
hwire m2 $yph $xr [stripe ph 0] 0.5
vwire m2 $xr $yr $yph 0.4

# DECOUPLING ARRAY
# Two rows of two plates under the sink row. Top plates join on metal4 in the gap between
# the rows, bottom plates on metal3 bridges.

set a $cap(decouple)
set pitchx [expr {[mimside $a] + 1.2}]
set pitchy [expr {$a + 0.4 + 2.0}]
set ytopedge [expr {$ynb - 1.8}]
set yarray [expr {$ytopedge - $a / 2.0 - 0.2 - $pitchy / 2.0}]
set arrayhalf [expr {($pitchx + [mimside $a]) / 2.0}]
mimrows cd $a 2 $pitchx $pitchy $yarray

# vcm down the east side to the joined top plates
set xcm [expr {max($arrayhalf, $pright) + 1.5}]
lassign $node(vcm) xv yv
stack $xv $yv 2 4
set ycm4 [expr {$yv + 0.6}]
set ycm4 [expr {max($ycm4, $ypt + 1.0)}]
vwire m4 $xv [expr {$yv + 0.6}] $ycm4 0.6
hwire m4 $ycm4 $xv $xcm 0.6
vwire m4 $xcm $ycm4 $yarray 0.6
hwire m4 $yarray [expr {-$arrayhalf + 5.0}] $xcm 0.6

# Bottom plates to the sink row's vss rail
set xtab [expr {$pitchx / 2.0 - 5.0}]
set ytab [expr {$ytopedge + 0.9}]
vwire m3 $xtab [expr {$ytopedge - 0.5}] $ytab 0.6
via 2 $xtab $ytab
vwire m2 $xtab $ytab [expr {$ytab + 0.6}] 0.4
via 1 $xtab [expr {$ytab + 0.6}]
vwire m1 $xtab [expr {$ytab + 0.6}] $ynb 0.4

# PORTS AND NET LABELS

foreach {name layer x y} [list \
        ibias m2 [expr {$xw(ibias) + 0.5}] $yline(ibias) \
        vcm m2 [expr {[lindex $node(vcm) 0] + 0.8}] [lindex $node(vcm) 1] \
        vlatch m2 {*}$node(vlatch) \
        bias1 m2 [expr {$xout + 0.3}] $ybias(A) \
        bias2 m2 [expr {$xout + 0.3}] $ybias(B) \
        pd m2 $xpdline $yline(pd) \
        vdd m1 $xph $ypt \
        vss m1 0 $ynb] {
    pin $name $layer $x $y
    port make
}
foreach {name layer x y} [list \
        sinkg m2 [expr {$xw(sinkg) + 0.5}] $yline(sinkg) \
        vtop m2 [stripe ph 0] $yph \
        vt m2 {*}$node(vt)] {
    pin $name $layer $x $y
}

finish bias $budget
