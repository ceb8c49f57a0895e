set top comparator
set gap 0.65         ;# NMOS diffusion tops at y = 0, PMOS diffusion bottoms at y = gap
set line_y 0.325     ;# x runs across the gap at this height
set vss_y -2.85      ;# substrate tap and vss rail centre
set vdd_y 3.2        ;# well tap and vdd rail centre

# columns
set h 0.0            ;# x contacts of the input and restore devices
set pull -1.485      ;# pull-up pair, turned so that its shared drain faces the gap
set a -1.3           ;# reset discharge
set c 0.78           ;# NOR x leg
set d 1.78           ;# NOR rst leg
set e 3.08           ;# rst inverter
set left [expr {$pull - 1.365}]
set right [expr {$e + 0.6}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Each device is drawn in its own cell by the kit's generator and placed by the centre of its
# diffusion, because the generator shifts a device whose poly contacts are on one side only.
proc device {name kind x y params {orientation 0}} {
    load ${::top}_$name
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] {guard 0 viagate 0} $params]
    box values -20um -20um 20um 20um
    select area [string index $kind 0]diff
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set cx [magic::i2u [expr {($x1 + $x2) / 2.0}]]
    set cy [magic::i2u [expr {($y1 + $y2) / 2.0}]]
    load $::top
    getcell ${::top}_$name $orientation child ${cx}um ${cy}um parent ${x}um ${y}um
}

