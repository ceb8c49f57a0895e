* holdoff_delay: starved hold-off ramp, quench gating and the reset one-shot
.subckt holdoff_delay vdd vss vbho det cal sel1 sel0 q_on rst

* RAMP CURRENT
* Every unit is the device of the line's diode in bias_dac (0.5/4, 0.28 uA), so each ratio is a unit count.
* Eight units at setting 01 (2.2 uA) let a gate-oxide capacitor set most of the ramp capacitance; units
* are chosen at their gates, so no switch sits in the ramp path and no node between unit and ramp is
* left at vdd to dump into the ramp at its start.
xua0 charge vbho vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ group A, two units, always on
xua1 charge vbho vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xub0 charge gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ group B, two units, off at 11
xub1 charge gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuc0 charge gate_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ group C, four units, on at 00 and 01
xuc1 charge gate_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuc2 charge gate_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuc3 charge gate_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xud0 charge gate_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ group D, eight units, on at 00 only
xud1 charge gate_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xud2 charge gate_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xud3 charge gate_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xud4 charge gate_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xud5 charge gate_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xud6 charge gate_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xud7 charge gate_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Units in use leave triode at every ramp start and return at its end, and their channel charge kicks vbho.
* The line is decoupled here, which holds the kick of the eight units near 10 mV.
xdecap vdd vbho vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ about 0.5 pF, low V_T so it stays inverted at ss_cold

* SETTING SWITCHES
* Static gate selection: an enabled group's gates follow vbho through a pass device, a disabled group's
* gates sit at vdd. Regular-V_T pass and pull-up devices of L 0.5 leak under 1 nA into vbho at 125 C.
xb1p en_b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ en_b = NAND(sel1, sel0), minimum
xb0p en_b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum
xb1n en_b sel1 en_b_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xb0n en_b_s sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum
xcp en_c sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ en_c = NOT sel1, minimum
xcn en_c sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum
xe1p en_d_s sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ en_d = NOR(sel1, sel0), minimum
xe0p en_d sel0 en_d_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xe1n en_d sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum
xe0n en_d sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum
xgbn gate_b en_b vbho vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ passes vbho, settles the group's kick within 1 ns
xgbp gate_b en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ parks the gates at vdd
xgcn gate_c en_c vbho vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xgbn
xgcp gate_c en_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as xgbp
xgdn gate_d en_d vbho vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xgbn
xgdp gate_d en_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as xgbp

* RAMP
* Low-V_T pair so that 2 uA still passes near the 0.8 V trip at ss_cold.
xstartn charge clear_b ramp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xstartp ramp clear charge vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ shortest lvt PMOS
xclear ramp discharge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ holds the ramp at 0 while the units' drains dump about 10 fC into it
* The ramp is a gate-oxide capacitor, which the corners do not move, inverted over the whole swing (vdd - ramp
* stays above 0.75 V). It is about 60 % of the 23 fF on the ramp; the rest is the units' drains, the start
* pair and the comparator's input.
xcap vdd ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.35 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 10 fF, 8.5 ns at 2.2 uA

* THRESHOLD
* The ramp trips at vref_h, the gate voltage of a low-V_T NMOS diode fed by one unit of the line. At 0.28 uA
* its length puts it at its zero-temperature-coefficient point (0.76 V, within 1 mV from -40 to 125 C), and
* vref_h rises with the line current, which takes back about a quarter of the line's spread.
xrl vref_h vbho vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58                             $ one unit, 0.28 uA, the block's only static current
xrd vref_h vref_h vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ zero-temperature-coefficient density at one unit
xrc vss vref_h vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ about 130 fF, holds the comparator's kick on vref_h under 1 mV
* Comparator: a low-V_T pair into a mirror, on only while the ramp runs, then one NMOS gain stage.
xpa pd_a ramp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ offset about 8 mV against 6 fF on the ramp
xpb out vref_h tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ as xpa
xtail tail clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum; a wider tail starves the mirror at 1.62 V
xma pd_a pd_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ L 0.35 keeps the pair saturated at sf 1.62 V -40 C
xmb out pd_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ as xma
xoutc out clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum, holds out low while the ramp is held
xin ho_b out vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ switches once out passes a low V_T, not mid-supply
xip ho_b vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ weak load, draws only between the trip and the clear
xsnap ramp ho_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, pulls the ramp up once tripped so the pair stays steered
xhp ho ho_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, light load on ho_b
xhn ho ho_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum

