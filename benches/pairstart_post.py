import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from thoquen.measure import crossings, settle_time, worst
from thoquen.raw import read_raw

TOLERANCE = 0.01


def settle(path):
    waves = read_raw(path)
    t, vdd, pre = waves["time"], waves["v(vdd)"], waves["v(pre)"]
    on = crossings(t, vdd, 0.9 * vdd[-1], "rise")[0]
    return settle_time(t, pre, on, TOLERANCE)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    times = [settle(os.path.join(folder, f"pairstart_{start}.raw")) for start in ("low", "high")]
    print(f"settle_low_ns = {times[0] * 1e9:.6g}")
    print(f"settle_high_ns = {times[1] * 1e9:.6g}")
    print(f"settle_ns = {worst(times) * 1e9:.6g}")


if __name__ == "__main__":
    main()
