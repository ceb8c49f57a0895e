# UNITS AND HELPERS
snap internal
proc u {v} { return [expr {round($v * 200)}] }
proc r {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc place {cell x y} {
    box [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
}

proc via1 {x y} {
    r metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    r metal2 [expr {$x - 0.16}] [expr {$y - 0.14}] [expr {$x + 0.16}] [expr {$y + 0.14}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    r metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    r metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    r metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    r metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc track {x1 x2 y} { r metal2 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}] }
proc strap {x y1 y2} { r metal3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2 }

# DEVICE CELLS
# The kit's draw procs paint at the origin whatever the box, so each device is drawn once into
# a cell of its own and placed by instance. The result is flattened before the GDS is written,
# so these cell names never reach the pixel's GDS. Array units keep their contacts on local
# interconnect only, so that metal1 in the array carries nothing but pre, the rails and the gates,
# and their gate contacts are short, which takes poly off the gate lines.
foreach {name type params} {
    bd_pa pfet_01v8 {w 0.5 l 1 nf 2 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 polycov 30}
    bd_pb pfet_01v8 {w 0.5 l 1 nf 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 polycov 30}
    bd_ua pfet_01v8 {w 0.5 l 1 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 polycov 30}
    bd_ub pfet_01v8 {w 0.5 l 1 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 polycov 30}
    bd_centre pfet_01v8 {w 0.5 l 1 nf 5 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 polycov 30}
    bd_hu pfet_01v8 {w 0.5 l 4 nf 1 topc 0 botc 1}
    bd_nu nfet_01v8 {w 0.5 l 4 nf 1 topc 0 botc 1 viagate 0 polycov 20}
    bd_nd nfet_01v8 {w 0.5 l 4 nf 1 topc 0 botc 1}
    bd_ps pfet_01v8 {w 0.42 l 0.15 nf 1 topc 0 botc 1}
    bd_ns nfet_01v8 {w 0.42 l 0.15 nf 1 topc 0 botc 1}
    bd_nk nfet_01v8 {w 0.42 l 0.5 nf 1 topc 1 botc 0}
} {
    load $name
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        $params {guard 0}]
}
load bd_kc
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    {w 5 l 5 bconnect 0}]
load bias_dac_parts
snap internal

# PMOS ARRAY
# O offset, R reference diode, F feeder, 0 to 4 binary cells, D dummy. A pair is one nf 2
# device with its two gates wired apart; a split is two single units whose drains differ.
# Rows -2/-1 and 1/2 are double rows: the upper row is mirrored, so both rows face one gap that
# holds the pre strap and the vdd rail, and each drain of the lower row is tied by local
# interconnect to the drain above it. Every group is point-symmetric about the array centre
# except the ninth reference unit. Cell 0 sits on the centre, in a five-finger device between
# four offset units, and row 0 carries nothing else that drives pre.
set rows {
    3  {D DD DD DD DD DD DD DD DD DD DD D}
    2  {D FF OO 33 OO 21 O2 OO 33 OO RR D}
    1  {D FF OO 44 OO 44 44 OO 44 OO RR D}
    -1 {D RR OO 44 OO 44 44 OO 44 OO FF D}
    -2 {D RR OO 33 OO 2O 12 OO 33 OO FF D}
    -3 {D DD DD DD DD DD DD DD DD DD DD D}
}
set row0 {-13.825 D -11.61 D|F -3.87 R 0 OO0OO 4.51 D 11.61 F|D 13.825 D}

# ROW HEIGHTS
# The gap of a double row holds the pre strap on the lower row's band edge and the vdd rail
# 0.42 um (three spacings) above it. The gap is kept short because the upper row's drain ties
# cross it. Row 0's rail sits on its band, since row 0 has no strap. Channel heights keep
# rows -1 and 1 symmetric about row 0.
set gapd 1.5
set strap 0.42
set rail [expr {$strap + 0.115 + 0.42 + 0.14}]
array set rowy [list -3 0 -2 3.52]
set rowy(-1) [expr {$rowy(-2) + $gapd}]
set rowy(0) [expr {$rowy(-1) + 2.8}]
set rowy(1) [expr {$rowy(0) + 3.16}]
set rowy(2) [expr {$rowy(1) + $gapd}]
set rowy(3) [expr {$rowy(2) + 3.2}]
array set rowo {-3 1 -2 1 -1 -1 0 1 1 1 2 -1 3 1}
foreach {row base} {-3 -3 0 0 3 3} { set raily($row) [expr {$rowy($base) + 0.71}] }
foreach {row base} {-2 -2 -1 -2 1 1 2 1} {
    set raily($row) [expr {$rowy($base) + $rail}]
    set stripy($row) [expr {$rowy($base) + $strap}]
}
set stripy(0) [expr {$rowy(0) + 0.18}]

