import os
import sys
from functools import cache

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from thoquen import model
from thoquen.measure import MeasureError, crossings, report
from thoquen.raw import read_wrdata
from thoquen.trim import ROOT, deck, pixel_deck, run, sar, set_code, value

EXCESS = 0.6
RATE = 50e6
DURATION = 2e-6
SEED = 1
START = 20e-9
WIDTH = 300e-12           # trigger pulse, as in the pixel bench
ISOLATED = 10e-9
SPAD_ARMED = 0.1          # excess at which the bench SPAD can fire again


def trigger(arrivals):
    """A PWL trigger with one pulse a photon; a photon inside the previous pulse adds none."""
    points = ["0 0"]
    last = -1.0
    for arrival in arrivals:
        if arrival < last + 2 * WIDTH:
            continue
        points += [f"{arrival - 1e-12:.6e} 0", f"{arrival:.6e} 1",
                   f"{arrival + WIDTH:.6e} 1", f"{arrival + WIDTH + 1e-12:.6e} 0"]
        last = arrival
    return "vtrigger trigger 0 pwl(" + " ".join(points) + ")"


def spad(arrivals):
    return f"""vcathode cathode 0 {EXCESS}
{trigger(arrivals)}
xspad cathode anode trigger spad
.include {os.path.join(ROOT, 'benches', 'spad.sp')}
"""


@cache
def dead_time(folder):
    """Onset of an isolated photon to the anode's return below the level at which the SPAD re-arms."""
    wave = read_wrdata(os.path.join(folder, "isolated.txt"))
    peak = wave["time"][np.argmax(wave["v(anode)"])]
    falls = crossings(wave["time"], wave["v(anode)"], EXCESS - SPAD_ARMED, "fall")
    falls = falls[falls > peak]
    if peak <= ISOLATED or falls.size == 0:
        raise MeasureError("the anode never returns after the isolated photon")
    return falls[0] - ISOLATED


@cache
def window(folder, vdd):
    """Re-arming of the SPAD to the fall of rst, while the reset switch still holds the anode."""
    wave = read_wrdata(os.path.join(folder, "isolated.txt"))
    falls = crossings(wave["time"], wave["v(xpix.rst)"], vdd / 2, "fall")
    falls = falls[falls > ISOLATED + dead_time(folder)]
    if falls.size == 0:
        raise MeasureError("rst never falls after the isolated photon")
    return falls[0] - ISOLATED - dead_time(folder)


@cache
def detections(folder, vdd):
    wave = read_wrdata(os.path.join(folder, "train.txt"))
    rises = crossings(wave["time"], wave["v(det)"], vdd / 2, "rise")
    return int(np.sum(rises > START / 2))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    code = int(value(run(folder, "trim", deck(vdd, sar(vdd))), "trimmed code"))

    run(folder, "isolated", pixel_deck(vdd, f"""{set_code(code)}tran 10p {ISOLATED + 40e-9} 0 10p
wrdata {folder}/isolated.txt v(anode) v(det) v(xpix.rst)
""", spad([ISOLATED])))

    arrivals = START + model.poisson_train(RATE, DURATION, SEED)
    run(folder, "train", pixel_deck(vdd, f"""{set_code(code)}tran 20p {START + DURATION + 20e-9} 0 20p
wrdata {folder}/train.txt v(anode) v(det)
""", spad(arrivals)))

    def model_counted():
        return model.counted(arrivals, dead_time(folder), window(folder, vdd))

    figures = {
        "code": lambda: code,
        "photons": lambda: arrivals.size,
        "dead_time_ns": lambda: dead_time(folder) * 1e9,
        "window_ns": lambda: window(folder, vdd) * 1e9,
        "counted": lambda: detections(folder, vdd),
        "model_counted": model_counted,
        "count_difference_pct": lambda: (detections(folder, vdd) / model_counted() - 1) * 100,
        "loss_pct": lambda: (1 - detections(folder, vdd) / arrivals.size) * 100,
        "model_loss_pct": lambda: float(model.count_loss(RATE, dead_time(folder),
                                                         window(folder, vdd))) * 100,
    }
    report(figures, sys.stdout)


if __name__ == "__main__":
    main()
