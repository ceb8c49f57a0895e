import os
import sys
from functools import cached_property

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from thoquen.measure import (MeasureError, crossings, final_code, pixel_photon, report,
                             threshold_from_ramps, time_to_next)
from thoquen.raw import read_raw

PIXELS = 5                      # pixel 0 has no photon
UP_SWEEP = (3.15e-6, 3.75e-6)
DOWN_SWEEP = (3.75e-6, 4.35e-6)
SEARCH = (0.6e-6, 3.05e-6)      # from before the first decision to the last one
SAME_CHANGE = 1e-9              # bits that move this close together make one code change


class Run:
    """The waveforms of one run: five pixels, each with its engine's code."""

    def __init__(self, waves):
        self.waves = waves
        self.t = waves["time"]
        self.half = float(waves["v(vdd)"][-1]) / 2

    def code(self, pixel):
        return final_code(self.waves, pixel, self.half)

    def onset(self, pixel):
        """The one photon of a pixel, which must fire its SPAD."""
        return pixel_photon(self.waves, pixel)

    @cached_property
    def clock_edges(self):
        return crossings(self.t, self.waves["v(clock)"], self.half, "rise")

    def lead(self, pixel):
        """Time from the photon to the next sampling edge of the clock."""
        return float(time_to_next([self.onset(pixel)], self.clock_edges)[0])

    def shift(self, pixel):
        """Codes between the photon's pixel and the pixel without one."""
        self.onset(pixel)
        if crossings(self.t, self.waves["v(trigger0)"], 0.5, "rise").size:
            raise MeasureError("the pixel without a photon has one")
        return abs(self.code(pixel) - self.code(0))

    def settles(self):
        """For each trial code of pixel 0 after the first, the time to the last edge of det
        before the next code, or zero where det holds its level."""
        t, waves = self.t, self.waves
        changes = np.sort(np.concatenate([crossings(t, waves[f"v(e0_{bit})"], self.half)
                                          for bit in range(5)]))
        changes = changes[(changes > SEARCH[0]) & (changes < SEARCH[1])]
        changes = changes[np.diff(changes, prepend=-np.inf) > SAME_CHANGE]
        if changes.size == 0:
            raise MeasureError("the code of pixel 0 never changes")
        edges = crossings(t, waves["v(x0.det)"], self.half)
        settles = []
        for start, stop in zip(changes, np.append(changes[1:], SEARCH[1])):
            inside = edges[(edges > start) & (edges < stop)]
            settles.append(inside[-1] - start if inside.size else 0.0)
        return settles

    def threshold(self, pixel):
        waves = self.waves
        return threshold_from_ramps(self.t, waves[f"v(x{pixel}.anode)"], waves[f"v(x{pixel}.det)"],
                                    UP_SWEEP, DOWN_SWEEP, self.half).mean


def figures(run):
    photons = range(1, PIXELS)
    return {
        "threshold_mv": lambda: [run.threshold(pixel) * 1e3 for pixel in range(PIXELS)],
        "code": lambda: run.code(0),
        "code_shift": lambda: [run.shift(pixel) for pixel in photons],
        "photon_lead_ns": lambda: [run.lead(pixel) * 1e9 for pixel in photons],
        "det_settle_ns": lambda: [settle * 1e9 for settle in run.settles()],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "calphoton.raw")
    report(figures(Run(read_raw(path))), sys.stdout)


if __name__ == "__main__":
    main()
