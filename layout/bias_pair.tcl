proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {layer x y size pad lower upper} {
    set h [expr {$size / 2.0}]
    set p [expr {$pad / 2.0}]
    rect $lower [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $upper [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { via via1 $x $y 0.26 0.32 metal1 metal2 }
proc via2 {x y} { via via2 $x $y 0.28 0.38 metal2 metal3 }
proc via3 {x y} { via via3 $x $y 0.32 0.44 metal3 metal4 }

proc device {cell generator parameters} {
    load $cell
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# DEVICE CELLS
device bias_pair_unit sky130_fd_pr__pfet_01v8_lvt {w 0.5 l 0.6 nf 1 guard 0 topc 1 botc 0}
device bias_pair_cap sky130_fd_pr__cap_mim_m3_1 {w 14 l 14 bconnect 0}
device bias_pair_res sky130_fd_pr__res_high_po_0p35 {l 6.45 nx 8 snake 1 guard 0}

load bias_pair
snap internal

# PAIR ROW
# Unit pads: drain at x-0.445, source at x+0.445, gate at the top (y 0.275 to 0.505).
set pitch 1.5
set roles {dummy D F D F F D F D dummy}
set last [expr {[llength $roles] - 1}]
for {set i 0} {$i <= $last} {incr i} {
    place bias_pair_unit [expr {$i * $pitch}] 0
}

# dummies tied to vdd
foreach i [list 0 $last] {
    set x [expr {$i * $pitch}]
    rect metal1 [expr {$x - 0.56}] -3.145 [expr {$x + 0.56}] 0.505
}

# sources to pre or pf, drains to sense or vss, gates to vss or anode
for {set i 1} {$i < $last} {incr i} {
    set x [expr {$i * $pitch}]
    set role [lindex $roles $i]
    set source [expr {$x + 0.445}]
    set drain [expr {$x - 0.445}]
    rect metal1 [expr {$source - 0.16}] -1.01 [expr {$source + 0.16}] 0.07
    if {$role eq "D"} {
        via1 $source -0.85
        via2 $source -0.85
        rect metal1 [expr {$drain - 0.16}] -1.73 [expr {$drain + 0.16}] 0.07
        via1 $drain -1.57
        rect metal1 [expr {$x - 0.28}] 0.23 [expr {$x + 0.28}] 0.55
        via1 $x 0.39
    } else {
        via1 $source -0.14
        via2 $source -0.14
        rect metal1 [expr {$drain - 0.16}] -2.45 [expr {$drain + 0.16}] 0.07
        via1 $drain -2.29
        rect metal1 [expr {$x - 0.16}] 0.275 [expr {$x + 0.16}] 1.09
        via1 $x 0.93
    }
}

# The n-well and its tap run on past the last dummy, to where the pre bus ends.
set row_end 14.8

# BUSES
rect metal3 -9.6 -1.07 [expr {$row_end - 0.035}] -0.63 ;# pre
rect metal3 -3.79 -0.33 11.135 0.05                     ;# pf
rect metal2 0.895 -1.73 11.715 -1.41                    ;# sense
rect metal2 -1.1 -2.45 10.215 -2.13                     ;# vss, F drains
rect metal2 -1.1 0.23 12.3 0.55                         ;# vss, D gates
rect metal2 2.7 0.77 10.8 1.09                          ;# anode

# vss link outside the dummy
rect metal1 -1.1 -2.45 -0.78 0.55
via1 -0.94 -2.29
via1 -0.94 0.39

# N-WELL AND TAP
rect nwell -0.8 -3.4 [expr {$row_end + 0.8}] 0.85
rect nsd -0.12 -3.205 [expr {$row_end + 0.455}] -2.795
rect nsc 0 -3.085 [expr {$row_end + 0.335}] -2.915
rect locali -0.08 -3.165 [expr {$row_end + 0.415}] -2.835
rect viali 0 -3.085 [expr {$row_end + 0.335}] -2.915
rect metal1 -0.06 -3.145 [expr {$row_end + 0.395}] -2.855

# SUBSTRATE TAP
rect psd -1.705 -1.62 -1.295 -0.38
rect psc -1.585 -1.5 -1.415 -0.5
rect locali -1.665 -1.58 -1.335 -0.42
rect viali -1.585 -1.5 -1.415 -0.5
rect metal1 -1.645 -1.56 -1.355 -0.44
rect metal1 -1.645 -0.9 -0.78 -0.6

# FOLLOWER RESISTOR
# A snake of eight strips left of the substrate tap, both ends at its foot: the right end to pf,
# the left end to pre.
set resx -6.5
set resy 0.7
place bias_pair_res $resx $resy
foreach {end net y} [list -2.9 pre -0.85 2.9 pf -0.14] {
    set x [expr {$resx + $end}]
    set yc [expr {$resy - 1.1}]
    rect viali [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {min($y, $yc) - 0.16}] [expr {$x + 0.16}] [expr {max($y, $yc) + 0.16}]
    via1 $x $y
    via2 $x $y
}

# COUPLING CAPACITOR
# The capacitor sits above the row. Its metal3 plate (ccb) reaches down over the anode bus to its
# pin, and the pre stack stays 1.34 um clear of the MIM edge (capm.11).
set capx 6.75
set capy 8.5
place bias_pair_cap $capx $capy
rect metal3 6.52 0.75 6.88 [expr {$capy - 7.05}]
via3 6.7 -0.85
rect metal4 6.55 -0.85 6.85 [expr {$capy - 6.65}]

# PORTS
pin vdd metal1 0 -3.145 2 -2.855
pin vss metal2 -1.1 0.23 0.5 0.55
pin pre metal3 13.0 -1.03 14.0 -0.67
pin anode metal2 2.7 0.77 4.2 1.09
pin ccb metal3 6.52 0.75 6.88 1.15
pin sense metal2 1.0 -1.73 2.0 -1.41

file mkdir build/layout
gds write build/layout/bias_pair.gds
quit -noprompt
