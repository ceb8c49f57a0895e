import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

from thoquen.model import CODES, search


def copy_project(folder):
    for name in ("rtl", "benches", "thoquen"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "faults", folder / "tests" / "faults")
    return folder


def run_bench(root, out):
    out.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(out))
    return subprocess.run([sys.executable, str(root / "benches" / "logic.py")], cwd=root, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = int(number)
    return values


# WHOLE BENCH

def test_engine_passes(tmp_path):
    result = run_bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["failures"] == 0, result.stdout
    assert values["reset_unknowns"] == 0
    assert values["cases"] > 60


@pytest.mark.parametrize("fault, case", [("engine_one_sample", "third"),
                                         ("engine_early_samples", "first")])
def test_planted_fault_fails(tmp_path, fault, case):
    root = copy_project(tmp_path / "project")
    patch = root / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=root, check=True, capture_output=True)
    result = run_bench(root, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["failures"] > 0
    assert f"_{case}:" in result.stdout


def test_missing_engine_fails(tmp_path):
    root = copy_project(tmp_path / "project")
    (root / "rtl" / "cal_engine.sv").unlink()
    result = run_bench(root, tmp_path / "out")
    assert result.returncode != 0


def test_broken_engine_fails(tmp_path):
    root = copy_project(tmp_path / "project")
    engine = root / "rtl" / "cal_engine.sv"
    engine.write_text(engine.read_text().replace("endmodule", ""))
    result = run_bench(root, tmp_path / "out")
    assert result.returncode != 0
    assert "failures = 0" not in result.stdout


# CASES

@pytest.mark.parametrize("code", range(CODES))
def test_moved_curve_ends_on_its_code(code):
    curve = logic.curve_for(code)
    assert search(curve.volts, logic.TARGET) == code
    assert logic.bench_answer(logic.microvolts(curve), round(logic.TARGET * 1e6)) == code


def test_typical_curve_never_trips_below_four():
    thresholds = logic.microvolts(logic.TYPICAL)
    assert thresholds[:4] == [logic.NEVER] * 4
    assert thresholds[4] > logic.TARGET * 1e6


def test_trials_and_changes():
    assert logic.trials(10) == [16, 8, 12, 10, 11]
    assert logic.expected_changes(10) == [(11, 8), (16, 12), (21, 10), (26, 11), (31, 10)]
    assert logic.expected_changes(31) == [(11, 24), (16, 28), (21, 30), (26, 31)]


def test_sample_edges_lead_the_decision():
    edges = [logic.unused_edge(0), *logic.sample_edges(0), logic.decision_edge(0)]
    assert edges == [7, 8, 9, 10, 11]
    assert logic.sample_edges(4) == (28, 29, 30)


def test_window_photon_covers_one_sample():
    case = logic.curve_case("code_31", logic.curve_for(31))
    windows = logic.window_cases(case)
    assert len(windows) == 20
    for step in range(logic.BITS):
        edges = [logic.edge_time(edge)
                 for edge in (logic.unused_edge(step),) + logic.sample_edges(step)]
        for which, window in enumerate(windows[4 * step:4 * step + 4]):
            covered = [logic.covers(window.photons[0], time) for time in edges]
            assert covered == [which == index for index in range(4)]


def covered_samples(photons, step):
    return [any(logic.covers(photon, logic.edge_time(edge)) for photon in photons)
            for edge in logic.sample_edges(step)]


def test_train_never_covers_all_three_samples():
    for seed in range(1, 7):
        photons = logic.train(3e6, 3.2e-6, seed)
        for step in range(logic.BITS):
            assert not all(covered_samples(photons, step))


def test_trains_cover_two_samples_of_some_step():
    assert any(sum(covered_samples(logic.train(3e6, 3.2e-6, seed), step)) == 2
               for seed in range(1, 7) for step in range(logic.BITS))


# OUTPUT PARSING

def test_parse_counts_verdicts():
    failed, passed, done = logic.parse("PASS 0\nFAIL 1 final code 00001, expected 00010\nDONE 2 1 0\n",
                                       {"0", "1"})
    assert passed == {"0"} and failed == {"1": "final code 00001, expected 00010"}
    assert done == [2, 1, 0]


@pytest.mark.parametrize("text", ["PASS 0\nsomething else\nDONE 1 0 0\n", "PASS 0\nPASS 0\n",
                                  "FAIL 0\nDONE 1 1 0\n", "DONE 1 x 0\n"])
def test_parse_refuses_garbled_output(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text, {"0"})
