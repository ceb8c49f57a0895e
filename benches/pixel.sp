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
* Photons every 170 ns from 0.1 us to 4.18 us. Extra ones 2 ns after cal falls and 4 ns into
* the hold-off of the photon at 3.5 us.
vcathode cathode 0 {vex}
vtrain train 0 pulse(0 1 100n 20p 20p 300p 170n 25)
vextra extra 0 pwl(0 0 2.6530u 0 2.65302u 1 2.65332u 1 2.65334u 0 3.5040u 0 3.50402u 1 3.50432u 1 3.50434u 0)
btrigger trigger 0 v = v(train) + v(extra)
xspad cathode anode trigger spad

* CLOCK AND ENABLE
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clock 1k
cclock clock 0 10f
venable enable_source 0 pwl(0 0 100n 0 101n {vdd})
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
vvref2 vref2_source 0 pwl(0 0.15 2.95u 0.15 3.0u 0.05 3.9u 0.3 4.8u 0.05)
rvref2 vref2_source vref2 1k
canode2 anode2 0 100f
xc4 f4 0 0 vlogic vlogic copy4 sky130_fd_sc_hd__buf_2
xc3 f3 0 0 vlogic vlogic copy3 sky130_fd_sc_hd__buf_2
xc2 f2 0 0 vlogic vlogic copy2 sky130_fd_sc_hd__buf_2
xc1 f1 0 0 vlogic vlogic copy1 sky130_fd_sc_hd__buf_2
xc0 f0 0 0 vlogic vlogic copy0 sky130_fd_sc_hd__buf_2
xcopy vddc 0 anode2 vref2 irefc det2 copy4 copy3 copy2 copy1 copy0 vddc sel1_lo sel0_hi pixel

.control
set num_threads=1
save time anode cathode trigger det_pixel xpix.q_on xpix.rst xpix.pre xpix.sense xpix.vbho xpix.iref cal ready enable
+ code4 code3 code2 code1 code0 i(vdd) vdd anode2 det2 xcopy.sense copy4 copy3 copy2 copy1 copy0 ready2
tran 50p 5u 0 1n
write pixel.raw
.endc

.end
