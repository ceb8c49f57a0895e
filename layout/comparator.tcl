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
device comparator_source sky130_fd_pr__pfet_01v8 {w 0.5 l 2 nf 2 guard 0 topc 1 botc 0}
device comparator_source_flip sky130_fd_pr__pfet_01v8 {w 0.5 l 2 nf 2 guard 0 topc 0 botc 1}
device comparator_p042 sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}
device comparator_p1 sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}
device comparator_n042 sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
device comparator_n05 sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0}
device comparator_input sky130_fd_pr__nfet_01v8_lvt {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}

load comparator
snap internal

# CURRENT SOURCES
# Two two-finger units face each other, so their gate contacts share one row (vbp).
place comparator_source 0 0
place comparator_source_flip 0 0.78
rect metal1 -0.2 0.275 0.2 0.505
via1 0 -0.18
via1 0 0.96
foreach side {-1 1} {
    set pad [expr {$side * 2.29}]
    set jog [expr {$side * 2.55}]
    rect metal1 [expr {min($pad, $jog) - 0.115}] 0.71 [expr {max($pad, $jog) + 0.1}] 1.21
    rect metal1 [expr {$jog - 0.1}] -1.05 [expr {$jog + 0.1}] 1.21
    rect metal1 [expr {min($pad, $jog) - 0.115}] -1.05 [expr {max($pad, $jog) + 0.1}] 0.07
}

# N-WELL AND TAP
rect nwell -2.8 -2.88 2.8 1.52
rect nsd -2.6 -1.11 2.6 -0.7
rect nsc -2.48 -0.99 2.48 -0.82
rect locali -2.56 -1.07 2.56 -0.74
rect viali -2.48 -0.99 0 -0.82
rect viali 0.78 -0.99 2.48 -0.82
rect metal1 -2.54 -1.05 0.06 -0.76
rect metal1 0.72 -1.05 2.54 -0.76

# LOGIC AND FIRST STAGE
# Columns at 1 um: rst inverter, x restore over reset discharge, input device,
# then the NOR's x and rst legs. P gates face down and N gates face up.
place comparator_p042 -2 -2.35
place comparator_n042 -2 -3.605
place comparator_p042 -1 -2.35
place comparator_n042 -1 -3.605
place comparator_input 0 -4.395
place comparator_p1 1 -2.06
place comparator_n05 1 -3.645
place comparator_p1 2 -2.06
place comparator_n05 2 -3.645

# common gates
foreach x {-2 1 2} {
    rect metal1 [expr {$x - 0.145}] -3.39 [expr {$x + 0.145}] -2.585
}

# p sources to the tap
foreach x {-2.22 -1.22 0.78} {
    rect metal1 [expr {$x - 0.115}] -1.96 [expr {$x + 0.115}] -0.76
}

# rstb
rect metal1 -1.7 -3.97 -1.5 -1.96
rect metal1 -1.7 -2.815 -1.145 -2.585

# sense
rect metal1 -0.68 -3.97 -0.5 -3.16
rect metal1 -0.68 -3.39 -0.145 -3.16

# x
# Drawn in metal1 through the empty column; only the hop between the source units is metal2.
rect metal1 0.29 -3.7 0.49 -0.23
rect metal1 -0.115 -0.43 0.49 -0.23
rect metal1 -0.895 -2.3 0.49 -2.04
rect metal1 0.29 -2.815 0.855 -2.585
rect metal2 -0.16 -0.34 0.16 1.12

# y
rect metal1 1.105 -1.6 1.895 -1.38

# det
via1 2.22 -1.9
via1 2.22 -3.8
via1 1.22 -3.8
rect metal2 2.06 -2.06 2.58 -1.74
rect metal2 2.42 -3.96 2.58 -1.74
rect metal2 1.06 -3.96 2.58 -3.64

# rst
foreach {x y} {-2 -3 -1 -3.215 2 -3} {
    via1 $x $y
    via2 $x $y
}
rect metal3 -2.18 -3.3 2.18 -3.0

# SUBSTRATE TAP
foreach {x top} {-2.22 -3.97 -1.22 -3.97 -0.22 -5.55 0.78 -4.05 1.78 -4.05} {
    rect metal1 [expr {$x - 0.115}] -5.91 [expr {$x + 0.115}] $top
}
rect psd -2.6 -6.26 2.6 -5.85
rect psc -2.48 -6.14 2.48 -5.97
rect locali -2.56 -6.22 2.56 -5.89
rect viali -2.48 -6.14 2.48 -5.97
rect metal1 -2.54 -6.2 2.54 -5.91

# PORTS
pin vdd metal1 -2.54 -1.05 -1.5 -0.76
pin vss metal1 -2.54 -6.2 -1.5 -5.91
pin sense metal1 -0.68 -3.39 -0.145 -3.16
pin vbp metal1 -0.2 0.275 0.2 0.505
pin rst metal3 -1.5 -3.3 -0.5 -3.0
pin det metal2 2.42 -3.5 2.58 -2.2

file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt
