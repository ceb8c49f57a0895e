import importlib.util
import io
from pathlib import Path

import numpy as np
import pytest

from thoquen.measure import MeasureError, report

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9

spec = importlib.util.spec_from_file_location("calphoton_post",
                                              ROOT / "benches" / "calphoton_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDD = 1.8
T = np.arange(0, 4350.0001, 0.1) * NS
PHOTONS = {1: 1142.5, 2: 1242.5, 3: 1342.5, 4: 2942.5}
THRESHOLDS = [0.160, 0.158, 0.175, 0.160, 0.142]   # V
CODES = [12, 12, 10, 12, 13]


def ramp(at, low, high, width=0.2):
    return low + (high - low) * np.clip((T / NS - at) / width, 0.0, 1.0)


def code_waves(waves, pixel, trajectory):
    """Bit waveforms of a code that starts at 10000 and takes each (time in ns, code) in turn."""
    code = np.full(T.shape, 16)
    for at, value in trajectory:
        code = np.where(T / NS >= at, value, code)
    for bit in range(5):
        waves[f"v(e{pixel}_{bit})"] = VDD * ((code >> bit) & 1).astype(float)


def synthetic(photons=PHOTONS, fired=True, det_edges=(1161.0, 1590.0, 2100.0, 2130.0)):
    """Five pixels with known thresholds, codes and photons; pixel 0's det has known edges."""
    waves = {"time": T, "v(vdd)": VDD + 0 * T}
    ns = T / NS
    waves["v(clock)"] = VDD * np.clip(np.minimum((ns - 50) % 100, 50 - (ns - 50) % 100), 0, 1)
    vref = np.interp(ns, [0, 3100, 3150, 3750, 4350], [0.15, 0.15, 0.05, 0.3, 0.05])
    for pixel in range(post.PIXELS):
        trajectory = [(1051, 8), (3050.8, CODES[pixel])]
        if pixel == 0:
            trajectory = [(1051, 8), (1551, 12), (2051, 14), (2551, 13), (3050.8, CODES[0])]
        code_waves(waves, pixel, trajectory)
        anode = vref.copy()
        trigger = 0 * T
        if pixel in photons:
            onset = photons[pixel]
            trigger = ramp(onset - 0.01, 0, 1, 0.02) - ramp(onset + 0.3, 0, 1, 0.02)
            if fired:
                since = ns - onset
                climb = np.clip(since / 0.5, 0, 1) * np.exp(-np.clip(since - 0.5, 0, None) / 10)
                anode = anode + 0.3 * climb
        waves[f"v(trigger{pixel})"] = trigger
        waves[f"v(x{pixel}.anode)"] = anode
        waves[f"v(x{pixel}.det)"] = VDD * (anode > THRESHOLDS[pixel])
    det = 0 * T
    for number, edge in enumerate(det_edges):
        det = det + (ramp(edge, 0, VDD) if number % 2 == 0 else -ramp(edge, 0, VDD))
    waves["v(x0.det)"] = np.where(ns > 3100, waves["v(x0.det)"], VDD - det)
    return waves


def values(waves):
    out = io.StringIO()
    report(post.figures(post.Run(waves)), out)
    found = {}
    for line in out.getvalue().splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            found.setdefault(name, []).append(float(number))
        else:
            found.setdefault(line.split(":")[0], None)
    return found


def test_known_thresholds_codes_and_leads():
    found = values(synthetic())
    assert found["threshold_mv"] == pytest.approx([v * 1e3 for v in THRESHOLDS], abs=0.2)
    assert found["code"] == [12]
    assert found["code_shift"] == [0, 2, 0, 1]       # codes below and above pixel 0's
    assert found["photon_lead_ns"] == pytest.approx([8.0] * 4, abs=0.05)


def test_det_settle_after_each_trial_code():
    found = values(synthetic())
    # det falls 110 ns after 16 goes to 8, rises 39 ns after 12, falls and rises again after 14
    assert found["det_settle_ns"] == pytest.approx([110.0, 39.0, 79.0, 0.0], abs=0.3)


def test_photon_that_misses_or_doubles_has_no_shift():
    missing = dict(PHOTONS)
    del missing[2]
    assert values(synthetic(photons=missing))["code_shift"] is None
    assert values(synthetic(fired=False))["code_shift"] is None
    doubled = synthetic()
    doubled["v(trigger3)"] = doubled["v(trigger3)"] + doubled["v(trigger1)"]
    assert values(doubled)["code_shift"] is None
    extra = synthetic()
    extra["v(trigger0)"] = extra["v(trigger1)"]
    assert values(extra)["code_shift"] is None


def test_missing_or_garbled_waveform_fails(tmp_path):
    waves = synthetic()
    del waves["v(x3.det)"]
    found = values(waves)
    assert found["threshold_mv"] is None
    assert found["code_shift"] == [0, 2, 0, 1]
    garbled = synthetic()
    garbled["v(trigger1)"][100] = np.nan
    assert values(garbled)["photon_lead_ns"] is None
    assert values(garbled)["threshold_mv"] == pytest.approx([v * 1e3 for v in THRESHOLDS], abs=0.2)
    with pytest.raises(OSError):
        post.Run(post.read_raw(tmp_path / "calphoton.raw"))


def test_run_without_code_change_fails():
    waves = synthetic()
    for bit in range(5):
        waves[f"v(e0_{bit})"] = 0 * T
    with pytest.raises(MeasureError):
        post.Run(waves).settles()
