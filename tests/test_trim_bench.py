import os
import subprocess
import sys
from pathlib import Path

import pytest

from thoquen.trim import UNTRIMMED

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "trim_standin.sp"


def run_trim(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* no models: the cells are behavioural\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8",
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    return result


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = float(number)
    return values


def test_trim_known_answer_with_codes_that_never_trip(tmp_path):
    result = run_trim(tmp_path, STANDIN)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code"] == 28
    assert values["code_margin"] == 3
    # det flips where sense reaches 0.3 V, 1.8 mV under the threshold on pre, and the sweep
    # points are 2 mV apart
    assert values["threshold_mv"] == pytest.approx(155 - 1.8, abs=0.5)
    assert values["threshold_low_mv"] == pytest.approx(125 - 1.8, abs=0.5)
    assert values["untrimmed_mv"] == pytest.approx(435 - 10 * UNTRIMMED - 1.8, abs=0.5)
    # codes 0 and 1 never trip, so the highest threshold is that of code 2
    assert values["high_code"] == 2
    assert values["threshold_high_mv"] == pytest.approx(415 - 1.8, abs=0.5)
    assert values["headroom_mv"] == pytest.approx(155 - 300, abs=3)


def test_trim_figure_without_value_leaves_the_others(tmp_path):
    # every code's threshold above the sweep: nothing trips, the search ends at 31
    netlist = tmp_path / "never.sp"
    netlist.write_text(STANDIN.read_text().replace("? 10 : 0.435 - 0.01*v(code)", "? 10 : 10"))
    result = run_trim(tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code"] == 31 and values["code_margin"] == 0
    for name in ("threshold_mv", "threshold_low_mv", "untrimmed_mv", "threshold_high_mv"):
        assert name not in values
        assert f"{name}: no value" in result.stdout


def test_trim_broken_netlist_fails(tmp_path):
    netlist = tmp_path / "broken.sp"
    netlist.write_text(STANDIN.read_text().replace(".ends comparator\n", ""))
    result = run_trim(tmp_path, netlist)
    assert result.returncode != 0
