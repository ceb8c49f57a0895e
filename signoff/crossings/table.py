"""Writes doc/crossings.rst from the logs of `make crossings` in build/crossings."""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOGS = ROOT / "build" / "crossings"
PIXEL_CORNERS = ["ff_cold_hv", "ff_hot_lv", "ss_hot_hv", "sf_cold_lv", "fs_hot_hv", "fs_hot_lv",
                 "ss_rc_low", "ff_rc_high"]
RANGE_CORNERS = [f"r_{process}_{supply}_{temp}" for process in ["tt", "ss", "ff", "sf", "fs"]
                 for supply in ["lv", "hv"] for temp in ["cold", "hot"]]
FIGURES = {
    "trim": ["code", "code_margin", "threshold_mv", "threshold_low_mv", "threshold_high_mv",
             "headroom_mv"],
    "holdoff": ["holdoff_ns", "rst_width_ns", "cal_rst_width_ns"],
    "pairstart": ["settle_ns"],
    "calend": ["code", "delay_ns", "sense_margin_mv", "pre_under_trip_mv", "false_rises"],
    "pixel": ["count_errors", "delay_ns", "rearm1_delay_ns", "quench_rise_ns", "quench_hold_mv",
              "reset_ns", "holdoff_ns", "rst_width_ns", "dead_time_ns", "rearm_margin_mv",
              "pre_over_supply_v", "event_energy_pj", "code", "trim_threshold_mv"],
    "calphoton": ["code", "code_shift", "threshold_mv", "photon_lead_ns"],
    "calkept": ["static_code", "code", "codes", "threshold_mv", "photon_lead_ns", "det_high_ns"],
}
WHOLE_PIXEL = ["pixel", "calphoton", "calkept"]
# Rows that the specification sets at typical only, which a run at another corner still prints
TYPICAL_ONLY = ["detect_delay_fast", "static_power", "function_typical", "jitter"]
HEAD = """Crossing runs
=============

The short benches (trim, hold-off, pair start-up and ``calend``, the first photons after
calibration) were run once at all twenty combinations of the five processes, both supply ends
(1.62 and 1.98 V) and both temperature ends (-40 and 125 C), and the whole pixel and the
calibration with one photon (``calphoton``, and ``calkept`` at 0.6 and 1.2 V excess) at eight of
them, outside CI, with ``make -j8 -k crossings`` (corners in
``signoff/crossings/thoquen_crossings.toml``). ``calkept`` also runs each of these corners at
1.62 V and 125 C and at 1.98 V, the supply and temperature of its rows at tt and ss_hot; those
runs are not in its table, and a row they miss is listed under it. The twenty corners are
named r_PROCESS_SUPPLY_TEMP and have resistors and capacitors high, the side that slows the pair
start-up; the trim and the hold-off do not depend on the passives. ``calend`` runs at 0.6 and
1.2 V excess. Drawn blocks are simulated from their extracted layouts, the rest from the
schematic. This file is written from the run logs by ``python3 signoff/crossings/table.py``; a
cell reads "none" where the bench printed no value.

Corners of the whole-pixel benches: ff_cold_hv (ff, 1.98 V, -40 C), ff_hot_lv (ff, 1.62 V, 125 C),
ss_hot_hv (ss, 1.98 V, 125 C), sf_cold_lv (sf, 1.62 V, -40 C), fs_hot_hv (fs, 1.98 V, 125 C),
fs_hot_lv (fs, 1.62 V, 125 C), ss_rc_low (ss, 1.62 V, 125 C, resistors and capacitors low),
ff_rc_high (ff, 1.98 V, 125 C, resistors and capacitors high).
"""


def runs(bench, corner):
    """{label: {figure: value}} for one log, labels being the run's parameters (or '')."""
    path = LOGS / f"{corner}.{bench}.log"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run make crossings first")
    found = {}
    pattern = re.compile(rf"^{bench} {corner}( vex=[0-9.]+)?: (.*)$")
    for line in path.read_text().splitlines():
        match = pattern.match(line)
        if match:
            pairs = (item.split("=", 1) for item in match.group(2).split(", ") if "=" in item)
            found[(match.group(1) or "").strip()] = {name: value for name, value in pairs}
    if not found:
        raise SystemExit(f"{path}: no result line")
    return found


def row_biases():
    """{row name: excess biases it is judged at} for the rows that set one."""
    biases = {}
    for name in ["thoquen.toml", "thoquen.limits.toml"]:
        with open(ROOT / "signoff" / name, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                vex = row.get("at", {}).get("vex")
                if vex is not None:
                    biases[row["name"]] = [float(value) for value in
                                           (vex if isinstance(vex, list) else [vex])]
    return biases


BIASES = row_biases()


def judged(line):
    """False for a miss that `signoff sim --at` reports at an excess bias its row does not use."""
    match = re.match(r"row (\w+), .* at \w+ vex=([0-9.]+)", line)
    if not match or match.group(1) not in BIASES:
        return True
    return float(match.group(2)) in BIASES[match.group(1)]


def misses(bench, corner):
    path = LOGS / f"{corner}.{bench}.log"
    return [line.strip() for line in path.read_text().splitlines()
            if line.startswith("row ") and ("missed" in line or "not measured" in line)
            and not any(f"row {name}," in line for name in TYPICAL_ONLY) and judged(line)]


def table(bench):
    figures = FIGURES[bench]
    lines = [f"{bench}", "-" * len(bench), "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Corner")
    lines += [f"     - {name}" for name in figures]
    notes = []
    for corner in PIXEL_CORNERS if bench in WHOLE_PIXEL else RANGE_CORNERS:
        for label, values in runs(bench, corner).items():
            lines.append(f"   * - {corner} {label}".rstrip())
            lines += [f"     - {values.get(name, 'none')}" for name in figures]
        notes += [f"- {corner}: {line}" for line in misses(bench, corner)]
    lines.append("")
    if notes:
        lines += ["Rows missed at these crossings:", ""] + notes + [""]
    else:
        lines += ["No row of this bench is missed at these crossings.", ""]
    return "\n".join(lines)


def main():
    text = HEAD + "\n" + "\n".join(table(bench) for bench in FIGURES)
    out = ROOT / "doc" / "crossings.rst"
    out.write_text(text)
    sys.stdout.write(f"wrote {out}\n")


if __name__ == "__main__":
    main()
