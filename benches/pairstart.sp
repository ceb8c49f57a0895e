Thoquen bias pair and DAC start-up from a supply ramp

.option num_threads=1
.csparam supply={vdd}

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 50n {vdd})
iiref iref 0 pwl(0 0 50n 1u)
vcode4 code4 0 pwl(0 0 50n {vdd})
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vrst rst 0 0
* start=1 holds pre at vdd through a bench switch until 60 ns, start=0 lets it start at 0
.param start=0
vpup pup_b 0 pwl(0 0 50n {vdd*(1-start)} 60n {vdd*(1-start)} 61n {vdd})

* ANODE AT THE CALIBRATION REFERENCE
vvref vref 0 0.15
ranode vref anode 50k
canode anode 0 100f

xdac vdd 0 iref code4 code3 code2 code1 code0 pre sense vbho bias_dac
* The coupling switch holds C_c's lower plate at a fifth of vref, near vss, while cal is high.
xpair vdd 0 pre anode sense 0 bias_pair
xhigh pre pup_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp vdd 0 sense iref rst det comparator

.control
set num_threads=1
save time pre vdd
tran 0.5n 2u 0 1n uic
write pairstart_low.raw
alterparam start=1
reset
tran 0.5n 2u 0 1n uic
write pairstart_high.raw
.endc

.end
