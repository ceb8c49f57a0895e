* reset_switch alone: rst rising to the anode back at vss

* SUPPLY
vdd vdd 0 {vdd}

* DRIVE
* rst rises soon after the start, because the keeper is already on and slowly drains the anode.
vrst rst_source 0 pwl(0 0 0.2n 0 0.25n {vdd})
rrst rst_source rst 1k
rcal cal 0 1k
rq q_on 0 1k

* BLOCK
xdut vdd 0 rst cal q_on anode reset_switch

* LOADS
canode anode 0 130f
.ic v(anode)={vdd}

.tran 1p 3n 0 1p
.save v(vdd) v(rst) v(anode)

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran reset_s trig v(rst) val=$&half rise=1 targ v(anode) val=0.05 fall=1
meas tran anode_half_s trig v(rst) val=$&half rise=1 targ v(anode) val=$&half fall=1
meas tran anode_start find v(anode) when v(rst)=$&half rise=1
let reset_ns = reset_s * 1e9
let anode_half_ns = anode_half_s * 1e9
echo "reset_ns = $&reset_ns"
echo "anode_half_ns = $&anode_half_ns"
echo "anode_at_rst_v = $&anode_start"
.endc
.end
