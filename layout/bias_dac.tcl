# UNITS AND HELPERS
snap internal
proc u {v} { return [expr {round($v * 200)}] }
proc r {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc place {cell x y} {
    box [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
}

# Via1 with an m1 landing wide in x, via2 with an m3 pad.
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
proc track {x1 x2 y} { r metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}] }
proc strap {x y1 y2} { r metal3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2 }

# DEVICE CELLS
# The kit's draw procs paint at the origin whatever the box, so each device is drawn once into
# a cell of its own and placed by instance. The result is flattened before the GDS is written,
# so these cell names never reach the pixel's GDS.
foreach {name type params} {
    bd_pu pfet_01v8 {w 0.5 l 2}
    bd_hu pfet_01v8 {w 0.5 l 4}
    bd_nu nfet_01v8 {w 0.5 l 4}
    bd_ps pfet_01v8 {w 0.42 l 0.15}
    bd_ns nfet_01v8 {w 0.42 l 0.15}
} {
    load $name
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        $params {nf 1 guard 0 topc 0 botc 1}]
}
load bias_dac_parts
snap internal

# PMOS ARRAY
# Unit origin is the channel centre. Columns 0 and 14, rows 0 and 8 are the dummy ring.
# R reference diode, O offset, F feeder, 0 to 4 binary cells, D dummy.
set pitchx 2.85
set pitchy 2.72
set right [expr {14 * $pitchx}]
set top [expr {8 * $pitchy}]
set rows {
    {D O 4 O 3 F R O 3 O 4 O D}
    {O 4 R O F 3 4 3 F O R 4 O}
    {2 O F O R O R O 4 O F O 2}
    {O 4 O 4 O 1 0 1 O 4 O 4 O}
    {2 O F O 4 O D O R O F O 2}
    {O 4 R O F 3 4 3 F O R 4 O}
    {D O 4 O 3 O R F 3 O 4 O D}
}

# Track offsets from the unit origin
set tpre 0.18
set tiref -0.39
set ta -0.81
set tb -1.23
set tc -1.65

for {set j 0} {$j <= 8} {incr j} {
    set y [expr {(8 - $j) * $pitchy}]
    r metal1 -2.2 [expr {$y + 0.57}] [expr {$right + 2.2}] [expr {$y + 0.80}]
    for {set i 0} {$i <= 14} {incr i} {
        set x [expr {$i * $pitchx}]
        place bd_pu $x $y
        if {$i == 0 || $i == 14 || $j == 0 || $j == 8} {
            set kind D
        } else {
            set kind [lindex $rows [expr {$j - 1}] [expr {$i - 1}]]
        }
        r metal1 [expr {$x - 1.26}] [expr {$y + 0.40}] [expr {$x - 1.03}] [expr {$y + 0.60}]
        switch $kind {
            D {
                r metal1 [expr {$x + 1.03}] [expr {$y + 0.40}] [expr {$x + 1.26}] [expr {$y + 0.60}]
                r metal1 [expr {$x - 1.26}] [expr {$y - 0.505}] [expr {$x - 1.03}] [expr {$y + 0.0}]
                r metal1 [expr {$x - 1.26}] [expr {$y - 0.505}] [expr {$x - 0.9}] [expr {$y - 0.275}]
                continue
            }
            R {
                r metal1 [expr {$x + 1.03}] [expr {$y - 0.505}] [expr {$x + 1.26}] [expr {$y + 0.0}]
                r metal1 [expr {$x + 0.9}] [expr {$y - 0.505}] [expr {$x + 1.26}] [expr {$y - 0.275}]
                via1 $x [expr {$y + $tiref}]
                continue
            }
            O { via1 $x [expr {$y + $tiref}] ; via1 [expr {$x + 1.145}] [expr {$y + $tpre}] }
            F {
                via1 $x [expr {$y + $tiref}]
                r metal1 [expr {$x + 1.12}] [expr {$y + $tc}] [expr {$x + 1.30}] [expr {$y + 0.0}]
                via1 [expr {$x + 1.21}] [expr {$y + $tc}]
            }
            default {
                # binary cell unit: gate on the track of its bit
                set bit $kind
                if {$bit == 4} {
                    set t $ta
                } elseif {$bit == 0} {
                    set t $tc
                } else {
                    set t $tb
                }
                r metal1 [expr {$x - 0.07}] [expr {$y + $t}] [expr {$x + 0.07}] [expr {$y - 0.4}]
                via1 $x [expr {$y + $t}]
                via1 [expr {$x + 1.145}] [expr {$y + $tpre}]
            }
        }
    }
}

