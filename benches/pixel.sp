Thoquen whole pixel with the calibration engine in the loop

.option num_threads=1
.param vex=0.6
.csparam supply={vdd}
.include circuits/pixel.sp
.include benches/spad.sp

* SUPPLIES
* The pixel, the copy and the bench logic have their own supplies, so I(vdd) is the pixel alone.
vdd vdd 0 pwl(0 0 50n {vdd})
vddc vddc 0 pwl(0 0 50n {vdd})
vlogic vlogic 0 pwl(0 0 50n {vdd})
iiref iref 0 pwl(0 0 50n 1u)
iirefc irefc 0 pwl(0 0 50n 1u)

* REFERENCE
vvref vref_source 0 0.15
rvref vref_source vref 1k

* SPAD AND PHOTONS
* Photons every 170 ns from 0.1 us to 4.69 us. Extra ones 2 ns after cal falls, 4 ns into
* the hold-off of the photon at 4.01 us, and the photons placed from rst below.
vcathode cathode 0 {vex}
vtrain train 0 pulse(0 1 100n 20p 20p 300p 170n 28)
vextra extra 0 pwl(0 0 3.1630u 0 3.16302u 1 3.16332u 1 3.16334u 0 4.0140u 0 4.01402u 1 4.01432u 1 4.01434u 0)
btrigger trigger 0 v = v(train) + v(extra) + v(rearm) + v(inside)
xspad cathode anode trigger spad

* PHOTONS AROUND RESET
* One photon 3, 10, 30 and 1 ns after the first fall of rst in the slots at 3.33, 3.50, 3.67 and
* 4.18 us, and one 0.6 ns after the first rise of rst in the slot at 3.84 us, inside rst, whatever
* the hold-off and rst width. Each flip-flop samples its slot's window, 4 to 60 ns after the
* slot's photon, on its edge of rst. Only its rising edge starts a photon, so a second edge
* inside the window makes none.
brst rst_copy 0 v = v(xpix.rst)
vwindow1 window1 0 pwl(0 0 3.334u 0 3.3341u {vdd} 3.390u {vdd} 3.3901u 0)
vwindow2 window2 0 pwl(0 0 3.504u 0 3.5041u {vdd} 3.560u {vdd} 3.5601u 0)
vwindow3 window3 0 pwl(0 0 3.674u 0 3.6741u {vdd} 3.730u {vdd} 3.7301u 0)
vwindow4 window4 0 pwl(0 0 4.184u 0 4.1841u {vdd} 4.240u {vdd} 4.2401u 0)
vwindow5 window5 0 pwl(0 0 3.844u 0 3.8441u {vdd} 3.900u {vdd} 3.9001u 0)
abridge_rearm [rst_copy window1 window2 window3 window4 window5]
+ [rst_d window1_d window2_d window3_d window4_d window5_d] to_digital
aseen1 window1_d ~rst_d null null seen1_d null flop
aseen2 window2_d ~rst_d null null seen2_d null flop
aseen3 window3_d ~rst_d null null seen3_d null flop
aseen4 window4_d ~rst_d null null seen4_d null flop
aseen5 window5_d rst_d null null seen5_d null flop

* Each delay is 50 ps short of its gap: 10 ps in the bridge, 20 in the flip-flop, 10 in the gate
* and 10 to the middle of the photon's rise. The bridge sees an edge of rst only at the next time
* point, so a gap can come out up to one step long.
astart1 seen1_d start1_d after3
astop1 seen1_d stop1_d after3_late
astart2 seen2_d start2_d after10
astop2 seen2_d stop2_d after10_late
astart3 seen3_d start3_d after30
astop3 seen3_d stop3_d after30_late
astart4 seen4_d start4_d after1
astop4 seen4_d stop4_d after1_late
astart5 seen5_d start5_d after06
astop5 seen5_d stop5_d after06_late
apulse1 [start1_d ~stop1_d] pulse1_d gate_and
apulse2 [start2_d ~stop2_d] pulse2_d gate_and
apulse3 [start3_d ~stop3_d] pulse3_d gate_and
apulse4 [start4_d ~stop4_d] pulse4_d gate_and
apulse5 [start5_d ~stop5_d] inside_d gate_and
arearm [pulse1_d pulse2_d pulse3_d pulse4_d] rearm_d gate_or
abridge_photon [rearm_d inside_d] [rearm inside] to_photon
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model after06 d_buffer(rise_delay=0.55n fall_delay=0.55n)
.model after06_late d_buffer(rise_delay=0.85n fall_delay=0.85n)
.model after1 d_buffer(rise_delay=0.95n fall_delay=0.95n)
.model after1_late d_buffer(rise_delay=1.25n fall_delay=1.25n)
.model after3 d_buffer(rise_delay=2.95n fall_delay=2.95n)
.model after3_late d_buffer(rise_delay=3.25n fall_delay=3.25n)
.model after10 d_buffer(rise_delay=9.95n fall_delay=9.95n)
.model after10_late d_buffer(rise_delay=10.25n fall_delay=10.25n)
.model after30 d_buffer(rise_delay=29.95n fall_delay=29.95n)
.model after30_late d_buffer(rise_delay=30.25n fall_delay=30.25n)
.model gate_and d_and(rise_delay=10p fall_delay=10p)
.model gate_or d_or(rise_delay=10p fall_delay=10p)
.model to_photon dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)