# Gate lanes: each row's gates go to the channel on its gate side.
foreach {key row offset} {
    -2,iref -2 -0.9  -2,g1 -2 -1.4  -2,g3 -2 -1.9  -2,g2 -2 -2.4
    -1,iref 0 -0.9  -1,g4 0 -1.9
    0,iref 0 -0.9  0,g0 0 -1.4
    1,iref 1 -0.81  1,g4 0 1.2
    2,iref 2 0.9  2,g1 2 1.4  2,g3 2 1.9  2,g2 2 2.4
} {
    set lane($key) [expr {$rowy($row) + $offset}]
}
set xtap 15.73
set xiref -8.6
array set xline {2 -13.8 4 -5.5 1 -1.63 0 4.77 3 12.9}
set xvbn 11.61

proc drain_net {kind} {
    switch $kind {
        R { return iref }
        F { return vbn }
        D { return vdd }
        default { return pre }
    }
}
proc gate_net {kind} {
    switch $kind {
        O - R - F { return iref }
        D { return vdd }
        default { return g$kind }
    }
}
proc mcon {x y} {
    r viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Contact of the given net: local interconnect into the gap (a diode's drain is tied instead)
proc contact {net x row} {
    global rowy rowo raily stripy xvbn prex
    set y $rowy($row)
    set o $rowo($row)
    switch $net {
        iref { return }
        vdd { set yt $raily($row) }
        default { set yt $stripy($row) }
    }
    r locali [expr {$x - 0.085}] [expr {$y + $o * 0.2}] [expr {$x + 0.085}] [expr {$yt + $o * 0.17}]
    mcon $x $yt
    switch $net {
        pre {
            lappend prex($row) $x
            if {$row == 0} { via1 $x $yt }
        }
        vbn {
            set xs [expr {$x < 0 ? -$xvbn : $xvbn}]
            via1 $x $yt
            if {abs($x - $xs) > 0.01} { track $x $xs $yt }
            via2 $xs $yt
        }
    }
}

# Diode tie: drain down to the gate contact of the unit at xg, on local interconnect
proc tie {xd xg row} {
    global rowy rowo
    set y $rowy($row)
    set o $rowo($row)
    r locali [expr {$xd - 0.085}] [expr {$y + $o * 0.2}] [expr {$xd + 0.085}] [expr {$y - $o * 0.475}]
    r locali $xd [expr {$y - $o * 0.475}] $xg [expr {$y - $o * 0.305}]
}

# Gate stub to the lane of its net
proc gate {kind xg row} {
    global rowy rowo lane gates last
    set net [gate_net $kind]
    if {$net eq "vdd"} { return }
    set y $rowy($row)
    # a run of neighbouring gates on one net shares a single stub
    if {[info exists last($row)]} {
        lassign $last($row) xp np
        if {$np eq $net && abs($xg - $xp - 1.29) < 0.01} {
            r locali $xp [expr {$y - $rowo($row) * 0.475}] $xg [expr {$y - $rowo($row) * 0.305}]
            set last($row) [list $xg $net]
            return
        }
    }
    set last($row) [list $xg $net]
    set yc [expr {$y - $rowo($row) * 0.39}]
    set yl $lane($row,$net)
    r locali [expr {$xg - 0.085}] [expr {$yc - 0.165}] [expr {$xg + 0.085}] [expr {$yc + 0.165}]
    mcon $xg $yc
    r metal1 [expr {$xg - 0.115}] [expr {$yc - 0.145}] [expr {$xg + 0.115}] [expr {$yc + 0.145}]
    r metal1 [expr {$xg - 0.07}] $yl [expr {$xg + 0.07}] $yc
    # a stub landing next to another one on the same lane shares its via
    set near ""
    foreach key [array names gates "*,$net"] {
        if {$lane($key) != $yl} { continue }
        foreach xe $gates($key) {
            if {abs($xe - $xg) < 0.5} { set near $xe }
        }
    }
    if {$near eq ""} {
        via1 $xg $yl
    } else {
        r metal1 $xg [expr {$yl - 0.13}] $near [expr {$yl + 0.13}]
    }
    lappend gates($row,$net) $xg
}

proc unit {kind xg xd xs row} {
    contact vdd $xs $row
    set net [drain_net $kind]
    contact $net $xd $row
    if {$net eq "iref" || $net eq "vdd"} { tie $xd $xg $row }
    gate $kind $xg $row
}

proc element {spec x row} {
    global rowy rowo
    set y $rowy($row)
    set o $rowo($row)
    set cellend [expr {$o > 0 ? "a" : "b"}]
    if {[string length $spec] == 1} {
        # single unit: the outer contact is its drain
        place bd_u$cellend $x $y
        set side [expr {$x < 0 ? -1 : 1}]
        unit $spec $x [expr {$x + 0.645 * $side}] [expr {$x - 0.645 * $side}] $row
        return
    }
    if {$spec eq "OO0OO"} {
        # outer contacts: vdd on the left, pre on the right
        place bd_centre $x $y
        for {set k -2} {$k <= 2} {incr k} {
            set xg [expr {$x + 1.29 * $k}]
            set side [expr {$k % 2 ? -1 : 1}]
            unit [string index $spec [expr {$k + 2}]] $xg [expr {$xg + 0.645 * $side}] \
                [expr {$xg - 0.645 * $side}] $row
        }
        return
    }
    if {[string index $spec 1] eq "|"} {
        place bd_u$cellend [expr {$x - 0.925}] $y
        place bd_u$cellend [expr {$x + 0.925}] $y
        unit [string index $spec 0] [expr {$x - 0.925}] [expr {$x - 0.28}] [expr {$x - 1.57}] $row
        unit [string index $spec 2] [expr {$x + 0.925}] [expr {$x + 0.28}] [expr {$x + 1.57}] $row
        return
    }
    set left [string index $spec 0]
    set right [string index $spec 1]
    place bd_p$cellend $x $y
    contact vdd [expr {$x - 1.29}] $row
    contact vdd [expr {$x + 1.29}] $row
    set net [drain_net $left]
    contact $net $x $row
    if {$net eq "iref" || $net eq "vdd"} {
        tie $x [expr {$x - 0.645}] $row
        tie $x [expr {$x + 0.645}] $row
    }
    gate $left [expr {$x - 0.645}] $row
    gate $right [expr {$x + 0.645}] $row
}

foreach {row specs} $rows {
    set x [expr {-(([llength $specs] - 2) * 2.58 + 2 * 1.29) / 2}]
    foreach spec $specs {
        set w [expr {[string length $spec] == 1 ? 1.29 : 2.58}]
        element $spec [expr {$x + $w / 2}] $row
        set x [expr {$x + $w}]
    }
}
foreach {x spec} $row0 { element $spec $x 0 }
foreach row {-3 -2 0 1 3} {
    set yr $raily($row)
    r metal1 [expr {-$xtap - 0.3}] [expr {$yr - 0.14}] [expr {$xtap + 0.3}] [expr {$yr + 0.14}]
}

# Array nwell, taps and supply bars
set top $rowy(3)
r nwell [expr {-$xtap - 0.55}] -1.15 [expr {$xtap + 0.55}] [expr {$top + 1.65}]
foreach x [list [expr {-$xtap}] $xtap] {
    r metal1 [expr {$x - 0.3}] -0.95 [expr {$x + 0.3}] [expr {$top + 0.85}]
    r nsd [expr {$x - 0.25}] -0.4 [expr {$x + 0.25}] [expr {$top + 0.4}]
    r nsc [expr {$x - 0.085}] -0.3 [expr {$x + 0.085}] [expr {$top + 0.3}]
    r locali [expr {$x - 0.085}] -0.38 [expr {$x + 0.085}] [expr {$top + 0.38}]
    r viali [expr {$x - 0.085}] -0.25 [expr {$x + 0.085}] [expr {$top + 0.25}]
}
r metal1 [expr {-$xtap - 0.3}] -0.95 [expr {$xtap + 0.3}] -0.45
r metal1 [expr {-$xtap - 0.3}] [expr {$top + 0.57}] [expr {$xtap + 0.3}] [expr {$top + 1.4}]
foreach {y1 y2} [list -0.95 -0.7 [expr {$top + 1.1}] [expr {$top + 1.4}]] {
    set yc [expr {($y1 + $y2) / 2}]
    r nsd [expr {-$xtap - 0.25}] $y1 [expr {$xtap + 0.25}] $y2
    r nsc [expr {-$xtap}] [expr {$yc - 0.085}] $xtap [expr {$yc + 0.085}]
    r locali [expr {-$xtap - 0.08}] [expr {$yc - 0.085}] [expr {$xtap + 0.08}] [expr {$yc + 0.085}]
    r viali [expr {-$xtap}] [expr {$yc - 0.085}] $xtap [expr {$yc + 0.085}]
}

# PRE
# One metal1 strap in each gap, joined by a metal3 spine on the centre line. The two drains of
# row 0 join the spine on metal2.
foreach {row pair} {-2 -1 1 2} {
    set y $stripy($row)
    set xs [concat $prex($row) $prex($pair)]
    r metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.115}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.115}]
    via1 0 $y
    via2 0 $y
}
track [tcl::mathfunc::min {*}$prex(0)] [tcl::mathfunc::max {*}$prex(0)] $stripy(0)
via2 0 $stripy(0)
strap 0 [expr {$stripy(-2) - 0.17}] [expr {$stripy(1) + 0.17}]

