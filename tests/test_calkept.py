import importlib.util
from pathlib import Path

import numpy as np
import pytest

from thoquen import engine
from thoquen.measure import MeasureError, pixel_photon

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
VDD = 1.8

spec = importlib.util.spec_from_file_location("calkept", ROOT / "benches" / "calkept.py")
calkept = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calkept)

T = np.arange(0, 3000.0001, 0.05) * NS


def pulse(start, stop, high=VDD, edge=0.1):
    """0 to `high` from `start` to `stop` in ns, with linear edges."""
    ns = T / NS
    return high * (np.clip((ns - start) / edge + 0.5, 0, 1) - np.clip((ns - stop) / edge + 0.5, 0, 1))


def clock():
    ns = T / NS
    phase = (ns - 50.0) % 100.0
    return np.where(ns < 50.0, 0.0, VDD * np.clip(np.minimum(phase, 51.0 - phase), 0, 1))


def wave(photon=None, det=(), fired=True):
    waves = {"time": T, "v(clock)": clock(), "v(x1.det)": 0 * T, "v(trigger1)": 0 * T,
             "v(x1.anode)": 0 * T + 0.15}
    if photon is not None:
        waves["v(trigger1)"] = pulse(photon, photon + 0.3, 1.0, 0.02)
        if fired:
            waves["v(x1.anode)"] = 0.15 + pulse(photon + 0.5, photon + 40, 0.85, 1.0)
    for rise, fall in det:
        waves["v(x1.det)"] = waves["v(x1.det)"] + pulse(rise, fall)
    return waves


def test_kept_step_is_the_step_that_set_the_lowest_one():
    assert engine.kept_step(16) == 0
    assert engine.kept_step(12) == 2
    assert engine.kept_step(13) == 4
    assert engine.kept_step(24) == 1
    for code in (0, 32, -1):
        with pytest.raises(ValueError):
            engine.kept_step(code)


def test_deciding_edges_follow_the_trial_code():
    edges = engine.deciding_edges(2)
    assert edges[0] == engine.trial_edge(2) + engine.SAMPLES[0]
    assert engine.edge_time(edges[0]) == pytest.approx(50.5 * NS + edges[0] * 100 * NS)
    assert engine.trial_edge(1) - engine.trial_edge(0) == engine.STEP


def test_lead_to_the_first_deciding_sample_of_the_kept_step():
    sample = engine.edge_time(engine.deciding_edges(engine.kept_step(12))[0])
    waves = wave(photon=sample / NS - 22.0)
    assert calkept.lead(waves, 1, 12, VDD) == pytest.approx(22.0 * NS, abs=0.05 * NS)
    # code 13 is tried two steps later, so the same photon leads its sample by 2 steps more
    assert calkept.lead(waves, 1, 13, VDD) == pytest.approx(
        22.0 * NS + 2 * engine.STEP * 100 * NS, abs=0.05 * NS)


def test_det_high_from_photon_to_fall():
    waves = wave(photon=1000.0, det=[(1013.0, 1120.0)])
    assert calkept.det_high(waves, 1, VDD) == pytest.approx(120.0 * NS, abs=0.05 * NS)
    waves = wave(photon=1000.0, det=[(1013.0, 1060.0)])
    assert calkept.det_high(waves, 1, VDD) == pytest.approx(60.0 * NS, abs=0.05 * NS)


def test_det_high_takes_the_rise_after_the_photon():
    waves = wave(photon=1000.0, det=[(500.0, 700.0), (1012.0, 1090.0), (1500.0, 1900.0)])
    assert calkept.det_high(waves, 1, VDD) == pytest.approx(90.0 * NS, abs=0.05 * NS)


def test_det_already_high_or_never_falling_fails():
    with pytest.raises(MeasureError):
        calkept.det_high(wave(photon=1000.0, det=[(900.0, 1100.0)]), 1, VDD)
    with pytest.raises(MeasureError):
        calkept.det_high(wave(photon=1000.0, det=[(1010.0, 4000.0)]), 1, VDD)


def test_det_that_stays_low_is_zero():
    assert calkept.det_high(wave(photon=1000.0), 1, VDD) == 0.0


def test_missing_or_unfired_photon_fails():
    with pytest.raises(MeasureError):
        pixel_photon(wave(), 1)
    with pytest.raises(MeasureError):
        pixel_photon(wave(photon=1000.0, fired=False), 1)
    waves = wave(photon=1000.0)
    waves["v(trigger1)"] = waves["v(trigger1)"] + pulse(2000.0, 2000.3, 1.0, 0.02)
    with pytest.raises(MeasureError):
        pixel_photon(waves, 1)


def test_missing_clock_fails():
    waves = wave(photon=1000.0)
    del waves["v(clock)"]
    with pytest.raises(KeyError):
        calkept.lead(waves, 1, 12, VDD)


def test_photons_aimed_from_the_code():
    search = calkept.Search("/nonexistent", VDD, 1.2, 12)
    sample = engine.edge_time(engine.deciding_edges(2)[0])
    assert search.onsets[0] is None
    assert [sample - onset for onset in search.onsets[1:]] == pytest.approx(list(calkept.LEADS))
