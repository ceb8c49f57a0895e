import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from thoquen.measure import report
from thoquen.trim import (CODES, SWEEP, UNTRIMMED, deck, flip, read_sweeps, run, sar, set_code,
                          sweep_pair, threshold, value)


def highest(folder, vdd):
    """Step up from code 0 to the first code whose up sweep trips, and sweep it both ways."""
    codes = " ".join(str(code) for code in range(CODES))
    return f"""set found = 0
set high = none
foreach step {codes}
  if $found eq 0
{set_code("$step")}    dc vref {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
    if vecmax(v(det)) gt {vdd / 2}
      set found = 1
      set high = $step
    end
  end
end
echo "high code $high"
if $found eq 1
{sweep_pair(folder, "high", "$high")}end
"""


def headroom(folder, vdd):
    """Detector drain-source voltage (pre minus sense) where det flips on the trimmed up sweep."""
    sweeps = read_sweeps(folder, "trim")
    up = sweeps[0]
    return float(np.interp(flip(sweeps, vdd).up, up["v(anode)"], up["v(pre)"] - up["v(sense)"]))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    control = (sar(vdd) + sweep_pair(folder, "trim", "code") + sweep_pair(folder, "low", CODES - 1)
               + sweep_pair(folder, "untrimmed", UNTRIMMED) + highest(folder, vdd))
    output = run(folder, "trim", deck(vdd, control))

    # Each figure stands on its own, so one without a value leaves the others printed.
    code = int(value(output, "trimmed code"))
    figures = {
        "code": lambda: code,
        "code_margin": lambda: min(code, CODES - 1 - code),
        "threshold_mv": lambda: threshold(folder, "trim", vdd).mean * 1e3,
        "headroom_mv": lambda: headroom(folder, vdd) * 1e3,
        "threshold_low_mv": lambda: threshold(folder, "low", vdd).mean * 1e3,
        "untrimmed_mv": lambda: threshold(folder, "untrimmed", vdd).mean * 1e3,
        "high_code": lambda: int(value(output, "high code")),
        "threshold_high_mv": lambda: threshold(folder, "high", vdd).mean * 1e3,
    }
    report(figures, sys.stdout)


if __name__ == "__main__":
    main()
