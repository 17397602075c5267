source [file join [file dirname [file normalize [info script]]] draw.tcl]
begin ota

# DEVICE SIZES
# Transistors are split into equal units of nf fingers, so the finger width is W / (nf * units).
#              model          W      L   nf  units
set fet(tail)  {pfet_01v8_lvt 240    2   12  2}
set fet(pair)  {pfet_01v8_lvt 240    1    4  8}
set fet(latch) {pfet_01v8_lvt 40     1    4  2}
set fet(load)  {pfet_01v8_lvt 108    0.5 12  1}
set fet(bias)  {pfet_01v8_lvt 3      0.5  1  1}
set fet(bt)    {pfet_01v8_lvt 12     2    1  2}
set fet(ct)    {pfet_01v8_lvt 9      0.5  1  1}
set fet(cin)   {pfet_01v8_lvt 6      1    1  2}
set fet(drv)   {nfet_01v8_lvt 48     0.3  8  1}
set fet(fix)   {nfet_01v8     9.3    3    2  2}
set fet(steer) {nfet_01v8_lvt 10     1.5  2  2}
set fet(bnd)   {nfet_01v8     2.33   3    1  1}
set fet(cmir)  {nfet_01v8_lvt 4      2    1  2}
set fet(pulldown) {nfet_01v8     1      0.15 1  1}
set fet(pullup)   {pfet_01v8     1      0.15 1  1}

# Poly resistors: total length as extracted, number of snake segments
#              model  L     segments
set res(feed)  {0p35  107   8}
set res(sense) {0p35  13    3}
set res(zero)  {5p73  4     1}
set res(cmz)   {0p35  2.8   2}

# MIM plates, side in um
set cap(miller) 18.5
set cap(ff)     10
set cap(sense)  7
set cap(cmfb)   23.8
set cap(cmfb_nx) 4

# INPUT PAIR WELL (body tail)
# Two rows, ABBA BAAB over BAAB ABBA, so both devices share one centroid and the p and n
# halves mirror each other. Anti-latch units sit next to the dummies at the row ends.

set wpair [expr {[lindex $fet(pair) 1] / double([lindex $fet(pair) 3] * [lindex $fet(pair) 4])}]
set wlatch [expr {[lindex $fet(latch) 1] / double([lindex $fet(latch) 3] * [lindex $fet(latch) 4])}]
set wdummy [expr {2 * ([lindex $fet(pair) 2] + 0.29) + 0.29}]
set row1 {D LP A B B A B A A B LN D}
set row2 {D LN B A A B A B B A LP D}
set unitw {}
foreach u $row1 {
    lappend unitw [expr {$u eq "D" ? $wdummy : ([string index $u 0] eq "L" ? [width latch] : [width pair])}]
}
set pairx [rowx $unitw 0.8]
set pairhalf [expr {([lindex $pairx end] + [lindex $unitw end] / 2.0)}]

set ymid 60.0
set yrow1 [expr {$ymid + 0.75 + $wpair / 2.0}]
set yrow2 [expr {$ymid - 0.75 - $wpair / 2.0}]
set gatenet(A) inp
set gatenet(B) inn
set gatenet(LP) vlatch
set gatenet(LN) vlatch
set drainnet(A) gp
set drainnet(B) gn
set drainnet(LP) gp
set drainnet(LN) gn

set pairunits {}
foreach row {1 2} yrow [list $yrow1 $yrow2] gate {n s} order [list $row1 $row2] {
    set i 0
    foreach u $order x $pairx {
        set inst p${row}_$i
        switch -glob $u {
            D  {fet $inst pair $x $yrow $gate $wpair 2}
            L* {fet $inst latch $x $yrow $gate}
            default {fet $inst pair $x $yrow $gate}
        }
        dict set ::dev($inst) unit $u
        lappend pairunits $inst
        incr i
    }
}

set ringx [expr {$pairhalf + 1.0}]

# Sources and dummies to the tail rail between the rows
rect m1 -$ringx [expr {$ymid - 0.4}] $ringx [expr {$ymid + 0.4}]
foreach inst $pairunits {
    if {[dict get $::dev($inst) unit] eq "D"} {
        sdext $inst d $ymid
    }
    sdext $inst s $ymid
}

