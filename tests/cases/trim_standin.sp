* Behavioural stand-ins for the trim bench's cells, with a known answer.
* bias_dac puts the threshold of the code on pre: codes 0 and 1 never trip, and from code 2 the
* threshold falls 10 mV a code from 415 mV at code 2, so the search must end at 28 (155 mV; 145 mV at 29).
.subckt bias_dac vdd vss iref code4 code3 code2 code1 code0 pre sense vbho
bcode code vss v = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / v(vdd)
bpre pre_source vss v = v(code) < 1.5 ? 10 : 0.435 - 0.01*v(code)
rpre pre_source pre 1k
rline iref vss 1meg
rbho vbho vss 1meg
.ends bias_dac

* sense follows the anode past the threshold on pre, and det follows sense.
.subckt bias_pair vdd vss pre anode sense ccb
bsense sense vss v = 0.05 + 0.55*(1 + tanh((v(anode) - v(pre))/20m))/2
.ends bias_pair
.subckt comparator vdd vss sense vbp rst det
bdet det vss v = v(vdd)*(1 + tanh((v(sense) - 0.3)/2m))/2
.ends comparator

.subckt quench_switch vdd vss q_on anode
rleak anode vss 1g
.ends quench_switch
.subckt reset_switch vdd vss rst cal q_on anode
rleak anode vss 1g
.ends reset_switch
.subckt cal_switch vdd vss cal vref anode
rswitch vref anode 1k
.ends cal_switch