* QUENCH GATING
xap1 armed_1 ho vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1           $ three in series
xap2 armed_2 rst armed_1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1      $ three in series
xap3 armed cal_mask armed_2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ three in series
xan1 armed ho vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum
xan2 armed rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xan3 armed cal_mask vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xqp1 q_on_b det vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ twice minimum, det to q_on is on the quench path
xqp2 q_on_b armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ as xqp1
xqn1 q_on_b det q_on_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ two in series
xqn2 q_on_s armed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26         $ two in series
xop q_on q_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94           $ quench driver input, about 2 fF, and wire
xon q_on q_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ half of xop for equal edges

* RAMP CLEAR
* The ramp is held by the hold-off pulse rather than by rst, so the end of the calibration pulse cannot start a ramp.
xcp1 clear_p det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum
xcp2 clear ho_pulse clear_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xcp3 clear cal_mask_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum
xcn1 clear det clear_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum
xcn2 clear ho_pulse clear_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xcn3 clear_n cal_mask_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xwp clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum
xwn clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum

* RAMP RELEASE
* The ramp is released about 0.5 ns after the units connect, so that their drains' dump goes to vss.
xl1p clear_d1 clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum
xl1n clear_d1 clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ slow fall, half the delay
xl2p clear_late_b clear_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ slow rise, half the delay
xl2n clear_late_b clear_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum
xyp1 discharge clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum
xyp2 discharge clear_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum
xyn1 discharge clear_b discharge_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum
xyn2 discharge_s clear_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum

* HOLD-OFF END ONE-SHOT
* rst lasts 1.4 to 2.6 ns, long enough for the anode to fall and for pre to relax while C_c floats.
* Only the falling edge of ho_d2 is slow, so the chain recovers within a nanosecond of ho falling
* and a photon right after re-arm still gets a full rst.
xd0p ho_d0 ho vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum, buffers ho from the long gates
xd0n ho_d0 ho vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum
xd1p ho_d1 ho_d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum
xd1n ho_d1 ho_d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum, fast recovery
xd2p ho_d2 ho_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ minimum
xd2n ho_d2 ho_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ slow fall sets the rst width
xd2c vss ho_d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ about 40 fF of gate for that fall
xd3p ho_late ho_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xd3n ho_late ho_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, fast recovery
* rst can rise only once q_on is low, so quench and reset never overlap.
xep1 ho_pulse_1 q_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1              $ three in series
xep2 ho_pulse_2 ho_d0 ho_pulse_1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ three in series
xep3 ho_pulse ho_late ho_pulse_2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ three in series
xen1 ho_pulse q_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ minimum
xen2 ho_pulse ho_d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ minimum
xen3 ho_pulse ho_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum

* CALIBRATION END ONE-SHOT
xkp cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ minimum
xkn cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ minimum
xf1p cal_d1 cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ minimum
xf1n cal_d1 cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ minimum
xf2p cal_d2 cal_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ minimum
xf2n cal_d2 cal_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ about as long as the hold-off's rst
xf3p cal_late_b cal_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xf3n cal_late_b cal_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ as xf2n
xgp1 cal_pulse_1 cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ two in series
xgp2 cal_pulse cal_late_b cal_pulse_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xgn1 cal_pulse cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ minimum
xgn2 cal_pulse cal_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum
* q_on and the ramp stay masked until the calibration pulse has ended, because det may be high when cal falls.
xmp1 cal_mask cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ minimum
xmp2 cal_mask cal_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ minimum
xmn1 cal_mask cal_b cal_mask_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xmn2 cal_mask_s cal_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum
xbp cal_mask_b cal_mask vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ minimum
xbn cal_mask_b cal_mask vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ minimum

* RESET OUTPUT
xrp1 rst_b_1 ho_pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ two in series
xrp2 rst_b cal_pulse rst_b_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ two in series
xrn1 rst_b ho_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum
xrn2 rst_b cal_pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ minimum
xsp rst rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ 15 fF of reset driver and comparator gates, 0.15 ns edge
xsn rst rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ half of xsp

.ends holdoff_delay