* CLOCK AND ENABLE
* The clock starts at 60 ns, so that cal falls at 3.1605 us, 0.5 ns after the train's photon at
* 3.16 us; the photons after calibration are placed from there.
vclock clock_source 0 pulse(0 {vdd} 60n 1n 1n 49n 100n)
rclock clock_source clock 1k
cclock clock 0 10f
venable enable_source 0 pwl(0 0 110n 0 111n {vdd})
renable enable_source enable 1k
cenable enable 0 10f

* ENGINES
* One engine for the pixel and one for the copy, in one d_cosim instance. The vectors are
* {det_copy, det, enable, clk} and {ready_copy, cal_copy, code_copy[4:0], ready, cal, code[4:0]}, MSB first.
xdetbuf det_pixel 0 0 vlogic vlogic det_logic sky130_fd_sc_hd__buf_2
xdetbuf2 det2 0 0 vlogic vlogic det2_logic sky130_fd_sc_hd__buf_2
abridge_in [det2_logic det_logic enable clock] [det2_d det_d enable_d clock_d] to_digital
aengine [det2_d det_d enable_d clock_d] [ready2_d cal2_d f4_d f3_d f2_d f1_d f0_d
+ ready_d cal_d code4_d code3_d code2_d code1_d code0_d] engine
abridge_out [ready2_d cal2_d f4_d f3_d f2_d f1_d f0_d ready_d cal_d code4_d code3_d code2_d code1_d code0_d]
+ [ready2 cal2 f4 f3 f2 f1 f0 ready cal_engine e4 e3 e2 e1 e0] to_analog
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
.model engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_engine_pair_cosim.vvp"] delay=300p

* LOGIC BUFFERS INTO THE PIXEL
xbcal cal_engine 0 0 vlogic vlogic cal sky130_fd_sc_hd__buf_2
xb4 e4 0 0 vlogic vlogic code4 sky130_fd_sc_hd__buf_2
xb3 e3 0 0 vlogic vlogic code3 sky130_fd_sc_hd__buf_2
xb2 e2 0 0 vlogic vlogic code2 sky130_fd_sc_hd__buf_2
xb1 e1 0 0 vlogic vlogic code1 sky130_fd_sc_hd__buf_2
xb0 e0 0 0 vlogic vlogic code0 sky130_fd_sc_hd__buf_2
xtie 0 0 vlogic vlogic sel0_hi sel1_lo sky130_fd_sc_hd__conb_1

* PIXEL
xpix vdd 0 anode vref iref det_pixel code4 code3 code2 code1 code0 cal sel1_lo sel0_hi pixel

* PIXEL COPY HELD IN CALIBRATION
* Its own engine trims it against 150 mV, and then its reference ramps up and down with the code
* that engine found. cal stays high throughout, so the copy never quenches.
vvref2 vref2_source 0 pwl(0 0.15 3.46u 0.15 3.51u 0.05 4.41u 0.3 5.31u 0.05)
rvref2 vref2_source vref2 1k
canode2 anode2 0 100f
xc4 f4 0 0 vlogic vlogic copy4 sky130_fd_sc_hd__buf_2
xc3 f3 0 0 vlogic vlogic copy3 sky130_fd_sc_hd__buf_2
xc2 f2 0 0 vlogic vlogic copy2 sky130_fd_sc_hd__buf_2
xc1 f1 0 0 vlogic vlogic copy1 sky130_fd_sc_hd__buf_2
xc0 f0 0 0 vlogic vlogic copy0 sky130_fd_sc_hd__buf_2
xcopy vddc 0 anode2 vref2 irefc det2 copy4 copy3 copy2 copy1 copy0 vddc sel1_lo sel0_hi pixel

* TIME STEP AROUND THE EVENTS
* These sources only set breakpoints, 0.18 ns apart, to hold the step under 0.1 ns while the slow
* hold-off ramps run; that maximum step over the whole run costs too much CPU. After each
* breakpoint ngspice restarts the step at a tenth of the interval, so closer ones cost more.
.subckt fine_steps start=0 span=20n
vsteps steps 0 pulse(0 1 {start} 0.18n 0.18n 0.18n 0.72n {ceil(span/0.72n)})
rsteps steps 0 1k
.ends fine_steps
* 80 ns where a photon placed from rst or cal, and its own hold-off, follow
xsteps1 fine_steps start=3.16u span=80n
xsteps2 fine_steps start=3.33u span=80n
xsteps3 fine_steps start=3.50u span=80n
xsteps4 fine_steps start=3.67u span=80n
xsteps5 fine_steps start=3.84u span=80n
xsteps6 fine_steps start=4.01u span=20n
xsteps7 fine_steps start=4.18u span=80n
xsteps8 fine_steps start=4.35u span=20n
xsteps9 fine_steps start=4.52u span=20n
xsteps10 fine_steps start=4.69u span=20n

.control
set num_threads=1
save time anode cathode trigger i(vcathode) det_pixel xpix.q_on xpix.rst xpix.pre xpix.sense xpix.vbho xpix.iref cal ready enable
+ code4 code3 code2 code1 code0 i(vdd) vdd anode2 det2 xcopy.sense copy4 copy3 copy2 copy1 copy0 ready2
tran 50p 5.51u 0 1n
write pixel.raw
.endc

.end