# Array nwell, taps and supply bars
r nwell -2.45 -1.15 [expr {$right + 2.45}] [expr {$top + 1.45}]
foreach x [list -1.9 [expr {$right + 1.9}]] {
    r metal1 [expr {$x - 0.3}] -0.95 [expr {$x + 0.3}] [expr {$top + 0.85}]
    r nsd [expr {$x - 0.25}] -0.4 [expr {$x + 0.25}] [expr {$top + 0.4}]
    r nsc [expr {$x - 0.085}] -0.3 [expr {$x + 0.085}] [expr {$top + 0.3}]
    r locali [expr {$x - 0.085}] -0.38 [expr {$x + 0.085}] [expr {$top + 0.38}]
    r viali [expr {$x - 0.085}] -0.25 [expr {$x + 0.085}] [expr {$top + 0.25}]
}
r metal1 -2.2 -0.95 [expr {$right + 2.2}] -0.45
r metal1 -2.2 [expr {$top + 0.57}] [expr {$right + 2.2}] [expr {$top + 1.2}]

# Tap rows above and below the array keep every unit within the latch-up distance of a tap.
foreach {y1 y2} [list -0.95 -0.7 [expr {$top + 0.9}] [expr {$top + 1.2}]] {
    set yc [expr {($y1 + $y2) / 2}]
    r nsd -2.15 $y1 [expr {$right + 2.15}] $y2
    r nsc -1.9 [expr {$yc - 0.085}] [expr {$right + 1.9}] [expr {$yc + 0.085}]
    r locali -1.98 [expr {$yc - 0.085}] [expr {$right + 1.98}] [expr {$yc + 0.085}]
    r viali -1.9 [expr {$yc - 0.085}] [expr {$right + 1.9}] [expr {$yc + 0.085}]
}

# Row tracks and straps
set xvbn -0.6
set xpre 0.6
set xg {5.1 13.65 19.35 25.05 30.75}
set xiref 36.45
set xend [expr {13 * $pitchx + 1.4}]
set ybit -2.9
for {set j 1} {$j <= 7} {incr j} {
    set y [expr {(8 - $j) * $pitchy}]
    set row [expr {$j - 1}]
    switch $row {
        2 - 4 { set bnet 2 ; set cnet vbn }
        3 { set bnet 1 ; set cnet 0 }
        default { set bnet 3 ; set cnet vbn }
    }
    foreach t [list $tpre $tiref $ta $tb $tc] {
        track -0.9 $xend [expr {$y + $t}]
    }
    via2 $xpre [expr {$y + $tpre}]
    via2 $xiref [expr {$y + $tiref}]
    via2 [lindex $xg 4] [expr {$y + $ta}]
    via2 [lindex $xg $bnet] [expr {$y + $tb}]
    if {$cnet eq "vbn"} {
        via2 $xvbn [expr {$y + $tc}]
    } else {
        via2 [lindex $xg 0] [expr {$y + $tc}]
    }
}
set ylow [expr {$pitchy + $tc}]
set yhigh [expr {7 * $pitchy + $tpre}]
strap $xpre [expr {$pitchy + $tpre - 0.17}] [expr {$yhigh + 0.17}]
strap $xiref [expr {$ybit + 1.65}] [expr {7 * $pitchy + $tiref + 0.17}]
strap [lindex $xg 4] [expr {$ybit + 0.75}] [expr {7 * $pitchy + $ta + 0.17}]
strap [lindex $xg 3] [expr {$ybit + 0.75}] [expr {7 * $pitchy + $tb + 0.17}]
strap [lindex $xg 2] [expr {$ybit + 0.75}] [expr {5 * $pitchy + $tb + 0.17}]
strap [lindex $xg 1] [expr {$ybit + 0.75}] [expr {4 * $pitchy + $tb + 0.17}]
strap [lindex $xg 0] [expr {$ybit + 0.75}] [expr {4 * $pitchy + $tc + 0.17}]

