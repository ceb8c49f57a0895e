* coupling_switch: C_c floats on its anode side from detection until pre has relaxed in rst, and in calibration
.subckt coupling_switch vdd vss anode ccb det rst cal vref

* OPEN WINDOW
* S opens on det and stays open into rst until d3 falls, so the anode's quench swing and its fall
* in rst never reach pre. While S is open M_F is off and pre drifts up only by the pair's small
* excess current, so the sense node and det stay high for the whole hold-off. In rst pre relaxes
* without C_c in about 0.5 ns, and S closes while rst still holds the anode at 0 V.
* S is also open while cal is high and for about 1 ns after cal falls, until rst has taken over.
xe1p cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1n cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2p e2 cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2n e2 cal_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ slow fall, as d1
xe2c vdd e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ gate load on e2 for the delay
xe3p e3 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3n e3 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe4p cal_late e3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe4n cal_late e3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1p d1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1n d1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ slow fall, S closes 0.5 to 1 ns into rst
xd1c vdd d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ gate load on d1 for the delay
xd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ d1 with a sharp edge, for the gate below
xd3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1p a1 cal_late vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62      $ wide, so S closes in rst as fast as with det alone
xa2p a2 det a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa3p open_b rst a2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa4p open_b d3 a2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1n open_b cal_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2n open_b det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3n open_b rst a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4n a3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SWITCH
xs anode open_b ccb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ about 90 ohm with the anode at 0.5 V; wider only adds junction on the anode

* LOWER PLATE IN CALIBRATION
* While cal is high ccb sits at a fifth of vref, so C_c holds pre's calibration level less 30 mV.
* The pair stands at its trip in calibration and 28 to 59 mV under it once armed, so when the
* calibration-end rst closes S onto the grounded anode pre lands 12 to 36 mV under the trip, near
* its armed level. Held at the anode's 150 mV it would land far below that, and at vss on the trip.
* The clamp opens on cal itself, before S closes. The divider draws 0.3 uA from vref in
* calibration only.
xclamp ccb cal tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
xtop1 vref top1 vss sky130_fd_pr__res_high_po_0p35 l=95     $ one unit, about 100 kOhm; xhigh_po units upset the pixel's operating point
xtop2 top1 top2 vss sky130_fd_pr__res_high_po_0p35 l=95
xtop3 top2 top3 vss sky130_fd_pr__res_high_po_0p35 l=95
xtop4 top3 tap vss sky130_fd_pr__res_high_po_0p35 l=95
xbottom tap foot vss sky130_fd_pr__res_high_po_0p35 l=95
xfoot foot cal vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ a few kOhm under the unit, off once armed

* CHARGE COMPENSATION
* The anode climbs about 0.5 V before S opens, and C_c keeps too little of it (its ratio to pre
* is about 0.93, and M_D draws charge from pre into the sense node), so pre would land 40 to 60 mV
* under rest. kb falls from vdd once S is open and pushes ccb down, which the stored voltage gains.
* kb is precharged to vdd only after S has closed in rst, into the anode held by rst, and then
* floats, so C_k is no load on the anode while the pixel is armed.
xo1p open open_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo1n open open_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1p charge_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2p charge_b open_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1n charge_b rst k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2n k1 open_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkup kb charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkdn kb open vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck ccb kb sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6       $ about 45 fF, sets where pre lands
.ends coupling_switch
