import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from thoquen.trim import TARGET, deck, run, sar, set_code, value

# The anode is driven straight from a source, so the calibration switch adds no noise, and the
# input noise at the sense node is divided by the anode slope of a 0.6 V avalanche.
EXCESS = 0.6
SPAD_RESISTANCE = 2e3
ANODE_CAPACITANCE = 130e-15    # SPAD 100 fF with the pixel's own load, the budget estimate


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    control = sar(vdd) + set_code("code") + f"""dc vanode -0.2 0.6 0.001
meas dc trip when v(sense)={vdd / 4} rise=1
echo "trip voltage $&trip"
alter vanode dc = $&trip
op
noise v(sense) vanode dec 20 1k 20g
print inoise_total onoise_total
echo "input noise $&inoise_total"
"""
    output = run(folder, "jitter", deck(vdd, control, extra=f"vanode anode 0 dc {TARGET} ac 1"))
    trip = value(output, "trip voltage")
    noise = value(output, "input noise")
    slope = (EXCESS - trip) / (SPAD_RESISTANCE * ANODE_CAPACITANCE)
    print(f"trip_mv = {trip * 1e3:.6g}")
    print(f"input_noise_uv = {noise * 1e6:.6g}")
    print(f"slope_v_per_ns = {slope * 1e-9:.6g}")
    print(f"jitter_ps = {noise / slope * 1e12:.6g}")


if __name__ == "__main__":
    main()