# Drains on two metal2 straps per row, gp above the row centre and gn below it.
# gp leaves the well on the west side and gn on the east side.
set slot 1.0
foreach row {1 2} yrow [list $yrow1 $yrow2] {
    set ygp($row) [expr {$yrow + 0.7}]
    set ygn($row) [expr {$yrow - 0.7}]
    hwire m2 $ygp($row) [expr {-$ringx - $slot}] $pairhalf 0.8
    hwire m2 $ygn($row) -$pairhalf [expr {$ringx + $slot}] 0.8
}
foreach inst $pairunits {
    set u [dict get $::dev($inst) unit]
    if {$u eq "D"} continue
    set row [string index $inst 1]
    set y [expr {$drainnet($u) eq "gp" ? $ygp($row) : $ygn($row)}]
    foreach x [stripes $inst d] {via 1 $x $y}
}

# Gates: a strap per unit, then a metal1 riser to its own line beyond the row.
# Dummy gates run along their strap to the ring.
set lines {inp inn vlatch}
foreach row {1 2} yrow [list $yrow1 $yrow2] {
    set s [expr {$row == 1 ? 1 : -1}]
    set edge [expr {$yrow + $s * ($wpair / 2.0 + 0.32 + 0.385)}]
    set k 0
    foreach net $lines {
        set yline($row,$net) [expr {$edge + $s * (0.6 + 0.85 * $k)}]
        incr k
    }
    set yring($row) [expr {$yline($row,vlatch) + $s * 0.9}]
}
foreach inst $pairunits {
    set u [dict get $::dev($inst) unit]
    set row [string index $inst 1]
    if {$u eq "D"} {
        if {[dv $inst x] < 0} {gatestrap $inst -$ringx} else {gatestrap $inst "" $ringx}
        continue
    }
    set y [gatestrap $inst]
    set yl $yline($row,$gatenet($u))
    vwire m1 [dv $inst x] $y $yl 0.3
    via 1 [dv $inst x] $yl
}
foreach row {1 2} {
    foreach net $lines {
        hwire m2 $yline($row,$net) [expr {-$ringx - 4 * $slot}] [expr {$ringx + 3 * $slot}]
    }
}

# Taps that join the two rows on metal3, west then east of the ring
set xs(gp)    [expr {-$ringx - 1 * $slot}]
set xs(inp)   [expr {-$ringx - 2 * $slot}]
set xs(inn)   [expr {-$ringx - 3 * $slot}]
set xs(vlatch) [expr {-$ringx - 4 * $slot}]
set xe(gn)    [expr {$ringx + 1 * $slot}]
set xe(inn)   [expr {$ringx + 2 * $slot}]
set xe(inp)   [expr {$ringx + 3 * $slot}]
foreach {net x y1 y2} [list \
        gp $xs(gp) $ygp(1) $ygp(2) gn $xe(gn) $ygn(1) $ygn(2) \
        inp $xs(inp) $yline(1,inp) $yline(2,inp) inn $xs(inn) $yline(1,inn) $yline(2,inn) \
        inn $xe(inn) $yline(1,inn) $yline(2,inn) inp $xe(inp) $yline(1,inp) $yline(2,inp) \
        vlatch $xs(vlatch) $yline(1,vlatch) $yline(2,vlatch)] {
    vwire m3 $x $y1 $y2
    via 2 $x $y1
    via 2 $x $y2
}

ring n -$ringx $yring(2) $ringx $yring(1)
rect m1 -$ringx [expr {$ymid - 0.4}] $ringx [expr {$ymid + 0.4}]

# VDD WELL
# Output loads, tail halves and bias devices in one row, gates on the south side.
# The tail's diode is split so that each tail half shares a gate strap with one half.

