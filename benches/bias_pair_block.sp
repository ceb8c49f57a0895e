* bias_pair alone: anode step coupled onto pre

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
* The DAC's pre current comes from an ideal source here. The resistor holds sense near 0.1 V,
* where the first stage's gate sits before a detection.
ipre vdd pre 5u
rsense sense 0 33k

* DRIVE
vanode anode_source 0 pwl(0 0 1n 0 1.05n 0.5)
ranode anode_source anode 2k

* BLOCK
xdut vdd 0 pre anode sense anode bias_pair

* LOADS
canode anode 0 5f
cpre pre 0 2f
csense sense 0 3f      $ first stage and reset gates

.tran 1p 2n 0 1p
.save v(pre) v(anode) v(sense)

.control
set num_threads=1
run
meas tran pre_rest find v(pre) at=0.99n
meas tran anode_rest find v(anode) at=0.99n
meas tran sense_rest find v(sense) at=0.99n
meas tran pre_step find v(pre) at=1.15n
meas tran anode_step find v(anode) at=1.15n
let coupling_ratio = (pre_step - pre_rest) / (anode_step - anode_rest)
echo "coupling_ratio = $&coupling_ratio"
echo "pre_rest_v = $&pre_rest"
echo "sense_rest_v = $&sense_rest"
.endc
.end
