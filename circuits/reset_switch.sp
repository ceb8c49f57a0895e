* reset_switch: reset NMOS, its driver, and the anode keeper
.subckt reset_switch vdd vss rst cal q_on anode

* DRIVER
xn1 n1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ taper of about 3 to the reset gate
xp1 n1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2 rg n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ gate of the reset NMOS is about 8 fF
xp2 rg n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SWITCH
xr anode rg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ the anode must be down while pre is still held, so it carries C_c as well as 130 fF

* KEEPER
* Off during calibration, so that a photon there cannot latch through the keeper and the reference
* is not divided. Off while q_on is high too, where it would only burn current against the quench switch.
xn3 keep cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn4 keep q_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 keep_s cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ two in series
xp4 keep q_on keep_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk anode keep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ about 100 uS: absorbs the refill of pre after reset; stronger steals avalanche current at ss_hot
.ends reset_switch