set ypb [expr {$yring(1) + 5.0}]
set order {lp ta ba ct bi bn bb tb ln}
set kinds {load tail bt ct bias bias bt tail load}
set widths {}
foreach kind $kinds {lappend widths [width $kind]}
set gaps {1.5 1.0 1.0 1.0 1.0 1.0 1.0 1.5}
set total [expr {[tcl::mathop::+ {*}$widths] + [tcl::mathop::+ {*}$gaps]}]
set x [expr {-$total / 2.0}]
foreach name $order kind $kinds w $widths gap [concat $gaps 0] {
    lassign $::fet($kind) model W l nf units
    set wf [expr {double($W) / ($nf * $units)}]
    fet v_$name $kind [expr {$x + $w / 2.0}] [expr {$ypb + $wf / 2.0}] s
    set x [expr {$x + $w + $gap}]
}
set vhalf [expr {$total / 2.0 + 1.0}]
set ypt [expr {$ypb + [dv v_ta w] + 1.0}]
set ypr [expr {$ypb - 1.4}]

# Sources to the vdd rail on the north side of the ring
foreach name $order {sdext v_$name s $ypt}

# Gate straps: fgp, bt, ibias, bt, fgn
gatestrap v_lp
gatestrap v_ta
gatestrap v_ba [dv v_ta x]
gatestrap v_ct
gatestrap v_bi [stripe v_ct 0]
gatestrap v_bn [expr {[stripe v_bi 0] - 0.2}]
gatestrap v_bb [expr {[stripe v_bb 0] - 0.2}]
gatestrap v_tb [stripe v_bb 0]
gatestrap v_ln
set ypg [gatey v_lp]

# Drain straps
set ypd [expr {$ypb + 0.8}]
foreach name $order {sdstrap v_$name d $ypd}

# Tail diode halves join on a strap above the bias drains
set ybt [expr {$ypb + 2.4}]
hwire m2 $ybt [stripe v_ba 0] [stripe v_bb 0] 0.5
via 1 [stripe v_ba 0] $ybt
via 1 [stripe v_bb 0] $ybt
foreach name {ba bb} {
    vwire m2 [stripe v_$name 0] $ypd $ypg 0.3
    via 1 [stripe v_$name 0] $ypg
}
vwire m2 [stripe v_bi 0] $ypd $ypg 0.3
via 1 [stripe v_bi 0] $ypg

ring n -$vhalf $ypr $vhalf $ypt n

# POWER-DOWN PULL-UPS
# Above the vdd rail at the row centre, in a well joined to the row's, gates north on one
# pd_b strap. The ibias pull-up's drain drops on metal3 to the bias diode's drain strap,
# and the bt pull-up's on metal2 to the tail diodes' strap.

set ypu [expr {$ypt + 1.6}]
set xdi [stripe v_bi 0]
fet u_i pullup [expr {$xdi + [pitch 0.15] / 2.0}] $ypu n
fet u_t pullup [expr {[stripe v_bn 0] - 0.485 + [pitch 0.15] / 2.0}] $ypu n
rect nwell [expr {[dv u_i x] - 1.3}] $ypt [expr {[dv u_t x] + 1.3}] [expr {$ypu + 1.6}]
foreach inst {u_i u_t} {sdext $inst s $ypt}
set ypdb [gatestrap u_i "" [expr {[dv u_t x] + 0.145}]]

set ydi [expr {$ypd + 0.7}]
vwire m2 $xdi $ypd $ydi 0.4
via 2 $xdi $ydi
via 1 $xdi $ypu
vwire m2 $xdi $ypu [expr {$ypu - 0.6}] 0.4
via 2 $xdi [expr {$ypu - 0.6}]
vwire m3 $xdi $ydi [expr {$ypu - 0.6}] 0.4

set xdt [stripe u_t 0]
via 1 $xdt $ypu
vwire m2 $xdt $ybt $ypu 0.3

# FIRST-STAGE LOADS AND DRIVERS
# Fixed and steered loads interdigitated, drivers at the ends, gates on the north side.
# Unit tops are aligned so that all gate straps share one height.

set nrow {drv steer fix steer fix fix steer fix steer drv}
set nnet {p   p     p   n     n   p   p     n   n     n}
set widths {}
foreach kind $nrow {lappend widths [width $kind]}
set nx [rowx $widths 0.8]
lset nx 0 [expr {[lindex $nx 0] - 0.7}]
lset nx end [expr {[lindex $nx end] + 0.7}]
set ynt [expr {$yring(2) - 5.2}]
set loads {}
foreach kind $nrow net $nnet x $nx i [lsearch -all $nrow *] {
    lassign $::fet($kind) model W l nf units
    set wf [expr {double($W) / ($nf * $units)}]
    set inst n_$i
    fet $inst $kind $x [expr {$ynt - $wf / 2.0}] n
    dict set ::dev($inst) net g$net
    dict set ::dev($inst) kind $kind
    if {$kind ne "drv"} {lappend loads $inst}
}
set ndp n_0
set ndn n_[expr {[llength $nrow] - 1}]
set nhalf [expr {[dv $ndn x] + [width drv] / 2.0 + 1.0}]
set ynb [expr {$ynt - [dv $ndp w] - 1.0}]

