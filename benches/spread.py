import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from thoquen import model
from thoquen.trim import TARGET, UNTRIMMED

SAMPLES = 10000
SEED = 1
LIMITS = (0.115, 0.185)
AGREEMENT = 0.15     # model sigma before trim against the transistor samples'
MARGIN = 2           # codes from either end at four sigma


def figures(path):
    """The 'name = number' lines of one run's log."""
    values = {}
    with open(path) as handle:
        for line in handle:
            name, equals, number = line.partition(" = ")
            if equals:
                values[name.strip()] = float(number)
    return values


def runs(folder, bench, pattern="*"):
    paths = sorted(glob.glob(os.path.join(folder, "spec", bench, pattern, "command.log")))
    if not paths:
        raise SystemExit(f"no runs of {bench} in {folder}")
    return [figures(path) for path in paths]


def column(rows, name):
    values = [row[name] for row in rows if name in row]
    if len(values) != len(rows):
        raise SystemExit(f"{len(rows) - len(values)} runs have no {name}")
    return np.array(values)


def untrimmed_thresholds(trims):
    """Thresholds at the untrimmed code, +inf where that code is below the first code that trips."""
    values = []
    for row in trims:
        if "untrimmed_mv" in row:
            values.append(row["untrimmed_mv"] * 1e-3)
        elif row.get("high_code", -1) > UNTRIMMED:
            values.append(np.inf)
        else:
            raise SystemExit("a trim run has no untrimmed_mv although its untrimmed code trips")
    return np.array(values)


def summary(values, scale=1e3):
    finite = values[np.isfinite(values)] * scale
    outside = np.sum(~np.isfinite(values)) + np.sum((finite < LIMITS[0] * scale)
                                                     | (finite > LIMITS[1] * scale))
    return (f"mean {np.mean(finite):.1f}, sigma {np.std(finite, ddof=1):.1f}, min {np.min(finite):.1f}, "
            f"max {np.max(finite):.1f} mV; {outside} outside 115 to 185 mV")


def main():
    model_folder, mismatch_folder, trim_folder = sys.argv[1:4]

    # MODEL AT TT
    fit = runs(model_folder, "model")[0]
    threshold = model.Threshold(fit["detector_mv"] * 1e-3, fit["code_zero"], fit["inversion"],
                                fit["slope_factor"], 27.0)

    # SIGMAS FROM THE TRANSISTOR RUNS
    spread_runs = runs(mismatch_folder, "opspread", "*sample*")
    unit = column(spread_runs, "i_u_na") * 1e-9
    mismatch = model.Mismatch(
        offset_current=float(np.std(column(spread_runs, "i_0_minus_i_l_ua"), ddof=1)) * 1e-6,
        pair=float(np.std(column(spread_runs, "pair_trip_mv"), ddof=1)) * 1e-3,
        unit=float(np.std(unit, ddof=1) / np.mean(unit)),
        unit_current=float(np.mean(unit)))

    nominal, before, after, codes = model.spread(threshold, mismatch, TARGET, SAMPLES, SEED,
                                                 untrimmed=UNTRIMMED)
    trims = runs(trim_folder, "trim", "*sample*")
    untrimmed = untrimmed_thresholds(trims)
    error = model.sigma_error(before, untrimmed)
    margin = model.code_margin(codes)

    print(f"Model threshold at tt: detector {threshold.detector * 1e3:.1f} mV, "
          f"n_0 {threshold.code_zero:.2f}, inversion {threshold.inversion:.3f} a code, "
          f"m {threshold.slope:.2f}; nominal code {nominal}")
    print(f"Sigmas from {len(spread_runs)} transistor samples: I_0 - I_L "
          f"{mismatch.offset_current * 1e6:.3f} uA, pair {mismatch.pair * 1e3:.1f} mV, "
          f"unit {mismatch.unit * 100:.1f} % of {mismatch.unit_current * 1e9:.0f} nA")
    print()
    print(f"Model, {SAMPLES} samples, seed {SEED}")
    print(f"  before trim (code {UNTRIMMED}): {summary(before)}; "
          f"{np.sum(~np.isfinite(before))} never trip")
    print(f"  after trim: {summary(after)}; codes {codes.min()} to {codes.max()}, "
          f"{np.sum((codes == 0) | (codes == 31))} at an end of the range")
    print()
    print(f"Transistors, {len(trims)} samples of the trim bench")
    print(f"  before trim (code {UNTRIMMED}): {summary(untrimmed)}; "
          f"{np.sum(~np.isfinite(untrimmed))} never trip")
    print(f"  after trim: {summary(column(trims, 'threshold_mv') * 1e-3)}; codes "
          f"{int(column(trims, 'code').min())} to {int(column(trims, 'code').max())}")

    print()
    print(f"Model sigma before trim against the transistor samples: {error * 100:+.1f} % "
          f"(at most {AGREEMENT * 100:.0f} % apart)")
    print(f"Trimmed code of the model: mean {np.mean(codes):.2f}, sigma {np.std(codes, ddof=1):.2f}; "
          f"at four sigma {margin:.1f} codes from the nearer end (at least {MARGIN})")
    failures = []
    if abs(error) > AGREEMENT:
        failures.append("the model's sigma before trim parts from the transistors'")
    if margin < MARGIN:
        failures.append("the trimmed code comes within two codes of an end at four sigma")

    # HISTOGRAMS FOR THE DATASHEET
    edges = np.arange(0, 400, 5)
    print()
    print("Histogram, 5 mV bins from 0 mV: model before, model after")
    finite = before[np.isfinite(before)] * 1e3
    print("  histogram before " + " ".join(str(n) for n in np.histogram(finite, edges)[0]))
    print("  histogram after " + " ".join(str(n) for n in np.histogram(after * 1e3, edges)[0]))
    print("Transistor samples, before: " + " ".join(f"{v * 1e3:.1f}" for v in untrimmed))
    print("Transistor samples, after: " + " ".join(f"{v:.1f}" for v in column(trims, "threshold_mv")))
    if failures:
        raise SystemExit("; ".join(failures))


if __name__ == "__main__":
    main()
