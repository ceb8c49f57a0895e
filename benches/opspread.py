import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from thoquen.trim import code_sources, run, value

# The pair alone is fed ideal currents, so its trip moves only with its own mismatch.
PAIR_CURRENT = 5e-6
SINK_CURRENT = 4.4e-6

# Hold-off at setting 01 on the DAC's own hold-off line: the eight units in use, the ramp window in which
# the capacitance is taken (where the ramp is straight) and the time the ramp starts.
HOLDOFF_UNITS = ["xua0", "xua1", "xub0", "xub1", "xuc0", "xuc1", "xuc2", "xuc3"]
RAMP_LOW = 0.25
RAMP_HIGH = 0.55
DETECT_AT = 20e-9


def unit_current(units):
    return " + ".join(f"@m.xhold.{unit}.msky130_fd_pr__pfet_01v8[id]" for unit in units)


def deck(vdd):
    return f"""Bias currents and pair offset at one mismatch draw
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.option num_threads=1
vdd vdd 0 {vdd}
iiref iref 0 1u
{code_sources(vdd)}

* DAC INTO FIXED PRE AND SENSE
vpre pre 0 0.8
vsense sense 0 0.45
xdac vdd 0 iref code4 code3 code2 code1 code0 pre sense vbho bias_dac

* PAIR ON IDEAL CURRENTS
ipair vdd pre2 {PAIR_CURRENT}
vsense2 sense2 0 0.45
vanode anode2 0 0
xpair vdd 0 pre2 anode2 sense2 anode2 bias_pair

* HOLD-OFF AT SETTING 01 ON THE DAC'S LINE
* Placed after the DAC and the pair, so that their mismatch draws are those of the runs before it.
vsel1 sel1 0 0
vsel0 sel0 0 {vdd}
vcalh calh 0 0
vdeth deth 0 pwl(0 0 {DETECT_AT} 0 {DETECT_AT + 50e-12} {vdd})
xhold vdd 0 vbho deth calh sel1 sel0 qh rsth holdoff_delay

.control
set num_threads=1
op
echo "sink $&i(vsense)"
echo "offset $&i(vpre)"
alterparam b0 = 1
reset
op
echo "unit $&i(vpre)"
dc vanode -0.2 0.6 0.001
meas dc trip when i(vsense2)={SINK_CURRENT}
echo "pair trip $&trip"
alterparam b0 = 0
reset
save all {" ".join("@m.xhold.%s.msky130_fd_pr__pfet_01v8[id]" % unit for unit in HOLDOFF_UNITS)}
tran 10p {DETECT_AT + 25e-9} 0 10p
let half = {vdd / 2}
let iunits = {unit_current(HOLDOFF_UNITS)}
meas tran ramp_start when v(xhold.ramp)=0.02 rise=1 td={DETECT_AT}
meas tran ramp_low when v(xhold.ramp)={RAMP_LOW} rise=1 td={DETECT_AT}
meas tran ramp_high when v(xhold.ramp)={RAMP_HIGH} rise=1 td={DETECT_AT}
meas tran ho_trip when v(xhold.ho_b)=$&half fall=1 td={DETECT_AT}
meas tran trip_v find v(xhold.ramp) at=$&ho_trip
meas tran ramp_i avg iunits from=$&ramp_low to=$&ramp_high
meas tran ramp_q integ iunits from=$&ramp_low to=$&ramp_high
meas tran ref_v find v(xhold.vref_h) at=$&ramp_start
let ramp_t = ho_trip - ramp_start
echo "hoi $&ramp_i"
echo "hoq $&ramp_q"
echo "hov $&trip_v"
echo "hor $&ref_v"
echo "hot $&ramp_t"
quit 0
.endc
.end
"""


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    output = run(folder, "opspread", deck(vdd))
    # The sink draws its current out of vsense, and the DAC pushes its current into vpre.
    sink = -value(output, "sink")
    offset = value(output, "offset")
    unit = value(output, "unit") - offset
    print(f"i_l_ua = {sink * 1e6:.6g}")
    print(f"i_0_ua = {offset * 1e6:.6g}")
    print(f"i_u_na = {unit * 1e9:.6g}")
    print(f"i_0_minus_i_l_ua = {(offset - sink) * 1e6:.6g}")
    print(f"pair_trip_mv = {value(output, 'pair trip') * 1e3:.6g}")
    # Hold-off at setting 01: T_ramp = C * V_trip / I, each term from the transistors of the same seed.
    ramp_current = abs(value(output, "hoi"))
    ramp_charge = abs(value(output, "hoq"))
    print(f"holdoff_ramp_ua = {ramp_current * 1e6:.6g}")
    print(f"holdoff_cap_ff = {ramp_charge / (RAMP_HIGH - RAMP_LOW) * 1e15:.6g}")
    print(f"holdoff_trip_mv = {value(output, 'hov') * 1e3:.6g}")
    print(f"holdoff_ref_mv = {value(output, 'hor') * 1e3:.6g}")
    print(f"holdoff_ramp_ns = {value(output, 'hot') * 1e9:.6g}")


if __name__ == "__main__":
    main()