# m1 strip on a contact column
proc strip {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# NMOS below, PMOS above, one poly through the gap with the NMOS pad only
proc column {name x wn wp {pmos {}}} {
    set common {l 0.15 nf 1}
    device ${name}n nfet_01v8 $x [expr {-$wn / 2.0}] [concat $common w $wn topc 1 botc 0]
    device ${name}p pfet_01v8 $x [expr {$::gap + $wp / 2.0}] [concat $common w $wp topc 0 botc 0 $pmos]
    rect poly [expr {$x - 0.075}] 0.3 [expr {$x + 0.075}] $::gap
}

load $top
snap internal

# FIRST STAGE
# x is a short li cross in the gap: the drains of the input and restore devices on one column,
# the pull-up's shared drain to the left and the NOR gate pad to the right. None of them
# carries m1, which keeps x clear of the supply strips. The input device gets short contacts
# (diffcov 10) because li over its 2 um drain weighs on x about as much as the li cross.
device xn1 nfet_01v8_lvt [expr {$h - 0.22}] -1.0 {w 2 l 0.15 nf 1 topc 0 botc 1 viasrc 0 diffcov 10}
device xpr pfet_01v8 [expr {$h - 0.22}] [expr {$gap + 0.21}] {w 0.42 l 0.15 nf 1 topc 1 botc 0 viasrc 0 viadrn 0}
mcon [expr {$h - 0.44}] [expr {$gap + 0.335}]
device xp1 pfet_01v8 $pull $line_y {w 0.5 l 1 nf 2 topc 1 botc 0 viasrc 0} 270
device xdis nfet_01v8 $a -2.09 {w 0.42 l 0.15 nf 1 topc 1 botc 0}

# OUTPUT NOR AND RST INVERTER
# The x leg has a plain poly through the gap with a single pad on the x line.
device xnor_xn nfet_01v8 $c -0.25 {w 0.5 l 0.15 nf 1 topc 0 botc 0 viasrc 0}
device xnor_xp pfet_01v8 $c [expr {$gap + 1.0}] {w 2 l 0.15 nf 1 topc 0 botc 0 viasrc 0}
rect poly [expr {$c - 0.075}] 0.0 [expr {$c + 0.075}] $gap
rect poly [expr {$c - 0.165}] [expr {$line_y - 0.135}] [expr {$c + 0.165}] [expr {$line_y + 0.135}]
rect li [expr {$c - 0.165}] [expr {$line_y - 0.085}] [expr {$c + 0.165}] [expr {$line_y + 0.085}]
rect polycont [expr {$c - 0.085}] [expr {$line_y - 0.085}] [expr {$c + 0.085}] [expr {$line_y + 0.085}]
column xnor_rst $d 0.5 2 {viadrn 0 viasrc 0}
column xinv $e 0.42 0.42

# x
rect li [expr {$h - 0.085}] -1.0 [expr {$h + 0.085}] [expr {$gap + 0.1}]
rect li [expr {$pull + 0.2}] [expr {$line_y - 0.085}] $c [expr {$line_y + 0.085}]

# sense
rect li [expr {$a + 0.135}] -2.36 [expr {$a + 0.305}] -2.0
rect li [expr {$a + 0.135}] -2.36 [expr {$h - 0.12}] -2.19
rect m1 [expr {$a + 0.105}] -2.3 [expr {$a + 0.335}] -1.88

# vbp
rect li [expr {$pull - 0.655}] [expr {$line_y - 0.2}] [expr {$pull - 0.485}] [expr {$line_y + 0.2}]
mcon [expr {$pull - 0.57}] $line_y
rect m1 [expr {$pull - 0.715}] [expr {$line_y - 0.2}] [expr {$pull - 0.425}] [expr {$line_y + 0.2}]

# y
rect li [expr {$c + 0.135}] 1.2 [expr {$d - 0.135}] 1.37

# det
strip [expr {$d + 0.22}] -0.5 [expr {$gap + 0.265}]
mcon [expr {$d + 0.22}] [expr {$gap + 0.15}]
rect li [expr {$c + 0.135}] -0.87 [expr {$c + 0.305}] -0.4
rect li [expr {$c + 0.135}] -0.87 [expr {$d + 0.305}] -0.7
rect li [expr {$d + 0.135}] -0.87 [expr {$d + 0.305}] -0.4

# rst
# Runs in m2 below the NMOS drains, away from x.
set tap_x [expr {$d + 0.65}]
set rst_y -1.45
rect li $d [expr {$line_y - 0.085}] $e [expr {$line_y + 0.085}]
mcon $tap_x $line_y
via1 $tap_x $line_y
rect li [expr {$a - 0.085}] -1.69 [expr {$a + 0.085}] [expr {$rst_y + 0.085}]
mcon $a $rst_y
via1 $a $rst_y
rect m2 [expr {$a - 0.1}] [expr {$rst_y - 0.1}] [expr {$tap_x + 0.1}] [expr {$rst_y + 0.1}]
rect m2 [expr {$tap_x - 0.1}] [expr {$rst_y - 0.1}] [expr {$tap_x + 0.1}] $line_y

# rstb
# The restore source reaches vdd through the pull-up's upper contact, which leaves room for
# the gate via above the restore device.
set pad_y [expr {$gap + 1.05}]
rect m1 [expr {$pull - 0.115}] [expr {$gap + 0.4}] [expr {$h - 0.295}] [expr {$gap + 0.63}]
rect m1 [expr {$pull - 0.115}] [expr {$gap + 0.4}] [expr {$pull + 0.115}] [expr {$line_y + 1.3}]
rect li [expr {$h - 0.305}] [expr {$gap + 0.61}] [expr {$h - 0.135}] [expr {$pad_y + 0.085}]
mcon [expr {$h - 0.22}] $pad_y
via1 [expr {$h - 0.22}] $pad_y
strip [expr {$e + 0.22}] -0.42 [expr {$pad_y + 0.16}]
via1 [expr {$e + 0.22}] $pad_y
rect m2 [expr {$h - 0.22}] [expr {$pad_y - 0.1}] [expr {$e + 0.22}] [expr {$pad_y + 0.1}]

# SUPPLY STRIPS
foreach {x end} [list [expr {$a - 0.22}] -1.9 [expr {$h - 0.44}] -1.0 [expr {$c - 0.22}] -0.3 [expr {$d - 0.22}] -0.3 [expr {$e - 0.22}] -0.3] {
    strip $x [expr {$vss_y - 0.1}] $end
}
foreach x [list [expr {$c - 0.22}] [expr {$e - 0.22}]] {
    strip $x [expr {$gap + 0.3}] [expr {$vdd_y + 0.1}]
}
set rail_x [expr {$pull - 1.05}]
strip $rail_x [expr {$line_y - 1.405}] [expr {$vdd_y + 0.1}]
foreach y [list [expr {$line_y - 1.29}] [expr {$line_y + 1.29}]] {
    rect m1 [expr {$rail_x - 0.115}] [expr {$y - 0.115}] [expr {$pull - 0.2}] [expr {$y + 0.115}]
}

# TAPS AND RAILS
rect nwell $left 0.34 $right [expr {$vdd_y + 0.42}]
foreach {y diffusion contact} [list $vss_y psd psc $vdd_y nsd nsc] {
    rect $diffusion [expr {$left + 0.2}] [expr {$y - 0.205}] [expr {$right - 0.2}] [expr {$y + 0.205}]
    rect li [expr {$left + 0.27}] [expr {$y - 0.085}] [expr {$right - 0.27}] [expr {$y + 0.085}]
    rect $contact [expr {$left + 0.35}] [expr {$y - 0.085}] [expr {$right - 0.35}] [expr {$y + 0.085}]
    rect viali [expr {$left + 0.35}] [expr {$y - 0.085}] [expr {$right - 0.35}] [expr {$y + 0.085}]
    rect m1 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
pin vdd metal1 $left [expr {$vdd_y - 0.2}] $right [expr {$vdd_y + 0.2}]
pin vss metal1 $left [expr {$vss_y - 0.2}] $right [expr {$vss_y + 0.2}]
pin sense metal1 [expr {$a + 0.105}] -2.3 [expr {$a + 0.335}] -1.88
pin vbp metal1 [expr {$pull - 0.715}] [expr {$line_y - 0.2}] [expr {$pull - 0.425}] [expr {$line_y + 0.2}]
pin rst metal2 [expr {$a + 0.2}] [expr {$rst_y - 0.1}] [expr {$h - 0.6}] [expr {$rst_y + 0.1}]
pin det metal1 [expr {$d + 0.105}] -0.5 [expr {$d + 0.335}] 0.0

file mkdir build/layout
gds write build/layout/$top.gds
quit -noprompt
