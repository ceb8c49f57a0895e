* bias_pair: lvt follower and detector in one n-well, follower degeneration, coupling capacitor
.subckt bias_pair vdd vss pre anode sense ccb

* FOLLOWER M_F
* One unit device for M_F and M_D, so that V_T, its corner shift and the narrow-width terms cancel.
* The well is tied to vdd, not to pre. Both devices share the well and see nearly the same source
* voltage, so their V_T still cancel, and the body effect lifts pre by 0.1 to 0.15 V, which keeps
* M_D saturated at the trip when a hot lvt PMOS has a lower V_T than the first stage's NMOS.
xmf0 vss anode pf vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ four units: the first code that trips sits at low inversion, so the top of the range is high
xmf1 vss anode pf vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf2 vss anode pf vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf3 vss anode pf vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FOLLOWER DEGENERATION
* The follower's current, which grows with the code, drops across R_F, so the span of the range
* grows by about R_F (I_T(31) - I_L) while the first code that trips keeps its threshold.
xrf pre pf vss sky130_fd_pr__res_high_po_0p35 l=48.35   $ about 50 kOhm, 0.13 V at code 31; more slows the relaxation of pre after rst

* DETECTOR M_D
xmd0 sense vss pre vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ four units: fewer raise the top of the range but slow the charge of the sense node at fs_hot
xmd1 sense vss pre vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd2 sense vss pre vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd3 sense vss pre vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.6 ad=0.145 as=0.145 pd=1.58 ps=1.58

* COUPLING C_c
* About 390 fF, about eight times the own capacitance of pre (DAC drains, pair sources and gates), so most of the anode
* step reaches M_D. Its size is bounded by the pair start-up at ss_cold, since C_c hangs on pre while calibrating. Its anode plate is a pin of its own (ccb), which the coupling switch ties to the anode while armed.
xcc pre ccb sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.ends bias_pair
