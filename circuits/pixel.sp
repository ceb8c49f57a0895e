* pixel: Thoquen front end with estimated wire loads between blocks
.subckt pixel vdd vss anode vref iref det code4 code3 code2 code1 code0 cal sel1 sel0
xdac vdd vss iref code4 code3 code2 code1 code0 pre sense vbho bias_dac
xpair vdd vss pre anode sense ccb bias_pair
xcomp vdd vss sense iref rst det comparator
xhold vdd vss vbho det cal sel1 sel0 q_on rst holdoff_delay
xquench vdd vss q_on anode quench_switch
xreset vdd vss rst cal q_on anode reset_switch
xcal vdd vss cal vref anode cal_switch
xcouple vdd vss anode ccb det rst cal vref coupling_switch

* WIRE LOADS BETWEEN BLOCKS
* Estimates of the wires that join the blocks. The wiring inside the drawn blocks comes from
* their extracted layouts, so none of it is counted here.
* anode, pre and sense carry the allowances of the floorplan and growth budget in the mismatch
* notes, not only today's wire, because the detection delay is sized against them.
cw_anode anode vss 10f   $ allowance
cw_pre pre vss 6f        $ allowance
cw_sense sense vss 3f    $ allowance
cw_det det vss 3f
cw_q_on q_on vss 2f
cw_rst rst vss 3f
cw_ccb ccb vss 2f
cw_vbho vbho vss 3f
cw_iref iref vss 5f
.ends pixel
