* bias_dac block: DAC current into pre at three codes and the I_L sink
.param b4=0 b3=0 b2=0 b1=0 b0=0
.option num_threads=1

vdd vdd 0 {vdd}
ibias iref 0 1u
vpre pre 0 0.8
vsense sense 0 0.45
cvbho vbho 0 3f

* CODE DRIVE
vb4 s4 0 pulse(0 {vdd*b4} 20n 100p 100p 1 2)
vb3 s3 0 pulse(0 {vdd*b3} 20n 100p 100p 1 2)
vb2 s2 0 pulse(0 {vdd*b2} 20n 100p 100p 1 2)
vb1 s1 0 pulse(0 {vdd*b1} 20n 100p 100p 1 2)
vb0 s0 0 pulse(0 {vdd*b0} 20n 100p 100p 1 2)
rb4 s4 code4 1k
rb3 s3 code3 1k
rb2 s2 code2 1k
rb1 s1 code1 1k
rb0 s0 code0 1k

xdut vdd 0 iref code4 code3 code2 code1 code0 pre sense vbho bias_dac

.control
save i(vpre) i(vsense)
tran 1n 2u
meas tran ipre0 avg i(vpre) from=1.8u to=2u
meas tran isink avg i(vsense) from=1.8u to=2u
let value = ipre0 * 1e6
set i0 = "$&value"
echo "i_pre_code0_ua = $&value"
let value = -isink * 1e6
echo "i_sink_ua = $&value"

alterparam b4=1
reset
tran 1n 2u
meas tran ipre16 avg i(vpre) from=1.8u to=2u
let value = ipre16 * 1e6
echo "i_pre_code16_ua = $&value"

alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
tran 1n 2u
meas tran ipre31 avg i(vpre) from=1.8u to=2u
let value = ipre31 * 1e6
echo "i_pre_code31_ua = $&value"
let value = ipre31 * 1e6 - $i0
echo "i_trim_span_ua = $&value"
.endc
.end
