* cal_switch: long-channel switch from the reference to the anode
.subckt cal_switch vdd vss cal vref anode
* About 45 to 85 kOhm over the corners, at least 25 kOhm: a photon during calibration then carries
* under 50 uA and quenches passively, and the anode still settles to vref in about 10 ns.
xsw anode cal vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cal_switch
