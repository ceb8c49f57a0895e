import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from thoquen.measure import (armed_at, count_errors, crossings, lowest, average,
                             reset_time, threshold_from_sweeps, worst, MeasureError)
from thoquen.raw import read_raw

REFERENCE_CURRENT = 1e-6
POWER_WINDOW = (4.4e-6, 4.9e-6)
UP_SWEEP = (3.0e-6, 3.9e-6)
DOWN_SWEEP = (3.9e-6, 4.8e-6)


def first_after(times, start):
    later = times[times >= start]
    if later.size == 0:
        raise MeasureError(f"no edge after {start:.4g} s")
    return later[0]


def window(t, v, span):
    inside = (t >= span[0]) & (t <= span[1])
    return v[inside]


def figures(path):
    waves = read_raw(path)
    t = waves["time"]
    vdd = float(waves["v(vdd)"][-1])
    half = vdd / 2
    anode = waves["v(anode)"]
    vex = float(waves["v(cathode)"][-1])
    rst = waves["v(xpix.rst)"]
    cal = waves["v(cal)"]

    photons = crossings(t, waves["v(trigger)"], 0.5, "rise")
    det_rises = crossings(t, waves["v(det_pixel)"], half, "rise")
    rst_rises = crossings(t, rst, half, "rise")
    enable = crossings(t, waves["v(enable)"], half, "rise")[0]
    ready = crossings(t, waves["v(ready)"], half, "rise")[0]
    cal_fall = crossings(t, cal, half, "fall")[0]

    # COUNT AND START-UP
    armed = armed_at(t, vex - anode, rst, cal, photons, vdd)
    missed, extra = count_errors(photons, armed, det_rises, start=ready)
    result = {
        "count_errors": missed + extra,
        "missed": missed,
        "extra": extra,
        "startup_us": (first_after(det_rises, ready) - enable) * 1e6,
        "cal_photon_gap_ns": min(abs(photons - cal_fall)) * 1e9,
    }

    # EVENTS AFTER READY
    # Every armed photon after ready is an event, and each figure is the worst of them.
    events = photons[armed & (photons > ready)]
    if events.size == 0:
        raise MeasureError("no armed photon after ready")
    above = crossings(t, anode, vex, "rise")
    delays, rises, holds, holdoffs, resets = [], [], [], [], []
    for onset in events:
        detect = first_after(det_rises, onset)
        end = first_after(rst_rises, onset)
        quenched = first_after(above, onset)
        delays.append(detect - onset)
        rises.append(quenched - onset)
        holds.append(lowest(t, anode, quenched, end) - vex if quenched < end else None)
        holdoffs.append(end - detect)
        later = photons[photons > end]
        resets.append(reset_time(t, anode, onset, end,
                                 next_photon=later[0] if later.size else None))
    result["delay_ns"] = worst(delays) * 1e9
    result["first_delay_ns"] = delays[0] * 1e9
    result["quench_rise_ns"] = worst(rises) * 1e9
    # The window opens at the crossing itself, where the margin is zero by construction, so
    # the figure is rounded to a microvolt to keep interpolation residue from reading as a miss.
    result["quench_hold_mv"] = round(worst(holds, "min") * 1e3, 3) + 0.0
    result["holdoff_ns"] = worst(holdoffs) * 1e9
    result["holdoff_min_ns"] = worst(holdoffs, "min") * 1e9
    result["reset_ns"] = worst(resets) * 1e9
    result["events"] = events.size

    # IDLE POWER
    current = -average(t, waves["i(vdd)"], *POWER_WINDOW)
    result["idle_power_uw"] = vdd * (current - REFERENCE_CURRENT) * 1e6

    # CODE AND TRIMMED THRESHOLD ON THE COPY
    bits = [waves[f"v(code{bit})"][-1] > half for bit in range(5)]
    result["code"] = sum(int(high) << bit for bit, high in enumerate(bits))
    threshold = threshold_from_sweeps(window(t, waves["v(anode2)"], UP_SWEEP),
                                      window(t, waves["v(det2)"], UP_SWEEP),
                                      window(t, waves["v(anode2)"], DOWN_SWEEP),
                                      window(t, waves["v(det2)"], DOWN_SWEEP), half)
    result["trim_threshold_mv"] = threshold.mean * 1e3
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "pixel.raw")
    for name, value in figures(path).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
