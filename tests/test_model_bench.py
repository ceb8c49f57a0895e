import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from thoquen.measure import MeasureError
from thoquen.raw import WaveformError

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("model")
countloss = load("countloss")


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row)
                                                      for row in rows) + "\n")


def step(t, at, low=0.0, high=1.8, width=20e-12):
    return low + (high - low) * np.clip((t - at) / width, 0.0, 1.0)


# MODEL BENCH

def test_excess_current_top_and_slope(tmp_path):
    anode = np.arange(0, 0.8001, 0.005)
    current = 0.7e-6 * np.tanh((anode - 0.155) * 8.0)
    write(tmp_path / "excess.txt", {"v-sweep": anode, "i(vhold)": current})
    excess = bench.excess_current(tmp_path)
    assert excess.maximum == pytest.approx(0.7e-6 * math.tanh(0.645 * 8.0), rel=1e-3)
    assert excess.transconductance == pytest.approx(5.6e-6, rel=0.01)


def test_excess_current_that_never_reaches_the_sink_fails(tmp_path):
    anode = np.arange(0, 0.8001, 0.005)
    write(tmp_path / "excess.txt", {"v-sweep": anode, "i(vhold)": -1e-6 + 0 * anode})
    with pytest.raises(MeasureError):
        bench.excess_current(tmp_path)
    with pytest.raises(OSError):
        bench.excess_current(tmp_path / "missing")


def test_anode_load_from_admittances():
    # 1 GHz: 0.88 mS of susceptance is 140 fF
    output = "\n".join(["anode admittance 0 -1.1e-4 -8.8e-4",
                        "anode admittance 0.15 -0.9e-4 -8.8e-4"])
    conductance, capacitance = bench.anode_load(output)
    assert conductance == pytest.approx(1e-4)
    assert capacitance == pytest.approx(8.8e-4 / (2 * math.pi * 1e9))
    with pytest.raises(MeasureError):
        bench.anode_load(output.splitlines()[0])


def test_ramp_responses_of_known_delay(tmp_path):
    t = np.arange(0, 8 * NS, 3e-12)
    for index, slope in enumerate(bench.SLOPES):
        anode = np.clip((t - 1 * NS) * slope, 0, 0.8)
        crossing = 1 * NS + 0.2 / slope
        write(tmp_path / f"ramp_{index}.txt",
              {"time": t, "v(anode)": anode, "v(det)": step(t, crossing + 0.3 * NS + index * 0.1 * NS)})
    times = bench.responses(tmp_path, 0.2, 1.8)
    expected = 0.3 * NS + np.arange(len(bench.SLOPES)) * 0.1 * NS + 10e-12
    assert times == pytest.approx(expected, abs=4e-12)


def test_ramp_with_det_before_the_crossing_fails(tmp_path):
    t = np.arange(0, 8 * NS, 3e-12)
    for index, slope in enumerate(bench.SLOPES):
        anode = np.clip((t - 1 * NS) * slope, 0, 0.8)
        write(tmp_path / f"ramp_{index}.txt", {"time": t, "v(anode)": anode, "v(det)": step(t, 0.5 * NS)})
    with pytest.raises(MeasureError):
        bench.responses(tmp_path, 0.2, 1.8)


def test_spad_delay_of_known_edge_and_missing_wave(tmp_path):
    t = np.arange(0, 5 * NS, 3e-12)
    write(tmp_path / "spad_0.6.txt",
          {"time": t, "v(anode)": 0 * t, "v(det)": step(t, bench.ONSET + 0.9 * NS)})
    assert bench.spad_delay(tmp_path, 1.8, 0.6) == pytest.approx(0.91 * NS, abs=2e-12)
    with pytest.raises((OSError, WaveformError)):
        bench.spad_delay(tmp_path, 1.8, 1.2)


# COUNT-LOSS BENCH

def isolated(tmp_path, fall):
    t = np.arange(0, 50 * NS, 10e-12)
    anode = step(t, 10.3 * NS) - step(t, fall, high=1.8, width=200e-12)
    rst = step(t, 18.8 * NS) - step(t, 24.4 * NS)
    write(tmp_path / "isolated.txt", {"time": t, "v(anode)": anode, "v(det)": 0 * t,
                                      "v(xpix.rst)": rst})


def test_dead_time_and_window_of_an_isolated_photon(tmp_path):
    isolated(tmp_path, 18.9 * NS)
    # the anode falls through 0.5 V 72/180 of the way down its 200 ps edge
    fall = 18.9 * NS + (1.3 / 1.8) * 200e-12
    assert countloss.dead_time(tmp_path) == pytest.approx(fall - 10 * NS, abs=5e-12)
    assert countloss.window(tmp_path, 1.8) == pytest.approx(24.4 * NS + 10e-12 - fall, abs=5e-12)


def test_anode_that_never_returns_fails(tmp_path):
    isolated(tmp_path, 60 * NS)
    with pytest.raises(MeasureError):
        countloss.dead_time(tmp_path)


def test_trigger_skips_a_photon_inside_the_previous_pulse():
    text = countloss.trigger(np.array([10e-9, 10.2e-9, 20e-9]))
    assert text.count(" 1 ") == 4    # two pulses, two points high each