# GATE SWITCHES
# One cell per bit under the array: pull-up, pass pfet and inverter pfet in the nwell,
# inverter nfet and pass nfet beside it.
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {3.0 + 6.4 * $bit}]
    set y $ybit
    place bd_ps $x $y
    place bd_ps [expr {$x + 1.1}] $y
    place bd_ps [expr {$x + 2.2}] $y
    place bd_ns [expr {$x + 3.6}] $y
    place bd_ns [expr {$x + 4.7}] $y
    r nwell [expr {$x - 0.8}] [expr {$y - 0.75}] [expr {$x + 2.85}] -0.7

    # supplies
    foreach dx {-0.22 1.98} {
        r metal1 [expr {$x + $dx - 0.115}] [expr {$y + 0.3}] [expr {$x + $dx + 0.115}] -0.8
    }
    r metal1 [expr {$x + 2.75}] [expr {$y + 0.0}] [expr {$x + 3.3}] [expr {$y + 0.25}]
    r metal1 [expr {$x + 2.75}] [expr {$y - 1.75}] [expr {$x + 2.95}] [expr {$y + 0.25}]

    # drains and sources up to their tracks
    set ya1 [expr {$y + 0.75}]
    set ya2 [expr {$y + 1.2}]
    set ya3 [expr {$y + 1.65}]
    foreach {dx yt} [list 0.22 $ya1 1.32 $ya1 4.92 $ya1 2.42 $ya2 3.82 $ya2 0.88 $ya3 4.48 $ya3] {
        r metal1 [expr {$x + $dx - 0.115}] [expr {$y + 0.3}] [expr {$x + $dx + 0.115}] $yt
        via1 [expr {$x + $dx}] $yt
    }
    set xs [lindex $xg $bit]
    track [expr {$x + 0.06}] [expr {max($x + 5.08, $xs + 0.2)}] $ya1
    via2 $xs $ya1
    track [expr {$x + 2.26}] [expr {$x + 5.6}] $ya2
    via2 [expr {$x + 5.4}] $ya2

    # gates
    set yb1 [expr {$y - 0.85}]
    set yb2 [expr {$y - 1.3}]
    foreach {dx yt} [list 0 $yb1 2.2 $yb1 3.6 $yb1 4.7 $yb1 1.1 $yb2] {
        r metal1 [expr {$x + $dx - 0.07}] $yt [expr {$x + $dx + 0.07}] [expr {$y - 0.3}]
        via1 [expr {$x + $dx}] $yt
    }
    track [expr {$x - 0.16}] [expr {$x + 4.86}] $yb1
    track [expr {$x + 0.94}] [expr {$x + 5.6}] $yb2
    via2 [expr {$x + 5.4}] $yb2
    strap [expr {$x + 5.4}] [expr {$yb2 - 0.17}] [expr {$ya2 + 0.17}]
}
track 3.72 [expr {$xiref + 0.2}] [expr {$ybit + 1.65}]
via2 $xiref [expr {$ybit + 1.65}]

# Ground rail and substrate tap under the switches
set xn -5.1
set xsense [expr {$xn + 1.0}]
set xvbho [expr {$xn - 1.0}]
set yvss [expr {$ybit - 1.75}]
r metal1 [expr {$xn - 3.15}] [expr {$yvss - 0.15}] [expr {3.0 + 6.4 * 4 + 5.6}] [expr {$yvss + 0.15}]
set xtap [expr {$xn - 2.935}]
set xtapend [expr {3.0 + 6.4 * 4 + 5.4}]
r psd [expr {$xtap - 0.165}] [expr {$yvss - 0.1}] [expr {$xtapend + 0.165}] [expr {$yvss + 0.1}]
r psc $xtap [expr {$yvss - 0.085}] $xtapend [expr {$yvss + 0.085}]
r locali [expr {$xtap - 0.08}] [expr {$yvss - 0.085}] [expr {$xtapend + 0.08}] [expr {$yvss + 0.085}]
r viali $xtap [expr {$yvss - 0.085}] $xtapend [expr {$yvss + 0.085}]

