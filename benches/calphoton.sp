Thoquen pixels trimmed by their engines, each but one with a photon just before a sample of det

.option num_threads=1
.param vex=0.6
.csparam supply={vdd}
.include circuits/pixel.sp
.include benches/spad.sp

* SUPPLIES
* Supply and bias reference come up in 20 ns, and enable rises at the end of the ramp.
vdd vdd 0 pwl(0 0 20n {vdd})
vlogic vlogic 0 pwl(0 0 20n {vdd})
vcathode cathode 0 {vex}
vhold hold 0 pwl(0 0 20n {vdd})
xtie 0 0 vlogic vlogic sel0_hi sel1_lo sky130_fd_sc_hd__conb_1

* REFERENCE
* 150 mV through the search, which ends at 3.05 us, then down, up and down past every threshold.
vvref vref_source 0 pwl(0 0.15 3.1u 0.15 3.15u 0.05 3.75u 0.3 4.35u 0.05)

* CLOCK AND ENABLE
* Rising edge n crosses vdd/2 at 50.5 + 100 n ns. Step s of the search sets its trial code at
* edge 5 + 5 s and the engine's first flop samples det at edges 6 + 5 s to 9 + 5 s, of which the
* last three decide, so a photon at 42.5 + 100 n ns comes 8 ns before the sample at edge n.
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clock 1k
cclock clock 0 10f
venable enable_source 0 pwl(0 0 20n 0 21n {vdd})
renable enable_source enable 1k
cenable enable 0 10f

* ONE PIXEL
* cal stays high, so the pixel stays tied to the reference for the sweeps after its search.
.subckt trial vdd vlogic vref_source cathode hold sel1 sel0 det_logic e4 e3 e2 e1 e0 trigger
xspad cathode anode trigger spad
iiref iref 0 pwl(0 0 20n 1u)
rvref vref_source vref 1k
xbcal hold 0 0 vlogic vlogic cal sky130_fd_sc_hd__buf_2
xb4 e4 0 0 vlogic vlogic code4 sky130_fd_sc_hd__buf_2
xb3 e3 0 0 vlogic vlogic code3 sky130_fd_sc_hd__buf_2
xb2 e2 0 0 vlogic vlogic code2 sky130_fd_sc_hd__buf_2
xb1 e1 0 0 vlogic vlogic code1 sky130_fd_sc_hd__buf_2
xb0 e0 0 0 vlogic vlogic code0 sky130_fd_sc_hd__buf_2
xpix vdd 0 anode vref iref det code4 code3 code2 code1 code0 cal sel1 sel0 pixel
xdetbuf det 0 0 vlogic vlogic det_logic sky130_fd_sc_hd__buf_2
.ends trial

* PIXELS
* Pixel 0 has no photon. Pixels 1 to 3 take theirs from the bench logic below, and pixel 4 comes
* 8 ns before the last deciding sample of the last step, whose trial code lies next to the
* trimmed one.
x0 vdd vlogic vref_source cathode hold sel1_lo sel0_hi det0 e0_4 e0_3 e0_2 e0_1 e0_0 trigger0 trial
x1 vdd vlogic vref_source cathode hold sel1_lo sel0_hi det1 e1_4 e1_3 e1_2 e1_1 e1_0 trigger1 trial
x2 vdd vlogic vref_source cathode hold sel1_lo sel0_hi det2 e2_4 e2_3 e2_2 e2_1 e2_0 trigger2 trial
x3 vdd vlogic vref_source cathode hold sel1_lo sel0_hi det3 e3_4 e3_3 e3_2 e3_1 e3_0 trigger3 trial
x4 vdd vlogic vref_source cathode hold sel1_lo sel0_hi det4 e4_4 e4_3 e4_2 e4_1 e4_0 trigger4 trial
vtrigger0 trigger0 0 0
vtrigger4 trigger4 0 pwl(0 0 2942.5n 0 2942.52n 1 2942.82n 1 2942.84n 0)

