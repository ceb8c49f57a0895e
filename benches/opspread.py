import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from thoquen.trim import code_sources, run, value

# The pair alone is fed ideal currents, so its trip moves only with its own mismatch.
PAIR_CURRENT = 5e-6
SINK_CURRENT = 4.4e-6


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


if __name__ == "__main__":
    main()
