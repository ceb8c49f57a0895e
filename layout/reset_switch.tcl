set top reset_switch
set gap 1.0          ;# NMOS diffusion tops at y = 0, PMOS diffusion bottoms at y = gap
set vss_y -2.55      ;# substrate tap and vss rail centre
set vdd_y 3.55       ;# well tap and vdd rail centre
set right 9.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Each device is drawn in its own cell by the kit's generator and placed by the centre of its
# diffusion, because the generator shifts a device whose poly contacts are on one side only.
proc device {name kind x y params} {
    load ${::top}_$name
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] {guard 0} $params]
    box values -20um -20um 20um 20um
    select area [string index $kind 0]diff
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set cx [magic::i2u [expr {($x1 + $x2) / 2.0}]]
    set cy [magic::i2u [expr {($y1 + $y2) / 2.0}]]
    load $::top
    getcell ${::top}_$name child ${cx}um ${cy}um parent ${x}um ${y}um
}

# Column of one NMOS and one PMOS on a common gate, with the gate contacts between the rows and
# the input pad on the left. Returns the input pad centre and the x of the drain contacts.
# One finger: the left contact goes to the rails. Two fingers: the outer ones do.
proc column {name x wn wp nf} {
    set gap $::gap
    set common [list l 0.15 nf $nf viagate 0 min_allc 0]
    device ${name}n nfet_01v8 $x [expr {-$wn / 2.0}] [concat $common w $wn topc 1 botc 0]
    device ${name}p pfet_01v8 $x [expr {$gap + $wp / 2.0}] [concat $common w $wp topc 0 botc 1]
    if {$nf == 1} {
        set half 0.165
        set pad [expr {$x - 0.3}]
        set sources [list [expr {$x - 0.22}]]
        set drain [expr {$x + 0.22}]
    } else {
        set half 0.405
        set pad [expr {$x - 0.6}]
        set sources [list [expr {$x - 0.48}] [expr {$x + 0.48}]]
        set drain $x
    }
    rect poly [expr {$x - $half}] 0.11 [expr {$x + $half}] [expr {$gap - 0.155}]
    rect li [expr {$x - $half}] 0.19 [expr {$x + $half}] [expr {$gap - 0.235}]
    rect li [expr {$pad - 0.085}] 0.395 $x 0.565
    rect viali [expr {$pad - 0.085}] 0.395 [expr {$pad + 0.085}] 0.565
    rect m1 [expr {$pad - 0.145}] 0.365 [expr {$pad + 0.145}] 0.595
    return [list $pad $sources $drain]
}

# m1 strip on a contact column from y1 to y2
proc strip {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc inverter {name x wn wp nf} {
    lassign [column $name $x $wn $wp $nf] pad sources drain
    foreach source $sources {
        strip $source [expr {$::vss_y - 0.1}] -$wn
        strip $source [expr {$::gap + $wp}] [expr {$::vdd_y + 0.1}]
    }
    strip $drain -0.1 [expr {$::gap + 0.1}]
    return [list $pad $drain]
}

# Via from m1 to m2
proc via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

load $top

# DRIVER
set stage1 [inverter x1 0.7 0.84 1.68 1]
set stage2 [inverter x2 2.1 1 2 2]
set rst_pad [list [expr {[lindex $stage1 0] - 0.295}] 0.365 [expr {[lindex $stage1 0] + 0.145}] 0.595]
rect m1 {*}$rst_pad
rect m1 [lindex $stage1 1] 0.365 [lindex $stage2 0] 0.595

# SWITCH
# Both fingers take their gate contact at the top, and the two poly pads are merged because
# they are closer than the poly spacing. The anode is the middle contact.
set xr 3.7
device xr nfet_01v8 $xr -1 {w 2 l 0.15 nf 2 min_allc 0 topc 1 botc 0}
rect poly [expr {$xr - 0.405}] 0.11 [expr {$xr + 0.405}] 0.44
rect li [expr {$xr - 0.405}] 0.19 [expr {$xr + 0.405}] 0.36
rect m1 [lindex $stage2 1] 0.16 [expr {$xr + 0.385}] 0.39
foreach source [list [expr {$xr - 0.48}] [expr {$xr + 0.48}]] {
    strip $source [expr {$vss_y - 0.1}] -2
}

# KEEPER
set xk 5.55
device xk nfet_01v8 $xk -0.21 {w 0.42 l 1.2 topc 1 botc 0}
strip [expr {$xk + 0.745}] [expr {$vss_y - 0.1}] -0.42
strip $xr -1.94 -0.06
via $xr -0.3
via [expr {$xk - 0.745}] -0.3
rect m2 $xr -0.48 [expr {$xk - 0.745}] -0.12

# KEEPER GATE
# NOR of cal and q_on: parallel NMOS, series PMOS with keep_s between the two.
set xa 7.15
set xb 8.35
lassign [column xa $xa 0.42 0.84 1] cal_pad
lassign [column xb $xb 0.42 0.84 1] q_on_pad
strip [expr {$xa - 0.22}] [expr {$vss_y - 0.1}] -0.42
strip [expr {$xb - 0.22}] [expr {$vss_y - 0.1}] -0.42
strip [expr {$xa - 0.22}] 1.84 [expr {$vdd_y + 0.1}]
rect m1 [expr {$xa + 0.105}] 1.0 [expr {$xb - 0.105}] 1.84
strip [expr {$xb + 0.22}] -0.1 1.1

# The cal NMOS drain reaches keep on li below the rows, passing under the q_on NMOS source strip.
rect li [expr {$xa + 0.135}] -0.85 [expr {$xa + 0.305}] -0.3
rect li [expr {$xa + 0.135}] -0.85 [expr {$xb + 0.305}] -0.68
rect li [expr {$xb + 0.135}] -0.85 [expr {$xb + 0.305}] -0.3
via [expr {$xb + 0.22}] 0.275
via $xk 0.275
rect m2 $xk 0.095 [expr {$xb + 0.22}] 0.455

set cal_pad [list [expr {$cal_pad - 0.295}] 0.365 [expr {$cal_pad + 0.145}] 0.595]
set q_on_pad [list [expr {$q_on_pad - 0.295}] 0.365 [expr {$q_on_pad + 0.145}] 0.595]
rect m1 {*}$cal_pad
rect m1 {*}$q_on_pad

# TAPS AND RAILS
rect nwell 0 0.5 $right [expr {$vdd_y + 0.42}]
foreach {y diffusion contact} [list $vss_y psd psc $vdd_y nsd nsc] {
    rect $diffusion 0.2 [expr {$y - 0.205}] [expr {$right - 0.2}] [expr {$y + 0.205}]
    rect li 0.27 [expr {$y - 0.085}] [expr {$right - 0.27}] [expr {$y + 0.085}]
    rect $contact 0.35 [expr {$y - 0.085}] [expr {$right - 0.35}] [expr {$y + 0.085}]
    rect viali 0.35 [expr {$y - 0.085}] [expr {$right - 0.35}] [expr {$y + 0.085}]
    rect m1 0 [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}
pin vdd metal1 0 [expr {$vdd_y - 0.2}] $right [expr {$vdd_y + 0.2}]
pin vss metal1 0 [expr {$vss_y - 0.2}] $right [expr {$vss_y + 0.2}]
pin rst metal1 {*}$rst_pad
pin cal metal1 {*}$cal_pad
pin q_on metal1 {*}$q_on_pad
pin anode metal1 [expr {$xr - 0.115}] -1.94 [expr {$xr + 0.115}] -0.06

file mkdir build/layout
gds write build/layout/$top.gds
quit -noprompt
