import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from thoquen.measure import threshold_from_sweeps
from thoquen.raw import read_wrdata
from thoquen.trim import SWEEP, deck, run, sar, set_code, value

CASES = (("trim", "code", "threshold_mv"), ("low", "31", "threshold_low_mv"),
         ("high", "0", "threshold_high_mv"))


def sweeps(folder):
    lines = []
    for name, code, _ in CASES:
        lines.append(set_code(code))
        lines.append(f"dc vref {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}")
        lines.append(f"wrdata {folder}/up_{name}.txt v(anode) v(det)")
        lines.append(set_code(code))
        lines.append(f"dc vref {SWEEP[1]} {SWEEP[0]} -{SWEEP[2]}")
        lines.append(f"wrdata {folder}/down_{name}.txt v(anode) v(det)")
    return "\n".join(lines)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    output = run(folder, "trim", deck(vdd, sar(vdd) + sweeps(folder)))

    figures = {"code": int(value(output, "trimmed code"))}
    for name, _, figure in CASES:
        up = read_wrdata(os.path.join(folder, f"up_{name}.txt"))
        down = read_wrdata(os.path.join(folder, f"down_{name}.txt"))
        threshold = threshold_from_sweeps(up["v(anode)"], up["v(det)"],
                                          down["v(anode)"], down["v(det)"], vdd / 2)
        figures[figure] = threshold.mean * 1e3
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
