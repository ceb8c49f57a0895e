import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "sky130hd/cal_engine/base"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one match, found {len(found)}")
    return found[0]


def finite(word, what):
    value = float(word)
    if not math.isfinite(value):
        raise ReportError(f"{what} is {word}")
    return value


def worst_slacks(text):
    """Worst setup and hold slack (ns) from report_worst_slack -max and -min."""
    setup = single(rf"^worst slack max {NUMBER}\s*$", text, "setup slack")
    hold = single(rf"^worst slack min {NUMBER}\s*$", text, "hold slack")
    return finite(setup, "setup slack"), finite(hold, "hold slack")


def timing(reports):
    """Slack of each corner's measurement (ns), keyed setup_CORNER and hold_CORNER, and the worst."""
    slacks = {}
    for corner, text in reports.items():
        slacks[f"setup_{corner}"], slacks[f"hold_{corner}"] = worst_slacks(text)
    return slacks, min(slacks.values())


def count(name, text):
    """An integer printed by measure.tcl as 'NAME N'."""
    return int(single(rf"^{name} (\d+)\s*$", text, name))


def route_violations(report, log):
    """Markers in the detailed router's DRC report, checked against its last count in the log."""
    markers = 0
    for line in report.splitlines():
        if re.match(r"\s*violation type:", line):
            markers += 1
        elif line.strip() and not (markers and line[0].isspace()):
            raise ReportError(f"route DRC report: unexpected line {line!r}")
    totals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not totals:
        raise ReportError("the route log has no violation count")
    if int(totals[-1]) != markers:
        raise ReportError(f"the route log counts {totals[-1]} violations, its report {markers}")
    return markers


def drc_violations(text):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise ReportError("DRC report has no categories or items")
    return len(items.findall("item"))


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise ReportError("SIGNOFF_DIR is not set")
    out = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(out)], cwd=ROOT,
                   stdout=sys.stderr, check=True)

    # SLACK
    reports = {corner: read(out / f"measure_{corner}.log")
               for corner in ("slow_cold", "slow_hot", "fast_cold", "fast_hot")}
    slacks, worst = timing(reports)
    physical = {(count("antenna violations", text), count("unrouted nets", text))
                for text in reports.values()}
    if len(physical) != 1:
        raise ReportError(f"antenna and unrouted counts differ between corners: {physical}")
    antennas, unrouted = physical.pop()

    # VIOLATIONS
    routing = route_violations(read(out / "reports" / DESIGN / "5_route_drc.rpt"),
                               read(out / "logs" / DESIGN / "5_2_route.log"))
    drc = drc_violations(read(out / "drc.lyrdb"))
    print(f"violations: routing {routing}, antenna {antennas}, unrouted {unrouted}, GDS DRC {drc}",
          file=sys.stderr)

    metrics = json.loads(read(out / "logs" / DESIGN / "6_report.json"))
    for name, value in slacks.items():
        print(f"{name}_ns = {value:.4f}")
    print(f"cells = {metrics['finish__design__instance__count__stdcell']}")
    print(f"worst_slack_ns = {worst:.4f}")
    print(f"violations = {routing + antennas + unrouted + drc}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, KeyError, ValueError, subprocess.CalledProcessError) as error:
        sys.exit(f"flow: {error}")