* PHOTONS AFTER THE FIRST CLEARED BIT
* The decision edge that clears a bit also sets the next trial code, so the first fall of a code
* bit once the search runs starts the step after a cleared bit. Pixel k fires 8 ns before the
* k-th deciding sample of that step, k + 1 edges after its trial code. Each delay is 350 ps short
* of 100 (k + 1) - 8 ns: 310 ps from the clock edge to the code bit, 10 ps each in the flip-flop
* and two gates, and 10 ps to the middle of the photon's rise.
* Only the first fall counts, so each pixel gets one photon.
vsearch search 0 pwl(0 0 600n 0 601n {vdd})
abridge_search [search] [search_d] to_digital
.subckt first_clear e4 e3 e2 e1 e0 search cleared
afall4 search ~e4 null null fall4 null flop
afall3 search ~e3 null null fall3 null flop
afall2 search ~e2 null null fall2 null flop
afall1 search ~e1 null null fall1 null flop
afall0 search ~e0 null null fall0 null flop
aany [fall4 fall3 fall2 fall1 fall0] cleared gate_or
.ends first_clear
xclear1 e1_4_d e1_3_d e1_2_d e1_1_d e1_0_d search_d cleared1_d first_clear
xclear2 e2_4_d e2_3_d e2_2_d e2_1_d e2_0_d search_d cleared2_d first_clear
xclear3 e3_4_d e3_3_d e3_2_d e3_1_d e3_0_d search_d cleared3_d first_clear
astart1 cleared1_d start1_d sample1
astop1 cleared1_d stop1_d sample1_late
astart2 cleared2_d start2_d sample2
astop2 cleared2_d stop2_d sample2_late
astart3 cleared3_d start3_d sample3
astop3 cleared3_d stop3_d sample3_late
apulse1 [start1_d ~stop1_d] pulse1_d gate_and
apulse2 [start2_d ~stop2_d] pulse2_d gate_and
apulse3 [start3_d ~stop3_d] pulse3_d gate_and
abridge_photon [pulse1_d pulse2_d pulse3_d] [trigger1 trigger2 trigger3] to_photon
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model sample1 d_buffer(rise_delay=191.65n fall_delay=191.65n)
.model sample1_late d_buffer(rise_delay=191.95n fall_delay=191.95n)
.model sample2 d_buffer(rise_delay=291.65n fall_delay=291.65n)
.model sample2_late d_buffer(rise_delay=291.95n fall_delay=291.95n)
.model sample3 d_buffer(rise_delay=391.65n fall_delay=391.65n)
.model sample3_late d_buffer(rise_delay=391.95n fall_delay=391.95n)
.model gate_and d_and(rise_delay=10p fall_delay=10p)
.model gate_or d_or(rise_delay=10p fall_delay=10p)
.model to_photon dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)

* ENGINES
* One d_cosim instance for all five, since Icarus runs one simulation in a process. The vectors
* are {det4 .. det0, enable, clk} and {code of engine 4 .. code of engine 0}, MSB first.
abridge_in [det4 det3 det2 det1 det0 enable clock] [det4_d det3_d det2_d det1_d det0_d enable_d
+ clock_d] to_digital
aengine [det4_d det3_d det2_d det1_d det0_d enable_d clock_d] [e4_4_d e4_3_d e4_2_d e4_1_d e4_0_d
+ e3_4_d e3_3_d e3_2_d e3_1_d e3_0_d e2_4_d e2_3_d e2_2_d e2_1_d e2_0_d e1_4_d e1_3_d e1_2_d e1_1_d
+ e1_0_d e0_4_d e0_3_d e0_2_d e0_1_d e0_0_d] engine
abridge_out [e4_4_d e4_3_d e4_2_d e4_1_d e4_0_d e3_4_d e3_3_d e3_2_d e3_1_d e3_0_d e2_4_d e2_3_d
+ e2_2_d e2_1_d e2_0_d e1_4_d e1_3_d e1_2_d e1_1_d e1_0_d e0_4_d e0_3_d e0_2_d e0_1_d e0_0_d] [e4_4
+ e4_3 e4_2 e4_1 e4_0 e3_4 e3_3 e3_2 e3_1 e3_0 e2_4 e2_3 e2_2 e2_1 e2_0 e1_4 e1_3 e1_2 e1_1 e1_0
+ e0_4 e0_3 e0_2 e0_1 e0_0] to_analog
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
.model engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_engine_array_cosim.vvp"]
+ delay=300p

.control
set num_threads=1
save time vdd clock x0.anode x0.det trigger0 e0_4 e0_3 e0_2 e0_1 e0_0 x1.anode x1.det trigger1
+ e1_4 e1_3 e1_2 e1_1 e1_0 x2.anode x2.det trigger2 e2_4 e2_3 e2_2 e2_1 e2_0 x3.anode x3.det
+ trigger3 e3_4 e3_3 e3_2 e3_1 e3_0 x4.anode x4.det trigger4 e4_4 e4_3 e4_2 e4_1 e4_0
tran 100p 4.35u 0 2n
write calphoton.raw
.endc

.end
