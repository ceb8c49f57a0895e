Calibration engine in d_cosim against a behavioural comparator

.option num_threads=1
.param vdd=1.8
.csparam supply={vdd}

* CLOCK AND ENABLE
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clock 1k
cclock clock 0 10f
venable enable_source 0 pwl(0 0 200n 0 201n {vdd})
renable enable_source enable 1k
cenable enable 0 10f

* ENGINE
* Inputs are listed MSB first, in the wrapper's order {det, enable, clk}.
abridge_in [det enable clock] [det_d enable_d clock_d] to_digital
aengine [det_d enable_d clock_d] [ready_d cal_d code4_d code3_d code2_d code1_d code0_d] engine
abridge_out [ready_d cal_d code4_d code3_d code2_d code1_d code0_d]
+ [ready cal code4 code3 code2 code1 code0] to_analog

* One threshold for both levels, so a slow edge never passes an unknown state into Icarus.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
.model engine d_cosim simulation="ivlng" sim_args=["build/rtl/cal_engine_cosim.vvp"] delay=300p

* STAND-IN COMPARATOR
* The threshold falls 7 mV a code from 300 mV, so the search must end at 21 (10101),
* which keeps and clears bits in turn. The 20 ns lag makes det follow each trial code late.
bthreshold threshold 0 v=0.3 - 0.007*(16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/{vdd}
bcompare det_fast 0 v={vdd}*0.5*(1 + tanh((0.15 - v(threshold))/1m))
rdet det_fast det 10k
cdet det 0 2p

.control
set num_threads=1
save clock enable det cal ready code4 code3 code2 code1 code0 threshold
tran 1n 4u 0 1n

* RESULTS
* A failed meas keeps its old value, so every timing starts from a value that fails the check.
let half = supply/2
let enable_time = 0
let ready_time = 0
let cal_fall_time = 0
meas tran enable_time when v(enable)=$&half rise=1
meas tran ready_time when v(ready)=$&half rise=1
meas tran cal_fall_time when v(cal)=$&half fall=1
meas tran bit4 find v(code4) at=3.9u
meas tran bit3 find v(code3) at=3.9u
meas tran bit2 find v(code2) at=3.9u
meas tran bit1 find v(code1) at=3.9u
meas tran bit0 find v(code0) at=3.9u
meas tran threshold_final find v(threshold) at=3.9u
let code = floor((16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0)/supply + 0.5)
let ready_us = ready_time*1e6
let enable_to_ready_us = (ready_time - enable_time)*1e6
let cal_to_ready_ns = (ready_time - cal_fall_time)*1e9
let threshold_mv = threshold_final*1e3
echo "code = $&code"
echo "ready_us = $&ready_us"
echo "enable_to_ready_us = $&enable_to_ready_us"
echo "cal_to_ready_ns = $&cal_to_ready_ns"
echo "threshold_mv = $&threshold_mv"

* Ready must rise 32 clock edges after enable, one cycle after cal falls.
* Comparisons are written gt and lt because > is output redirection in a control script.
let timing_good = (enable_to_ready_us gt 3.1) and (enable_to_ready_us lt 3.2) and (cal_to_ready_ns gt 99) and (cal_to_ready_ns lt 101)
if (code eq 21) and (timing_good eq 1)
  echo "engine_cosim: pass"
else
  echo "engine_cosim: fail, expected code = 21 with ready 32 edges after enable"
  quit 1
end
quit 0
.endc

.end
