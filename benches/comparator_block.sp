* comparator alone: sense step to det

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE LINE
* Nine-unit diode on 1 uA, as on the pixel's iref line, so the two source units carry about 0.22 uA.
xd0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
iref vbp 0 1u
cvbp vbp 0 5f

* DRIVE
vrst rst_source 0 0
rrst rst_source rst 1k
vsense sense_source 0 pwl(0 0.05 2n 0.05 2.05n 0.7)
rsense sense_source sense 5k

* BLOCK
xdut vdd 0 sense vbp rst det comparator

* LOADS
cdet det 0 10f

.tran 1p 12n 0 1p
.save v(vdd) v(sense) v(det)

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran delay_s trig v(sense) val=0.4 rise=1 targ v(det) val=$&half rise=1
meas tran det_rest find v(det) at=1.9n
let delay_ns = delay_s * 1e9
echo "delay_ns = $&delay_ns"
echo "det_rest_v = $&det_rest"
.endc
.end
