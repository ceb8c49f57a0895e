* quench_switch alone: q_on rising to the anode above the excess bias

* SUPPLY
vdd vdd 0 {vdd}

* DRIVE
vq q_on_source 0 pwl(0 0 1n 0 1.05n {vdd})
rq q_on_source q_on 1k

* BLOCK
xdut vdd 0 q_on anode quench_switch

* LOADS
* The anode starts discharged, as after a reset, and carries the SPAD and the pixel's wiring.
canode anode 0 130f
.ic v(anode)=0

.tran 1p 4n 0 1p
.save v(vdd) v(q_on) v(anode)

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran quench_s trig v(q_on) val=$&half rise=1 targ v(anode) val=1.2 rise=1
meas tran quench_06_s trig v(q_on) val=$&half rise=1 targ v(anode) val=0.6 rise=1
meas tran anode_final find v(anode) at=4n
let quench_ns = quench_s * 1e9
let quench_06_ns = quench_06_s * 1e9
echo "quench_ns = $&quench_ns"
echo "quench_06_ns = $&quench_06_ns"
echo "anode_final_v = $&anode_final"
.endc
.end