# Sources to vss
foreach inst [concat $ndp $loads $ndn] {sdext $inst s $ynb}

# Load drains: gp strap over gn strap
set yngp [expr {$ynt - 0.6}]
set yngn [expr {$ynt - 1.7}]
hwire m2 $yngp [expr {$xs(gp)}] [lindex [stripes [lindex $loads end] d] end] 0.5
hwire m2 $yngn [lindex [stripes [lindex $loads 0] d] 0] [expr {$xe(gn)}] 0.5
foreach inst $loads {
    set y [expr {[dict get $::dev($inst) net] eq "gp" ? $yngp : $yngn}]
    foreach x [stripes $inst d] {via 1 $x $y}
}

# Driver gates from the same straps, driver drains on their own straps
set ynout [expr {$ynt - 4.5}]
foreach inst [list $ndp $ndn] y [list $yngp $yngn] {
    set yg [gatestrap $inst]
    set x [dv $inst x]
    vwire m2 $x $y $yg 0.4
    via 1 $x $yg
}
set xs(outp) [expr {$xs(vlatch) - $slot}]
set xe(outn) [expr {-$xs(outp)}]
sdstrap $ndp d $ynout 0.8 $xs(outp)
sdstrap $ndn d $ynout 0.8 "" $xe(outn)

# Load gates: bn and cmfb lines north of the straps
set yline(bn) [expr {[gatey n_1] + 0.85}]
set yline(cmfb) [expr {$yline(bn) + 0.85}]
foreach inst $loads {
    set y [gatestrap $inst]
    set net [expr {[dict get $::dev($inst) kind] eq "fix" ? "bn" : "cmfb"}]
    vwire m1 [dv $inst x] $y $yline($net) 0.3
    via 1 [dv $inst x] $yline($net)
}
foreach net {bn cmfb} {
    hwire m2 $yline($net) [dv [lindex $loads 0] x] [dv [lindex $loads end] x]
}
set ynr [expr {$yline(cmfb) + 0.8}]
ring p -$nhalf $ynb $nhalf $ynr s

# CMFB AMPLIFIER AND BIAS MIRROR
# The CMFB pair sits in its own well (body ctail) west of the NMOS mirror and bias diodes,
# and the power-down pull-down on bn closes the mirror row.
# Gates are on the south side here, and the rows share the cmfb and cmref heights.

set ycm [expr {$ynb - 4.5}]
set ngroup {c1 c2 c2 c1}
set mgroup {d1 d2 d2 d1 bt bn}
set mkinds {cmir cmir cmir cmir bnd bnd}
set widths {}
foreach kind $mkinds {lappend widths [width $kind]}
set mx [rowx $widths 0.8 6.0]
foreach name $mgroup kind $mkinds x $mx i {0 1 2 3 4 5} {
    lassign $::fet($kind) model W l nf units
    set wf [expr {double($W) / ($nf * $units)}]
    fet m_$i $kind $x [expr {$ycm - 0.5 + $wf / 2.0}] s
    dict set ::dev(m_$i) role $name
}
set xpd [expr {[lindex $mx end] + ([width bnd] + [width pulldown]) / 2.0 + 0.8}]
fet m_6 pulldown $xpd [expr {$ycm - 0.5 + [lindex $fet(pulldown) 1] / 2.0}] s
set cw [width cin]
set cx [rowx [list $cw $cw $cw $cw] 0.8 [expr {[lindex $mx 0] - [width cmir] / 2.0 - 9.0}]]
foreach name $ngroup x $cx i {0 1 2 3} {
    fet c_$i cin $x [expr {$ycm + 0.55}] s
    dict set ::dev(c_$i) role $name
}
set ycmfb [expr {$ycm + 1.1}]