# NMOS MIRROR
# One column of units, sinks either side of the two diodes and the hold-off feeder.
set yn0 -3.8
set column {D s s s s d h d s s s s D}
for {set k 0} {$k < 13} {incr k} {
    set y [expr {$yn0 + 1.4 * $k}]
    place bd_nu $xn $y
    set kind [lindex $column $k]
    if {$kind eq "D"} {
        r metal1 [expr {$xn - 2.6}] [expr {$y - 0.485}] [expr {$xn - 2.03}] [expr {$y + 0.4}]
        r metal1 [expr {$xn - 2.6}] [expr {$y - 0.485}] [expr {$xn - 1.9}] [expr {$y - 0.255}]
        r metal1 [expr {$xn - 2.1}] [expr {$y + 0.02}] [expr {$xn + 2.1}] [expr {$y + 0.28}]
        continue
    }
    via1 $xn [expr {$y - 0.37}]
    switch $kind {
        s { set xd $xsense }
        d { set xd $xn }
        h { set xd $xvbho }
    }
    r metal1 [expr {$xd}] [expr {$y + 0.02}] [expr {$xn + 2.1}] [expr {$y + 0.28}]
    via1 $xd [expr {$y + 0.15}]
}
set yntop [expr {$yn0 + 1.4 * 12}]
r metal1 [expr {$xn - 3.15}] [expr {$yvss - 0.15}] [expr {$xn - 2.26}] [expr {$yntop + 0.4}]
r psd [expr {$xn - 3.05}] [expr {$yvss - 0.1}] [expr {$xn - 2.65}] [expr {$yntop + 0.35}]
r psc [expr {$xn - 2.935}] [expr {$yvss + 0.3}] [expr {$xn - 2.765}] [expr {$yntop + 0.2}]
r locali [expr {$xn - 2.935}] [expr {$yvss}] [expr {$xn - 2.765}] [expr {$yntop + 0.28}]
r viali [expr {$xn - 2.935}] [expr {$yvss + 0.3}] [expr {$xn - 2.765}] [expr {$yntop + 0.2}]

# Hold-off diode pair above the column; sources on the right strip join the array supply bar.
set yh0 [expr {$yntop + 1.5}]
for {set k 0} {$k < 2} {incr k} {
    set y [expr {$yh0 + 1.4 * $k}]
    place bd_hu $xn $y
    r metal1 [expr {$xn - 2.26}] [expr {$y - 0.505}] [expr {$xn - 2.03}] [expr {$y + 0.0}]
    r metal1 [expr {$xn - 2.26}] [expr {$y - 0.505}] [expr {$xn - 1.9}] [expr {$y - 0.275}]
    r metal1 [expr {$xn + 2.03}] [expr {$y + 0.02}] -1.9 [expr {$y + 0.28}]
    via1 $xvbho [expr {$y - 0.39}]
}
r nwell [expr {$xn - 2.6}] [expr {$yh0 - 0.7}] -2.4 [expr {$yh0 + 1.4 + 0.85}]

# Mirror straps
r metal2 [expr {$xn - 0.14}] [expr {$yn0 - 0.5}] [expr {$xn + 0.14}] [expr {$yntop + 0.3}]
r metal2 [expr {$xsense - 0.14}] [expr {$yn0 + 1.4 - 0.1}] [expr {$xsense + 0.14}] [expr {$yntop - 1.4 + 0.3}]
r metal2 [expr {$xvbho - 0.14}] [expr {$yn0 + 1.4 * 6}] [expr {$xvbho + 0.14}] [expr {$yh0 + 1.4 - 0.25}]
set yjump [expr {$yn0 + 1.4 * 6 + 0.33}]
via2 $xn $yjump
r metal3 $xn [expr {$yjump - 0.17}] $xvbn [expr {$yjump + 0.17}]
strap $xvbn [expr {min($yjump, $ylow) - 0.17}] [expr {7 * $pitchy + $tc + 0.17}]

# TOP CELL
flatten bias_dac
load bias_dac
snap internal
proc pin {name layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}
pin vdd metal1 -2.2 5.0 -1.6 5.6
pin vss metal1 [expr {$xn - 3.1}] [expr {$yvss - 0.15}] [expr {$xn - 2.5}] [expr {$yvss + 0.15}]
pin iref metal3 [expr {$xiref - 0.17}] 10.0 [expr {$xiref + 0.17}] 10.4
pin pre metal3 [expr {$xpre - 0.17}] 10.0 [expr {$xpre + 0.17}] 10.4
pin sense metal2 [expr {$xsense - 0.14}] 3.0 [expr {$xsense + 0.14}] 3.4
pin vbho metal2 [expr {$xvbho - 0.14}] [expr {$yh0}] [expr {$xvbho + 0.14}] [expr {$yh0 + 0.4}]
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set x [expr {3.0 + 6.4 * $bit}]
    pin code$bit metal2 [expr {$x + 1.6}] [expr {$ybit - 0.99}] [expr {$x + 2.0}] [expr {$ybit - 0.71}]
}
select top cell
file mkdir build/layout
gds write build/layout/bias_dac.gds
quit -noprompt