# VBN
# Feeder drains on a metal3 strap in each ring column, joined on metal4 over the row 0 rail.
set yvbn $raily(0)
strap [expr {-$xvbn}] [expr {$stripy(0) - 0.17}] [expr {$stripy(1) + 0.17}]
strap $xvbn [expr {$stripy(-2) - 0.17}] [expr {$yvbn + 0.17}]
via3 [expr {-$xvbn}] $yvbn
via3 $xvbn $yvbn

# GATE LANES
foreach key [array names gates] {
    lassign [split $key ,] row net
    set y $lane($key)
    set xs $gates($key)
    if {$net eq "iref"} {
        set xv $xiref
    } else {
        set xv $xline([string index $net 1])
    }
    lappend xs $xv
    track [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $y
    via2 $xv $y
    lappend laney($net) $y
}

# GATE SWITCHES
# One cell per bit under the array: pull-up, inverter pfet and pass pfet in the nwell, pass
# nfet and inverter nfet beside it. The two pass devices face each other across the well edge,
# so each cell joins iref at one point. Each cell line rises from its cell to the lanes of its
# bit; cells 0 and 1 sit near the centre, where their few units are.
set ybit -2.9
array set cellx {2 -15.2 4 -8.8 1 -2.4 0 4.0 3 10.4}
for {set bit 0} {$bit < 5} {incr bit} {
    set x $cellx($bit)
    set y $ybit
    place bd_ps $x $y
    place bd_ps [expr {$x + 1.1}] $y
    place bd_ps [expr {$x + 2.2}] $y
    place bd_ns [expr {$x + 3.6}] $y
    place bd_ns [expr {$x + 4.7}] $y
    r nwell [expr {$x - 0.8}] [expr {$y - 0.75}] [expr {$x + 2.85}] -0.7

    # supplies
    foreach dx {-0.22 0.88} {
        r metal1 [expr {$x + $dx - 0.115}] [expr {$y + 0.3}] [expr {$x + $dx + 0.115}] -0.8
    }
    r metal1 [expr {$x + 4.92}] [expr {$y + 0.0}] [expr {$x + 5.4}] [expr {$y + 0.25}]
    r metal1 [expr {$x + 5.2}] [expr {$y - 1.75}] [expr {$x + 5.4}] [expr {$y + 0.25}]

    # drains and sources up to their tracks
    set ya1 [expr {$y + 0.75}]
    set ya2 [expr {$y + 1.2}]
    set ya3 [expr {$y + 1.65}]
    foreach {dx yt} [list 0.22 $ya1 1.98 $ya1 3.82 $ya1 1.32 $ya2 4.48 $ya2] {
        r metal1 [expr {$x + $dx - 0.115}] [expr {$y + 0.3}] [expr {$x + $dx + 0.115}] $yt
        via1 [expr {$x + $dx}] $yt
    }
    r metal1 [expr {$x + 2.305}] [expr {$y + 0.3}] [expr {$x + 3.495}] [expr {$y + 0.53}]
    r metal1 [expr {$x + 2.785}] [expr {$y + 0.3}] [expr {$x + 3.015}] $ya3
    via1 [expr {$x + 2.9}] $ya3
    track [expr {$x + 0.06}] [expr {$x + 3.98}] $ya1
    via2 $xline($bit) $ya1
    track [expr {$x + 1.16}] [expr {$x + 5.6}] $ya2
    via2 [expr {$x + 5.4}] $ya2

    # gates
    set yb1 [expr {$y - 0.85}]
    set yb2 [expr {$y - 1.3}]
    foreach {dx yt} [list 0 $yb1 1.1 $yb1 3.6 $yb1 4.7 $yb1 2.2 $yb2] {
        r metal1 [expr {$x + $dx - 0.07}] $yt [expr {$x + $dx + 0.07}] [expr {$y - 0.3}]
        via1 [expr {$x + $dx}] $yt
    }
    track [expr {$x - 0.16}] [expr {$x + 4.86}] $yb1
    track [expr {$x + 2.04}] [expr {$x + 5.6}] $yb2
    via2 [expr {$x + 5.4}] $yb2
    strap [expr {$x + 5.4}] [expr {$yb2 - 0.17}] [expr {$ya2 + 0.17}]

    # cell line up to its top lane
    set ytop [tcl::mathfunc::max {*}$laney(g$bit)]
    strap $xline($bit) [expr {$ya1 - 0.17}] [expr {$ytop + 0.17}]
}
set yiref [expr {$ybit + 1.65}]
track [expr {$cellx(2) + 2.74}] [expr {$cellx(3) + 3.06}] $yiref
via2 $xiref $yiref
strap $xiref [expr {$yiref - 0.17}] [expr {[tcl::mathfunc::max {*}$laney(iref)] + 0.17}]

# Ground rail and substrate tap under the switches
set xn 19.0
set xsense [expr {$xn - 2.0}]
set xvbho [expr {$xn + 1.6}]
set yvss [expr {$ybit - 1.75}]
set xleft [expr {$cellx(2) - 0.8}]
r metal1 $xleft [expr {$yvss - 0.15}] [expr {$xn + 3.15}] [expr {$yvss + 0.15}]
set xtap0 [expr {$xleft + 0.4}]
set xtap1 [expr {$xn + 2.935}]
r psd [expr {$xtap0 - 0.165}] [expr {$yvss - 0.1}] [expr {$xtap1 + 0.165}] [expr {$yvss + 0.1}]
r psc $xtap0 [expr {$yvss - 0.085}] $xtap1 [expr {$yvss + 0.085}]
r locali [expr {$xtap0 - 0.08}] [expr {$yvss - 0.085}] [expr {$xtap1 + 0.08}] [expr {$yvss + 0.085}]
r viali $xtap0 [expr {$yvss - 0.085}] $xtap1 [expr {$yvss + 0.085}]

# START-UP KICK
# Left of the switch cells: xkd and xkp stand on the ground rail, carried on to the left, and the
# capacitor lies below it. iref reaches xkp on its own track under the switch cells, and vbn comes
# down from the metal4 bar outside the array.
set xkd -21.5
set xkp -18.5
set yk -3.4
set xrail -24.0
r metal1 $xrail [expr {$yvss - 0.15}] [expr {$cellx(2) - 0.8}] [expr {$yvss + 0.15}]
r psd [expr {$xrail + 0.235}] [expr {$yvss - 0.1}] [expr {$xtap0 - 0.165}] [expr {$yvss + 0.1}]
r psc [expr {$xrail + 0.4}] [expr {$yvss - 0.085}] $xtap0 [expr {$yvss + 0.085}]
r locali [expr {$xrail + 0.32}] [expr {$yvss - 0.085}] $xtap0 [expr {$yvss + 0.085}]
r viali [expr {$xrail + 0.4}] [expr {$yvss - 0.085}] $xtap0 [expr {$yvss + 0.085}]
foreach x [list $xkd $xkp] {
    place bd_nk $x $yk
    r metal1 [expr {$x - 0.51}] [expr {$yvss}] [expr {$x - 0.28}] [expr {$yk - 0.2}]
}

# kick: capacitor top plate, xkd drain and xkp gate
set xkc -20.0
set ykc -9.0
place bd_kc $xkc $ykc
set xv [expr {$xkd + 0.05}]
r metal4 [expr {$xv - 0.165}] [expr {$ykc - 1.0}] [expr {$xv + 0.165}] [expr {$yvss - 0.2}]
via3 $xv [expr {$yvss - 0.2}]
strap $xv [expr {$yvss - 0.2}] -2.6
via2 $xv -2.6
via1 $xv -2.6
r metal1 $xv -2.72 [expr {$xkp + 0.115}] -2.48
r metal1 [expr {$xkp - 0.115}] [expr {$yk + 0.33}] [expr {$xkp + 0.115}] -2.48
r metal1 [expr {$xkd + 0.28}] [expr {$yk - 0.365}] [expr {$xkd + 0.9}] [expr {$yk + 0.055}]
r metal1 [expr {$xkd + 0.67}] [expr {$yk - 0.365}] [expr {$xkd + 0.9}] -2.48

# iref to xkp drain
track [expr {$xkp + 0.8}] [expr {$cellx(2) + 2.9}] $yiref
via1 [expr {$xkp + 0.8}] $yiref
r metal1 [expr {$xkp + 0.28}] [expr {$yk - 0.365}] [expr {$xkp + 0.92}] [expr {$yk + 0.055}]
r metal1 [expr {$xkp + 0.68}] [expr {$yk - 0.365}] [expr {$xkp + 0.92}] $yiref

# vbn to xkd gate, from the metal4 bar
set xg [expr {$xkd - 0.95}]
r metal1 $xg [expr {$yk + 0.215}] $xkd [expr {$yk + 0.445}]
r metal1 [expr {$xg - 0.115}] [expr {$yk + 0.215}] [expr {$xg + 0.115}] -1.5
via1 $xg -1.5
via2 $xg -1.5
via3 $xg -1.5
r metal3 [expr {$xg - 0.25}] -1.75 [expr {$xg + 0.25}] -1.25
r metal4 [expr {$xg - 0.165}] -1.5 [expr {$xg + 0.165}] [expr {$yvbn + 0.15}]
r metal4 [expr {$xg - 0.165}] [expr {$yvbn - 0.15}] [expr {-$xvbn}] [expr {$yvbn + 0.15}]

# vdd to the capacitor's bottom plate, up the gap beside the switch cells to the tap column
r metal3 [expr {$xkc + 2.93}] [expr {$ykc + 2.0}] [expr {$xkc + 3.41}] -0.54
r metal3 [expr {$xkc + 2.93}] -0.86 [expr {-$xtap + 0.19}] -0.54
via2 [expr {-$xtap}] -0.7
via1 [expr {-$xtap}] -0.7

# NMOS MIRROR
# One column of units right of the array, dummies at the ends. The ninth sink sits between the
# two diodes and four sinks either side, so sinks and diodes share a centre; the hold-off feeder
# is next to the top dummy, under its diodes. Sources face the ground bar on the right. A pitch of
# 1.3 um keeps the fourteen rows within the height of the array.
set yn0 -3.8
set pitch 1.3
set column {D s s s s d s d s s s s h D}
for {set k 0} {$k < [llength $column]} {incr k} {
    set y [expr {$yn0 + $pitch * $k}]
    set kind [lindex $column $k]
    lappend columny($kind) $y
    if {$kind eq "D"} {
        place bd_nd $xn $y
        r metal1 [expr {$xn + 2.03}] [expr {$y - 0.485}] [expr {$xn + 2.6}] [expr {$y + 0.4}]
        r metal1 [expr {$xn + 1.9}] [expr {$y - 0.485}] [expr {$xn + 2.6}] [expr {$y - 0.255}]
        r metal1 [expr {$xn - 2.1}] [expr {$y + 0.02}] [expr {$xn + 2.1}] [expr {$y + 0.28}]
        continue
    }
    place bd_nu $xn $y
    mcon $xn [expr {$y - 0.37}]
    via1 $xn [expr {$y - 0.37}]
    switch $kind {
        s { set xd $xsense }
        d { set xd $xn }
        h { set xd $xvbho }
    }
    r metal1 [expr {$xn - 2.1}] [expr {$y + 0.02}] $xd [expr {$y + 0.28}]
    via1 $xd [expr {$y + 0.15}]
}
set yntop [tcl::mathfunc::max {*}$columny(D)]
r metal1 [expr {$xn + 2.26}] [expr {$yvss - 0.15}] [expr {$xn + 3.15}] [expr {$yntop + 0.4}]
r psd [expr {$xn + 2.65}] [expr {$yvss - 0.1}] [expr {$xn + 3.05}] [expr {$yntop + 0.35}]
r psc [expr {$xn + 2.765}] [expr {$yvss + 0.3}] [expr {$xn + 2.935}] [expr {$yntop + 0.2}]
r locali [expr {$xn + 2.765}] [expr {$yvss}] [expr {$xn + 2.935}] [expr {$yntop + 0.28}]
r viali [expr {$xn + 2.765}] [expr {$yvss + 0.3}] [expr {$xn + 2.935}] [expr {$yntop + 0.2}]

# Hold-off diode pair above the column; sources on the left join the array's tap bar.
set yh0 [expr {$yntop + 1.5}]
for {set k 0} {$k < 2} {incr k} {
    set y [expr {$yh0 + 1.4 * $k}]
    place bd_hu $xn $y
    r metal1 [expr {$xn + 2.03}] [expr {$y - 0.505}] [expr {$xn + 2.26}] [expr {$y + 0.0}]
    r metal1 [expr {$xn + 1.9}] [expr {$y - 0.505}] [expr {$xn + 2.26}] [expr {$y - 0.275}]
    r metal1 $xtap [expr {$y + 0.02}] [expr {$xn - 2.03}] [expr {$y + 0.28}]
    via1 $xvbho [expr {$y - 0.39}]
}
r nwell [expr {$xtap + 0.5}] [expr {$yh0 - 0.7}] [expr {$xn + 2.6}] [expr {$yh0 + 1.4 + 0.85}]

# Mirror straps
set gatey [concat $columny(s) $columny(d) $columny(h)]
r metal2 [expr {$xn - 0.14}] [expr {[tcl::mathfunc::min {*}$gatey] - 0.5}] \
    [expr {$xn + 0.14}] [expr {[tcl::mathfunc::max {*}$gatey] - 0.2}]
r metal2 [expr {$xsense - 0.14}] [expr {[tcl::mathfunc::min {*}$columny(s)] - 0.1}] \
    [expr {$xsense + 0.14}] [expr {[tcl::mathfunc::max {*}$columny(s)] + 0.3}]
r metal2 [expr {$xvbho - 0.14}] $columny(h) [expr {$xvbho + 0.14}] [expr {$yh0 + 1.4 - 0.25}]
# vbn drops onto the gate contact nearest the metal4 bar: a via2 pad just beside one leaves a
# metal2 notch under spacing
set ystack [expr {$yn0 + $pitch * round(($yvbn + 0.37 - $yn0) / $pitch) - 0.37}]
via2 $xn $ystack
strap $xn $ystack $yvbn
via3 $xn $yvbn
r metal3 [expr {$xn - 0.25}] [expr {$yvbn - 0.25}] [expr {$xn + 0.25}] [expr {$yvbn + 0.25}]
r metal4 [expr {-$xvbn - 0.165}] [expr {$yvbn - 0.15}] [expr {$xn + 0.165}] [expr {$yvbn + 0.15}]

# TOP CELL
flatten bias_dac
load bias_dac
snap internal
proc pin {name layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}
pin vdd metal1 [expr {-$xtap - 0.3}] 5.0 [expr {-$xtap + 0.3}] 5.6
pin vss metal1 [expr {$xn + 2.5}] [expr {$yvss - 0.15}] [expr {$xn + 3.1}] [expr {$yvss + 0.15}]
pin iref metal3 [expr {$xiref - 0.17}] 4.0 [expr {$xiref + 0.17}] 4.4
pin pre metal3 -0.17 [expr {$rowy(0) + 1.0}] 0.17 [expr {$rowy(0) + 1.4}]
pin sense metal2 [expr {$xsense - 0.14}] 3.0 [expr {$xsense + 0.14}] 3.4
pin vbho metal2 [expr {$xvbho - 0.14}] [expr {$yh0}] [expr {$xvbho + 0.14}] [expr {$yh0 + 0.4}]
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set x $cellx($bit)
    pin code$bit metal2 [expr {$x + 1.6}] [expr {$ybit - 0.99}] [expr {$x + 2.0}] [expr {$ybit - 0.71}]
}
select top cell
file mkdir build/layout
gds write build/layout/bias_dac.gds
quit -noprompt