# Mirror: sources and cmfb drains up, cmref drains on a strap at the row centre
set mtop [expr {$ycm + 2.6}]
set mleft [expr {[lindex $mx 0] - [width cmir] / 2.0 - 1.0}]
set mright [expr {$xpd + [width pulldown] / 2.0 + 1.0}]
foreach i {0 1 2 3 4 5 6} {sdext m_$i s $mtop}
hwire m2 $ycmfb [expr {[lindex $cx 0] - 1.0}] [expr {$mright + 2.0}] 0.5
foreach i {0 3} {
    sdext m_$i d $ycmfb
    via 1 [stripe m_$i 0] $ycmfb
}
hwire m2 $ycm [lindex $cx 0] [stripe m_2 0] 0.4
set ymg [gatestrap m_0 "" [expr {[stripe m_3 1] - 0.2}]]
foreach i {1 2} {
    via 1 [stripe m_$i 0] $ycm
    vwire m2 [stripe m_$i 0] $ycm $ymg 0.3
    via 1 [stripe m_$i 0] $ymg
}
gatestrap m_5 [expr {[stripe m_4 0] - 0.2}]
set xbt [stripe m_4 0]
set xbn [stripe m_5 0]
sdstrap m_4 d $ycm 0.4
via 1 $xbn $ycm
vwire m2 $xbn $ycm $ymg 0.3
via 1 $xbn $ymg

# Pull-down drain to the bn diode, gate out to the east on metal2
set xpdd [stripe m_6 0]
hwire m2 $ycm $xbn $xpdd 0.4
via 1 $xpdd $ycm
set ypdg [gatestrap m_6]
via 1 $xpd $ypdg
set xpdpin [expr {$mright + 2.0}]
hwire m2 $ypdg $xpd $xpdpin
ring p $mleft [expr {$ymg - 0.8}] $mright $mtop n

# CMFB pair: sources to the ctail ring, cms and vcm lines south of the gates
set ctop [expr {$ycm + 0.55 + [dv c_0 w] / 2.0 + 1.0}]
foreach i {0 1 2 3} {
    sdext c_$i s $ctop
    set y [expr {[dict get $::dev(c_$i) role] eq "c1" ? $ycmfb : $ycm}]
    via 1 [stripe c_$i 0] $y
}
set yline(cms) [expr {[gatey c_0] - 0.85}]
set yline(vcm) [expr {$yline(cms) - 0.85}]
set cleft [expr {[lindex $cx 0] - $cw / 2.0 - 1.0}]
set cright [expr {[lindex $cx end] + $cw / 2.0 + 1.0}]
foreach i {0 1 2 3} {
    set y [gatestrap c_$i]
    set net [expr {[dict get $::dev(c_$i) role] eq "c1" ? "cms" : "vcm"}]
    vwire m1 [dv c_$i x] $y $yline($net) 0.3
    via 1 [dv c_$i x] $yline($net)
}
hwire m2 $yline(cms) [lindex $cx 0] [lindex $cx end]
hwire m2 $yline(vcm) [expr {$cleft - 2.0}] [lindex $cx end]
ring n $cleft [expr {$yline(vcm) - 0.8}] $cright $ctop n

# Feed-forward, Miller and sense plates over the vdd well, the p side flipped so that
# both halves keep their bottom-plate strips on the outside
set ycap0 [expr {$ypr + 0.3}]
set x [expr {-$vhalf + 0.2}]
foreach name {cf cc cs} kind {ff miller sense} {
    set a $cap($kind)
    set w [mimside $a]
    set cy [expr {$ycap0 + $a / 2.0 + 0.2}]
    mim ${name}p $a [expr {$x + $w / 2.0}] $cy 1
    mim ${name}n $a [expr {-$x - $w / 2.0}] $cy 0
    set x [expr {$x + $w + 1.5}]
}

# CMFB compensation plates south of the amplifier, two rows with the top plates joined on
# metal4 in the gap between the rows
set a $cap(cmfb)
set nxc $cap(cmfb_nx)
set pitchx [expr {[mimside $a] + 1.2}]
set pitchy [expr {$a + 0.4 + 2.0}]
set ybottom [expr {$yline(vcm) - 0.8 - 0.265 - 1.0}]
set yarray [expr {$ybottom - $a / 2.0 - 0.2 - $pitchy / 2.0}]
set arrayhalf [expr {(($nxc - 1) * $pitchx + [mimside $a]) / 2.0}]
mimrows ci $a $nxc $pitchx $pitchy $yarray
hwire m4 $yarray [expr {-$arrayhalf + 5.0}] [expr {$arrayhalf + 2.5}] 0.6

