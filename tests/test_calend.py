import importlib.util
from pathlib import Path

import numpy as np
import pytest

from thoquen.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
VDD = 1.8

spec = importlib.util.spec_from_file_location("calend", ROOT / "benches" / "calend.py")
calend = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calend)

T = np.arange(0, 40.0001, 0.01) * NS


def pulse(start, stop, edge=0.05):
    """0 to VDD from `start` to `stop` in ns, with linear edges."""
    ns = T / NS
    rise = np.clip((ns - start) / edge + 0.5, 0, 1)
    fall = np.clip((ns - stop) / edge + 0.5, 0, 1)
    return VDD * (rise - fall)


def wave(photon=None, det_rises=(), rst=(10.3, 11.8)):
    cal = VDD - pulse(10.0, 100.0)
    trigger = 0 * T
    if photon is not None:
        trigger = pulse(photon, photon + 0.3, 0.02) / VDD
    det = 0 * T
    for rise in det_rises:
        det = det + pulse(rise, rise + 8)
    return {"time": T, "v(cal)": cal, "v(xpix.rst)": pulse(*rst), "v(det)": det,
            "v(trigger)": trigger}


def test_rst_pulse_after_cal():
    rise, fall = calend.rst_fall(wave(), VDD)
    assert rise == pytest.approx(10.3 * NS, abs=1e-12)
    assert fall == pytest.approx(11.8 * NS, abs=1e-12)


def test_rst_before_cal_is_not_the_calibration_pulse():
    waves = wave()
    waves["v(xpix.rst)"] = pulse(2.0, 3.0) + pulse(12.0, 14.5)
    assert calend.rst_fall(waves, VDD) == pytest.approx((12.0 * NS, 14.5 * NS), abs=1e-12)


def test_rst_missing_or_unended_fails():
    waves = wave()
    waves["v(xpix.rst)"] = 0 * T
    with pytest.raises(MeasureError):
        calend.rst_fall(waves, VDD)
    waves["v(xpix.rst)"] = pulse(10.3, 100.0)
    with pytest.raises(MeasureError):
        calend.rst_fall(waves, VDD)


def test_delay_of_known_edge():
    waves = wave(photon=12.8, det_rises=(13.75,))
    assert calend.detection_delay(waves, 12.8 * NS, VDD) == pytest.approx(0.95 * NS, abs=2e-12)


def test_delay_takes_the_first_rise_after_onset():
    # A rise before the photon is not its detection, and of two after it the first counts.
    waves = wave(photon=20.0, det_rises=(5.0, 21.1, 30.5))
    assert calend.detection_delay(waves, 20.0 * NS, VDD) == pytest.approx(1.1 * NS, abs=2e-12)
    waves = wave(photon=20.0, det_rises=(5.0, 30.5))
    assert calend.detection_delay(waves, 20.0 * NS, VDD) == pytest.approx(10.5 * NS, abs=2e-12)


def test_delay_without_photon_or_det_fails():
    with pytest.raises(MeasureError):
        calend.detection_delay(wave(det_rises=(13.0,)), 12.8 * NS, VDD)
    with pytest.raises(MeasureError):
        calend.detection_delay(wave(photon=12.8), 12.8 * NS, VDD)


def test_false_rises_count_only_after_rst():
    waves = wave(det_rises=(5.0, 15.0, 25.0))
    assert calend.false_rises(waves, 11.8 * NS, VDD) == 2
    assert calend.false_rises(wave(det_rises=(5.0,)), 11.8 * NS, VDD) == 0


def test_garbled_waveform_fails():
    waves = wave(photon=12.8, det_rises=(13.75,))
    waves["v(det)"] = waves["v(det)"][:-5]
    with pytest.raises(ValueError):
        calend.detection_delay(waves, 12.8 * NS, VDD)
    with pytest.raises(KeyError):
        calend.rst_fall({"time": T}, VDD)