# CMFB zero resistor beside the mirror
set yn2 [expr {($ybottom + $mtop) / 2.0 + 0.3}]
resistor rcz cmz [expr {$mright + 8.3}] $yn2 180

# Side columns: feed resistor at the top, sense resistor outside, zero resistor below
set xcol [expr {$ringx + 15.5}]
set yzero [expr {$ymid - 10.0}]
foreach side {p n} s {-1 1} feed {180 v} sense {0 h} {
    resistor rf$side feed [expr {$s * ($xcol + 0.5)}] [expr {$ymid + 4.0}] $feed
    resistor rs$side sense [expr {$s * ($xcol + 6.6)}] [expr {$ymid - 3.0}] $sense
    resistor rz$side zero [expr {$s * $xcol}] $yzero
}

# WIRING BETWEEN GROUPS
# Channels: ych between the vdd well and the pair well, ylow between the pair well and the loads.
# Long vertical runs use metal3 over the wells, metal4 where metal3 is taken.

set ych [expr {$yring(1) + 1.45}]
set yout [expr {$yring(1) + 2.35}]
set yibias [expr {$yring(1) + 2.75}]
set ylow [expr {($ynr + $yring(2)) / 2.0 - 0.4}]

# Tail: drops from both tail halves onto the pair ring
foreach name {ta tb} {
    foreach k {2 4 6} {
        set x [lindex [stripes v_$name d] [expr {$name eq "ta" ? $k : 6 - $k}]]
        vwire m2 $x $ypd $yring(1) 0.5
        via 1 $x $yring(1)
    }
}

# ibias: metal1 line in the channel, from the mirror gates to both feed resistors
set xi [dv v_bi x]
vwire m1 $xi [gatey v_bi] $yibias 0.4
foreach side {p n} {
    lassign [rterm rf$side b] x y
    vwire m1 $x $y $yibias 0.3
}
hwire m1 $yibias [lindex [dict get $::dev(rfp) b] 0] [lindex [dict get $::dev(rfn) b] 0] 0.4

# ctail: Xmct drain down to the CMFB well ring
set xct [stripe v_ct 0]
set xcw [expr {($cleft + $cright) / 2.0}]
vwire m2 $xct $ypd $ych 0.4
via 2 $xct $ych
vwire m3 $xct $ych $ylow
hwire m3 $ylow $xct $xcw
vwire m3 $xcw $ylow [expr {$ctop + 0.6}]
via 2 $xcw [expr {$ctop + 0.6}]
vwire m2 $xcw $ctop [expr {$ctop + 0.6}] 0.4
via 1 $xcw $ctop

# bn: Xmbn drain to the load gate line, then on to the bias diode
set xb1 [stripe v_bn 0]
vwire m2 $xb1 $ypd $ych 0.4
via 2 $xb1 $ych
vwire m3 $xb1 $ych $yline(bn)
via 2 $xb1 $yline(bn)
set xb2 [dv m_5 x]
vwire m3 $xb2 $yline(bn) [expr {$ymg + 0.6}]
via 2 $xb2 $yline(bn)
via 2 $xb2 [expr {$ymg + 0.6}]
vwire m2 $xb2 $ymg [expr {$ymg + 0.6}] 0.4
via 1 $xb2 $ymg

# bt: tail gate strap down to the bias NMOS drain
set xbt2 [expr {$xbt + 0.6}]
hwire m2 $ycm $xbt $xbt2 0.4
vwire m2 $xbt2 $ych $ypg 0.4
via 1 $xbt2 $ypg
via 2 $xbt2 $ych
vwire m3 $xbt2 $ych $ycm
via 2 $xbt2 $ycm

# cmfb: load gate line, mirror line and the zero resistor
set xcf [expr {[dv [lindex $loads end] x] + 0.2}]
hwire m2 $ycmfb [lindex $cx 0] [expr {[lindex [dict get $::dev(rcz) a] 0] + 0.1}] 0.5
vwire m3 $xcf $yline(cmfb) $ycmfb
via 2 $xcf $yline(cmfb)
via 2 $xcf $ycmfb
lassign [rterm rcz a] x y
vwire m1 $x $y $ycmfb 0.3
via 1 $x $ycmfb

# cmz: zero resistor to the joined top plates of the compensation array
lassign [rterm rcz b] x y
set ycz [expr {$ycmfb + 0.8}]
vwire m1 $x $y $ycz 0.3
stack $x $ycz 1 4
set ycz4 [expr {$ycz + 1.2}]
set xcz [expr {$arrayhalf + 2.5}]
hwire m4 $ycz4 $x $xcz 0.6
vwire m4 $xcz $ycz4 $yarray 0.6

# Array bottom plates to the vss ring of the mirror
set ytab [expr {$ybottom + 0.9}]
set xtab [expr {$pitchx / 2.0 - 5.0}]
vwire m3 $xtab [expr {$ybottom - 0.5}] $ytab 0.6
via 2 $xtab $ytab
vwire m2 $xtab $ytab [expr {$ytab + 0.6}] 0.4
via 1 $xtab [expr {$ytab + 0.6}]
set yms [expr {$ymg - 0.8}]
vwire m1 $xtab [expr {$ytab + 0.6}] $yms 0.4
hwire m1 $yms $mleft $mright 0.4
setbox [expr {$mleft + 0.3}] [expr {$yms - 0.085}] [expr {$mright - 0.3}] [expr {$yms + 0.085}]
sky130::mcon_draw

# cms: sense plates, CMFB input line and both sense resistors
lassign [dict get $::dev(csp) top] t1 t2
set xcs [expr {($t1 + $t2) / 2.0}]
set ycsb [expr {[dv csp y] - [dict get $::dev(csp) tophalf] + 0.3}]
vwire m4 $xcs $ycsb [expr {$yline(cms) + 0.6}] 0.6
lassign [dict get $::dev(csn) top] u1 u2
hwire m4 [dv csp y] $t2 $u1 1.0
hwire m2 $yline(cms) [lindex $cx 0] $xcs 0.5
stack $xcs $yline(cms) 2 4
set ycms4 [expr {$yring(2) + 0.35}]
foreach side {p n} {
    lassign [rterm rs$side a] x y
    vwire m1 $x $y [expr {$ycms4 - 1.2}] 0.3
    stack $x [expr {$ycms4 - 1.2}] 1 4
}
hwire m4 $ycms4 [lindex [dict get $::dev(rsp) a] 0] [lindex [dict get $::dev(rsn) a] 0] 0.6

# Per side, mirrored. Vias never sit under a MIM plate, so bottom plates are reached by
# metal3 tabs from below and by the metal3 bridge between the Miller and sense plates.
foreach side {p n} s {-1 1} {
    set xo [expr {$s * -$xs(outp)}]

    # output: driver strap, load drains, Miller plate, sense plate and sense resistor
    vwire m3 $xo $ynout $yout
    via 2 $xo $ynout
    via 2 $xo $yout
    vwire m2 $xo $ypd $yout 0.4
    set xm [expr {[dv cc$side x] + $s * 4.5}]
    hwire m2 $yout $xo $xm 0.5
    via 2 $xm $yout
    vwire m3 $xm $yout [expr {[dv cc$side y] - 4.0}]
    rect m3 [expr {[dv cc$side x] - $s * 5.0}] [expr {[dv cs$side y] - 1.5}] [dv cs$side x] [expr {[dv cs$side y] + 1.5}]
    lassign [rterm rs$side b] x y
    set yo [expr {$ygp(1) + 1.3}]
    vwire m1 $x $y $yo 0.3
    via 1 $x $yo
    hwire m2 $yo $x $xo 0.5
    via 2 $xo $yo

    # inputs: the crossed input slot rises straight into the feed-forward plate
    set xin [expr {$s * -$xs(inn)}]
    vwire m3 $xin $yline(1,[expr {$s < 0 ? "inn" : "inp"}]) [expr {[dv cf$side y] - 2.0}]

    # feed-forward top plate to the load gate and the feed resistor
    set xg [expr {$s * (-$xs(outp) + 2.0)}]
    set yt [expr {[dv cf$side y] - [dict get $::dev(cf$side) tophalf] + 0.3}]
    via 1 $xg $ypg
    vwire m2 $xg $ypg $yout 0.4
    via 2 $xg $yout
    vwire m3 $xg $yout [expr {$yout - 0.6}] 0.4
    via 3 $xg [expr {$yout - 0.6}]
    vwire m4 $xg $yt [expr {$yout - 0.6}] 0.6
    lassign [rterm rf$side a] x y
    stack $x $y 1 4
    hwire m4 [expr {$y + 1.2}] $x $xg 0.6
    vwire m4 $xg [expr {$y + 1.2}] [expr {$yout - 0.6}] 0.6

    # Miller top plate to the zero resistor, the zero resistor to the first-stage drains
    lassign [dict get $::dev(cc$side) top] t1 t2
    set xz [expr {($t1 + $t2) / 2.0}]
    set yzt [expr {[dv cc$side y] - [dict get $::dev(cc$side) tophalf] + 0.3}]
    set xr [expr {$s * $xcol}]
    set yrt [expr {$yzero + 3.0}]
    set yzh [expr {$ymid + 9.3}]
    vwire m4 $xz $yzt $yzh 0.6
    hwire m4 $yzh $xz $xr 0.6
    vwire m4 $xr $yzh [expr {$yrt + 1.2}] 0.6
    stack $xr $yrt 1 4
    set xd [expr {$s * -$xs(gp)}]
    set yrb [expr {$yzero - 3.0}]
    set ypair [expr {$s < 0 ? $ygp(1) : $ygn(1)}]
    set yload [expr {$s < 0 ? $yngp : $yngn}]
    vwire m3 $xd $ypair $yload
    via 2 $xd $yload
    via 2 $xd $yrb
    hwire m2 $yrb $xd $xr 0.5
    via 1 $xr $yrb
}

# vss: resistor guard rings and the mirror ring joined to the load ring on metal1
set xtie [expr {$xcol + 4.0}]
hwire m1 $ynb [expr {-$xtie - 1.5}] [expr {$xtie + 1.5}] 0.5
vwire m1 [dv m_3 x] $mtop $ynb 0.4
foreach side {p n} s {-1 1} {
    set x [expr {$s * $xtie}]
    vwire m1 $x [dv rf$side y] $ynb 0.3
    foreach name [list rz$side rs$side] {
        set near [expr {[dv $name x] < $x ? 1 : -1}]
        set edge [expr {[dv $name x] + $near * [dv $name side]}]
        hwire m1 [dv $name y] $x $edge 0.3
    }
}
set x [expr {[dv rcz x] + [dv rcz side]}]
vwire m1 $x [dv rcz y] $ynb 0.3

# PORTS AND NET LABELS

foreach {name layer x y} [list \
        inp m3 $xs(inp) $ymid \
        inn m3 $xe(inn) $ymid \
        outp m3 $xs(outp) $ymid \
        outn m3 $xe(outn) $ymid \
        vcm m2 [expr {$cleft - 1.5}] $yline(vcm) \
        vlatch m3 $xs(vlatch) $ymid \
        pd m2 $xpdpin $ypdg \
        pd_b m1 [expr {([dv u_i x] + [dv u_t x]) / 2.0}] $ypdb \
        ibias m1 0 $yibias \
        vdd m1 0 $ypt \
        vss m1 0 $ynb] {
    pin $name $layer $x $y
    port make
}
foreach {name layer x y} [list \
        cmfb m2 0 $yline(cmfb) \
        tail m1 0 $ymid \
        ctail m1 $xcw $ctop \
        gp m2 [expr {-$ringx - 0.5}] $ygp(1) \
        gn m2 [expr {$ringx + 0.5}] $ygn(1) \
        bn m2 0 $yline(bn) \
        bt m2 0 $ybt \
        cms m2 [lindex $cx 0] $yline(cms) \
        cmz m4 0 $yarray \
        fgp m1 [dv v_lp x] $ypg \
        fgn m1 [dv v_ln x] $ypg] {
    pin $name $layer $x $y
}

finish ota 15000
