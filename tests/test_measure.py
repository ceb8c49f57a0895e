import io
import math
from pathlib import Path

import numpy as np
import pytest

from thoquen.measure import (MeasureError, avalanche_charge, average, band_entry,
                             count_errors, crossings, detection_due, edge_delay, event_energy,
                             highest, isolated, lowest, quench_margin, report, reset_time,
                             settle_time, since_last_edge, threshold_from_ramps,
                             threshold_from_sweeps, time_to_next,
                             worst)
from thoquen.raw import WaveformError, read_raw, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9


def ramp(t, start, width, low=0.0, high=1.8):
    return low + (high - low) * np.clip((t - start) / width, 0.0, 1.0)


# EDGES

def test_edge_of_known_delay():
    t = np.arange(0, 5 * NS, 7 * PS)  # grid off the edges, so interpolation matters
    a = ramp(t, 1.0 * NS, 0.1 * NS)
    b = ramp(t, 1.8 * NS, 0.1 * NS)
    assert edge_delay(t, a, b, 0.9, 0.9) == pytest.approx(0.8 * NS, abs=1 * PS)
    assert edge_delay(t, a, b, 0.45, 1.35) == pytest.approx(0.85 * NS, abs=1 * PS)


def test_swapped_edges_fail():
    t = np.arange(0, 5 * NS, 7 * PS)
    a = ramp(t, 1.0 * NS, 0.1 * NS)
    b = ramp(t, 1.8 * NS, 0.1 * NS)
    with pytest.raises(MeasureError):
        edge_delay(t, b, a, 0.9, 0.9)


def test_edge_after_and_falling():
    t = np.arange(0, 20 * NS, 10 * PS)
    a = ramp(t, 1 * NS, 0.1 * NS) - ramp(t, 5 * NS, 0.1 * NS) + ramp(t, 10 * NS, 0.1 * NS)
    b = 1.8 - ramp(t, 10.3 * NS, 0.2 * NS)
    assert crossings(t, a, 0.9, "rise") == pytest.approx([1.05 * NS, 10.05 * NS], abs=PS)
    assert crossings(t, a, 0.9, "fall") == pytest.approx([5.05 * NS], abs=PS)
    assert len(crossings(t, a, 0.9)) == 3
    assert edge_delay(t, a, b, 0.9, 0.9, after=6 * NS, edge_b="fall") == pytest.approx(
        0.35 * NS, abs=PS)
    with pytest.raises(MeasureError):
        edge_delay(t, a, a, 0.9, 0.9, after=11 * NS)


# STATIC THRESHOLD

def sweep(start, stop, trip):
    v = np.arange(start, stop, 0.7e-3 if stop > start else -0.7e-3)
    det = np.clip(0.9 + (v - trip) / 4e-3 * 1.8, 0.0, 1.8)
    return v, det


def test_threshold_either_order():
    up = sweep(0.0, 0.3, 0.160)
    down = sweep(0.3, 0.0, 0.140)
    first = threshold_from_sweeps(*up, *down, 0.9)
    second = threshold_from_sweeps(*down, *up, 0.9)
    for result in (first, second):
        assert result.up == pytest.approx(0.160, abs=1e-9)
        assert result.down == pytest.approx(0.140, abs=1e-9)
        assert result.mean == pytest.approx(0.150, abs=1e-9)


def test_threshold_from_ramps_in_time_windows():
    # anode down 0.3 to 0 V over 0 to 1 us, then up over 1 to 2 us; det flips at 140 and 160 mV
    t = np.linspace(0, 2e-6, 20001)
    anode = np.where(t < 1e-6, 0.3 * (1 - t / 1e-6), 0.3 * (t - 1e-6) / 1e-6)
    det = np.where(t < 1e-6, anode > 0.140, anode > 0.160) * 1.8
    for first, second in (((0, 1e-6), (1e-6, 2e-6)), ((1e-6, 2e-6), (0, 1e-6))):
        found = threshold_from_ramps(t, anode, det, first, second, 0.9)
        assert found.up == pytest.approx(0.160, abs=1e-4)
        assert found.down == pytest.approx(0.140, abs=1e-4)
    with pytest.raises(MeasureError):
        threshold_from_ramps(t, anode, det, (0, 1e-6), (0, 0.5e-6), 0.9)
    with pytest.raises(ValueError):
        threshold_from_ramps(t, anode, det[:-1], (0, 1e-6), (1e-6, 2e-6), 0.9)


def test_threshold_bad_sweeps_fail():
    up = sweep(0.0, 0.3, 0.160)
    down = sweep(0.3, 0.0, 0.140)
    with pytest.raises(MeasureError):
        threshold_from_sweeps(*up, *up, 0.9)
    flat = (down[0], np.zeros_like(down[0]))
    with pytest.raises(MeasureError):
        threshold_from_sweeps(*up, *flat, 0.9)
    inverted = (up[0], 1.8 - up[1])
    with pytest.raises(MeasureError):
        threshold_from_sweeps(*inverted, *down, 0.9)


# WAVEFORM FILES

def test_raw_binary_and_ascii_agree():
    binary = read_raw(CASES / "rc_binary.raw")
    text = read_raw(CASES / "rc_ascii.raw")
    assert list(binary) == ["time", "v(a)", "v(b)"] == list(text)
    for name in binary:
        np.testing.assert_allclose(binary[name], text[name], rtol=1e-12, atol=1e-24)
    assert binary["time"][-1] == pytest.approx(5 * NS)
    assert binary["v(a)"][0] == 0.0 and binary["v(a)"][-1] == pytest.approx(1.8)
    # 1 kOhm and 1 pF from a step at about 1.05 ns
    assert binary["v(b)"][-1] == pytest.approx(1.8 * (1 - math.exp(-3.95)), rel=0.01)


def test_wrdata_matches_raw():
    binary = read_raw(CASES / "rc_binary.raw")
    text = read_wrdata(CASES / "rc_wrdata.txt")
    assert list(text) == ["time", "v(a)", "v(b)"]
    for name in binary:
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-7, atol=1e-15)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["rc_truncated.raw", "rc_bad_header.raw", "rc_nonnumeric.raw"])
def test_garbled_waveform_fails(name):
    with pytest.raises(WaveformError):
        read_raw(CASES / name)


def test_garbage_and_extra_plots(tmp_path):
    binary = (CASES / "rc_binary.raw").read_bytes()
    ascii_text = (CASES / "rc_ascii.raw").read_bytes()
    cases = {"empty.raw": b"", "tail.raw": binary + b"\x00\x01junk", "text.raw": b"hello\n"}
    for name, content in cases.items():
        (tmp_path / name).write_bytes(content)
        with pytest.raises(ValueError):
            read_raw(tmp_path / name)

    both = tmp_path / "both.raw"
    both.write_bytes(binary + ascii_text)
    with pytest.raises(WaveformError):
        read_raw(both)
    np.testing.assert_allclose(read_raw(both, plot=1)["v(b)"], read_raw(both, plot=0)["v(b)"])

    wrdata = tmp_path / "short.txt"
    wrdata.write_text("time v(a)\n0 0\n1e-9 0.5 7\n")
    with pytest.raises(WaveformError):
        read_wrdata(wrdata)


# RESET

def reset_case():
    waves = read_raw(CASES / "reset.raw")
    t = waves["time"]
    photons = crossings(t, waves["v(trig)"], 0.5, "rise")
    rst_rise = crossings(t, waves["v(rst)"], 0.9, "rise")[0]
    return waves, t, photons, rst_rise


def test_reset_good_and_kicked():
    waves, t, photons, rst_rise = reset_case()
    assert photons == pytest.approx([10 * NS, 35 * NS], abs=PS)
    assert rst_rise == pytest.approx(20 * NS, abs=PS)

    # Rest is 20 mV, so entry is at 70 mV on the fall from 1.7 V.
    good = reset_time(t, waves["v(good)"], photons[0], rst_rise, next_photon=photons[1])
    assert good == pytest.approx(0.2 * NS + 1.63 / 1.68 * NS, abs=PS)

    kicked = reset_time(t, waves["v(kick)"], photons[0], rst_rise, next_photon=photons[1])
    assert kicked == pytest.approx(3.8 * NS, abs=PS)


def test_reset_stalled_has_no_value():
    waves, t, photons, rst_rise = reset_case()
    with pytest.raises(MeasureError):
        reset_time(t, waves["v(stall)"], photons[0], rst_rise, next_photon=photons[1])
    with pytest.raises(MeasureError):
        reset_time(t, waves["v(stall)"], photons[0], rst_rise, end=30 * NS)


def test_reset_window_end_checked():
    waves, t, photons, rst_rise = reset_case()
    with pytest.raises(MeasureError):
        reset_time(t, waves["v(good)"], photons[0], rst_rise)


def test_band_never_left_fails():
    t = np.linspace(0, 10 * NS, 101)
    v = np.full_like(t, 0.01)
    with pytest.raises(MeasureError):
        band_entry(t, v, 0.0, 2 * NS, 8 * NS, 0.05)


# SETTLING AND WORST

def test_settle_from_both_sides():
    t = np.arange(0, 20 * NS, 1 * PS)
    rising = 1.0 - np.exp(-t / (1 * NS))
    falling = 1.0 + 2.0 * np.exp(-t / (1 * NS))
    slow = settle_time(t, falling, 0.0, 0.01, final=1.0)
    fast = settle_time(t, rising, 0.0, 0.01, final=1.0)
    assert fast == pytest.approx(math.log(100) * NS, abs=2 * PS)
    assert slow == pytest.approx(math.log(200) * NS, abs=2 * PS)
    assert worst([fast, slow]) == worst([slow, fast]) == slow
    assert settle_time(t, np.ones_like(t), 1 * NS, 0.01) == 0.0
    with pytest.raises(MeasureError):
        settle_time(t, rising, 0.0, 0.01, final=0.5)


def test_worst_either_order():
    assert worst([1.2, 0.9]) == worst([0.9, 1.2]) == 1.2
    assert worst([1.2, 0.9], "min") == worst([0.9, 1.2], "min") == 0.9
    for values in ([], [1.0, None], [None, 1.0], [1.0, float("nan")]):
        with pytest.raises(MeasureError):
            worst(values)


def test_window_helpers():
    t = np.linspace(0, 10 * NS, 11)
    v = np.array([3, 3, 2, 5, 5, 5, 1, 4, 4, 4, 4], dtype=float)
    assert lowest(t, v, 0.5 * NS, 5.5 * NS) == 2.0
    assert lowest(t, v, 5.5 * NS, 10 * NS) == 1.0
    assert average(t, np.full_like(t, 2.5), 1 * NS, 4 * NS) == pytest.approx(2.5)
    assert average(t, t / NS, 2 * NS, 6 * NS) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        lowest(t, v, 5 * NS, 12 * NS)


# COUNT ERRORS

def owed(photons, armed):
    """Due times of photons that each find the pixel armed or owe nothing."""
    photons = np.asarray(photons, dtype=float)
    return np.where(armed, photons, np.nan)


def test_count_errors_known_miss_and_extra():
    photons = np.array([100, 270, 440, 610, 780]) * NS
    due = owed(photons, [False, True, True, False, True])  # in hold-off, armed, armed, low excess, armed
    det = np.array([270.8, 780.7, 782.0, 900.0]) * NS
    assert count_errors(photons, due, det) == (1, 2)
    assert count_errors(photons, due, det[[0, 1, 3]]) == (1, 1)
    assert count_errors(photons, due, np.array([270.8, 440.6, 780.7]) * NS) == (0, 0)
    assert count_errors(photons, due, np.array([270.8, 440.6, 780.7]) * NS,
                        window=0.5 * NS) == (3, 3)


def test_count_errors_start_boundary():
    photons = np.array([99.9, 270]) * NS
    det = np.array([100.3, 270.5]) * NS
    assert count_errors(photons, owed(photons, [True, True]), det, start=100 * NS) == (0, 0)
    assert count_errors(photons, owed(photons, [False, True]), det, start=100 * NS) == (0, 1)
    assert count_errors(photons, owed(photons, [True, True]), det[1:], start=100 * NS) == (0, 0)


def reset_waves():
    """Calibration to 20 ns, its rst pulse to 35 ns, one event at 100 ns with rst from 110 to 125 ns.

    Excess bias 0.6 V. The anode is up from 101 to 110 ns, and at 0.55 V from 200 ns.
    """
    t = np.arange(0, 300 * NS, 10 * PS)
    cal = 1.8 - ramp(t, 20 * NS, 0.1 * NS)
    rst = (ramp(t, 19.95 * NS, 0.1 * NS) - ramp(t, 35 * NS, 0.1 * NS)
           + ramp(t, 110 * NS, 0.1 * NS) - ramp(t, 125 * NS, 0.1 * NS))
    anode = (ramp(t, 100.5 * NS, 1 * NS, 0.0, 1.7) - ramp(t, 110 * NS, 0.3 * NS, 0.0, 1.7)
             + ramp(t, 200 * NS, 1 * NS, 0.0, 0.55))
    return t, 0.6 - anode, rst, cal


def test_due_from_waveforms():
    t, excess, rst, cal = reset_waves()
    photons = np.array([10, 22, 100, 105, 111, 124.9, 125.1, 250]) * NS
    due = detection_due(t, excess, rst, cal, photons, vdd=1.8)
    # calibration and its rst pulse, armed, hold-off, inside rst twice, armed, low excess
    expected = np.array([35.05, 35.05, 100, np.nan, 125.05, 125.05, 125.1, np.nan]) * NS
    assert due == pytest.approx(expected, abs=PS, nan_ok=True)


def test_photon_inside_rst_is_owed_a_late_det():
    t, excess, rst, cal = reset_waves()
    photons = np.array([100, 111]) * NS
    due = detection_due(t, excess, rst, cal, photons, vdd=1.8)
    first = 100.9 * NS
    assert count_errors(photons, due, [first, 126 * NS]) == (0, 0)
    assert count_errors(photons, due, [first]) == (1, 0)
    assert count_errors(photons, due, [first, 126 * NS, 127.5 * NS]) == (0, 1)
    # due 5 ns after rst falls at 125.05 ns
    assert count_errors(photons, due, [first, 130 * NS]) == (0, 0)
    assert count_errors(photons, due, [first, 130.1 * NS]) == (1, 1)


def test_photons_either_side_of_rst_falling():
    t, excess, rst, cal = reset_waves()
    before = np.array([124.9 * NS])
    after = np.array([125.1 * NS])
    due_before = detection_due(t, excess, rst, cal, before, vdd=1.8)
    due_after = detection_due(t, excess, rst, cal, after, vdd=1.8)
    assert count_errors(before, due_before, [130.0 * NS]) == (0, 0)
    assert count_errors(before, due_before, [130.1 * NS]) == (1, 1)
    assert count_errors(after, due_after, [130.05 * NS]) == (0, 0)
    assert count_errors(after, due_after, [130.15 * NS]) == (1, 1)


def test_photon_at_low_excess_owes_none():
    t, excess, rst, cal = reset_waves()
    photons = np.array([105, 250]) * NS     # in hold-off, and at 0.05 V excess
    due = detection_due(t, excess, rst, cal, photons, vdd=1.8)
    assert count_errors(photons, due, []) == (0, 0)
    assert count_errors(photons, due, [251 * NS]) == (0, 1)


def test_calibration_photon_takes_no_counted_edge():
    # Both are due when the calibration pulse ends; only the second counts from cal falling.
    t, excess, rst, cal = reset_waves()
    photons = np.array([10, 22]) * NS
    due = detection_due(t, excess, rst, cal, photons, vdd=1.8)
    assert count_errors(photons, due, [36 * NS], start=20 * NS) == (0, 0)
    assert count_errors(photons, due, [10.8 * NS, 36 * NS], start=20 * NS) == (0, 0)
    assert count_errors(photons, due, [10.8 * NS], start=20 * NS) == (1, 0)
    assert count_errors(photons, due, [10.8 * NS, 36 * NS, 37 * NS], start=20 * NS) == (0, 1)


@pytest.mark.parametrize("photons, due, det, window", [
    ([100 * NS], [100 * NS, 200 * NS], [101 * NS], 5 * NS),
    ([100 * NS], [99 * NS], [101 * NS], 5 * NS),
    ([float("nan")], [100 * NS], [101 * NS], 5 * NS),
    ([100 * NS], [100 * NS], [[101 * NS]], 5 * NS),
    ([100 * NS], [100 * NS], None, 5 * NS),
    ([100 * NS], [100 * NS], [101 * NS], -1 * NS),
])
def test_count_errors_garbled_input_fails(photons, due, det, window):
    with pytest.raises(ValueError):
        count_errors(photons, due, det, window=window)


def test_due_garbled_input_fails():
    t, excess, rst, cal = reset_waves()
    with pytest.raises(ValueError):
        detection_due(t, excess[:-1], rst, cal, [100 * NS], vdd=1.8)
    with pytest.raises(ValueError):
        detection_due(t, excess, rst, cal, [[100 * NS]], vdd=1.8)


def test_armed_from_waveforms():
    t = np.linspace(0, 100 * NS, 1001)
    excess = 0.6 - ramp(t, 40 * NS, 1 * NS, 0.0, 1.7) + ramp(t, 60 * NS, 1 * NS, 0.0, 1.7)
    rst = ramp(t, 60 * NS, 0.1 * NS) - ramp(t, 63 * NS, 0.1 * NS)
    cal = 1.8 - ramp(t, 10 * NS, 0.1 * NS)
    times = np.array([5, 20, 50, 62, 80]) * NS
    flags = detection_due(t, excess, rst, cal, times, vdd=1.8) == times
    assert flags.tolist() == [False, True, False, False, True]


# QUENCH HOLD

def quench_case(dip=0.0):
    """Onset at 10 ns, anode above 0.6 V at 11 ns and at 1.7 V from 12 ns, rst at 20 ns.

    A dip of `dip` volts below the excess bias sits at 16 ns, inside the window.
    """
    t = np.arange(0, 30 * NS, 10 * PS)
    anode = ramp(t, 10 * NS, 2 * NS, 0.0, 1.7)
    if dip:
        depth = 1.7 - 0.6 + dip
        anode = anode - depth * np.clip(1 - np.abs(t - 16 * NS) / (0.5 * NS), 0.0, 1.0)
    return t, anode


def test_quench_margin_known_and_dip():
    t, anode = quench_case()
    assert quench_margin(t, anode, 0.6, 10 * NS, 20 * NS) == pytest.approx(1.1, abs=1e-9)
    t, dipped = quench_case(dip=0.08)
    assert quench_margin(t, dipped, 0.6, 10 * NS, 20 * NS) == pytest.approx(-0.08, abs=1e-9)
    # rst at 15 ns closes the window before the dip
    assert quench_margin(t, dipped, 0.6, 10 * NS, 15 * NS) == pytest.approx(1.1, abs=1e-9)


def test_quench_margin_no_value():
    t, anode = quench_case()
    late = ramp(t, 10 * NS, 4 * NS, 0.0, 1.7)          # 1.0625 V at 12.5 ns
    slow = ramp(t, 10 * NS, 8 * NS, 0.0, 1.7)          # 0.53 V at 12.5 ns, under the excess
    assert quench_margin(t, late, 0.6, 10 * NS, 20 * NS) == pytest.approx(0.4625, abs=1e-9)
    with pytest.raises(MeasureError):
        quench_margin(t, slow, 0.6, 10 * NS, 20 * NS)
    with pytest.raises(MeasureError):
        quench_margin(t, anode, 0.6, 10 * NS, 12 * NS)


# EVENT ENERGY

def test_event_energy_known_charge():
    t = np.arange(0, 200 * NS, 50 * PS)
    idle = 6e-6
    current = np.full_like(t, idle)
    pulse = (t >= 100 * NS) & (t < 110 * NS)
    current[pulse] += 50e-6                           # 0.5 pC above idle
    assert event_energy(t, current, 1.8, 99 * NS, 60 * NS, 20 * NS) == pytest.approx(
        1.8 * 0.5e-12, rel=0.01)
    # a pulse outside the span, or inside the baseline, is not the event's
    assert event_energy(t, current, 1.8, 115 * NS, 60 * NS, 5 * NS) == pytest.approx(0, abs=1e-16)
    assert event_energy(t, current, 1.8, 105 * NS, 20 * NS, 20 * NS) < 0
    with pytest.raises(MeasureError):
        event_energy(t, current, 1.8, 150 * NS, 60 * NS, 20 * NS)


def test_highest_and_lowest_agree():
    t = np.linspace(0, 10 * NS, 11)
    v = np.array([3, 3, 2, 5, 5, 5, 1, 4, 4, 4, 4], dtype=float)
    assert highest(t, v, 0.5 * NS, 2.5 * NS) == pytest.approx(3.5)
    assert highest(t, v, 5.5 * NS, 10 * NS) == 4.0
    assert highest(t, -v, 0, 10 * NS) == -lowest(t, v, 0, 10 * NS)


# PHOTONS AFTER AN EDGE

def test_since_last_edge_known_gaps():
    edges = np.array([10, 100, 200]) * NS
    photons = np.array([13, 110, 150, 230, 5]) * NS
    times, gaps = since_last_edge(photons, edges, 35 * NS)
    assert times == pytest.approx(np.array([13, 110, 230]) * NS, abs=PS)
    assert gaps == pytest.approx(np.array([3, 10, 30]) * NS, abs=PS)
    assert since_last_edge([100 * NS], edges, 0.0)[1] == pytest.approx([0.0])
    assert since_last_edge(photons, [], 35 * NS)[0].size == 0


def test_since_last_edge_takes_the_latest_edge_in_any_order():
    # 40 ns after the first edge but 4 ns after the second
    for edges in ([100 * NS, 136 * NS], [136 * NS, 100 * NS]):
        for photons in ([140 * NS, 300 * NS], [300 * NS, 140 * NS]):
            times, gaps = since_last_edge(photons, edges, 35 * NS)
            assert times == pytest.approx([140 * NS], abs=PS)
            assert gaps == pytest.approx([4 * NS], abs=PS)


@pytest.mark.parametrize("photons, edges, within", [
    (None, [10 * NS], 35 * NS),
    ([13 * NS], None, 35 * NS),
    ([13 * NS, float("nan")], [10 * NS], 35 * NS),
    ([13 * NS], [[10 * NS]], 35 * NS),
    (["13n"], [10 * NS], 35 * NS),
    ([13 * NS], [10 * NS], -1 * NS),
    ([13 * NS], [10 * NS], float("nan")),
])
def test_since_last_edge_garbled_input_fails(photons, edges, within):
    with pytest.raises(ValueError):
        since_last_edge(photons, edges, within)


def test_isolated_known_and_sides_not_swapped():
    times = np.array([0, 100, 130, 300, 390]) * NS
    assert isolated(times, 80 * NS, 60 * NS).tolist() == [True, False, False, True, True]
    pair = np.array([0, 70]) * NS
    assert isolated(pair, 80 * NS, 60 * NS).tolist() == [True, False]
    assert isolated(pair, 60 * NS, 80 * NS).tolist() == [False, True]
    assert isolated(pair[::-1], 80 * NS, 60 * NS).tolist() == [False, True]
    assert isolated([5 * NS, 5 * NS], 1 * NS, 1 * NS).tolist() == [False, False]
    assert isolated([], 1 * NS, 1 * NS).size == 0


@pytest.mark.parametrize("times, before, after", [
    (None, 1 * NS, 1 * NS),
    ([0.0, float("inf")], 1 * NS, 1 * NS),
    ([0.0], -1 * NS, 1 * NS),
    ([0.0], 1 * NS, float("nan")),
])
def test_isolated_garbled_input_fails(times, before, after):
    with pytest.raises(ValueError):
        isolated(times, before, after)


# EDGE TO EDGE

def test_time_to_next_known_and_swapped():
    rises = np.array([10, 50]) * NS
    falls = np.array([52, 15, 5]) * NS
    assert time_to_next(rises, falls) == pytest.approx(np.array([5, 2]) * NS, abs=PS)
    assert time_to_next(falls[:2], [60 * NS, 20 * NS]) == pytest.approx(
        np.array([8, 5]) * NS, abs=PS)
    with pytest.raises(MeasureError):
        time_to_next(falls, rises)
    assert time_to_next([], falls).size == 0


@pytest.mark.parametrize("starts, stops", [
    (None, [1 * NS]),
    ([1 * NS], None),
    ([float("nan")], [1 * NS]),
    ([[1 * NS]], [2 * NS]),
])
def test_time_to_next_garbled_input_fails(starts, stops):
    with pytest.raises(ValueError):
        time_to_next(starts, stops)


# AVALANCHE CHARGE

def test_avalanche_charge_known():
    t = np.arange(0, 100 * NS, 7 * PS)
    held = 300e-6 * (ramp(t, 11 * NS, 0.1 * NS, 0, 1) - ramp(t, 25 * NS, 0.1 * NS, 0, 1))
    assert avalanche_charge(t, held, 10.9 * NS) == pytest.approx(4.2e-12, rel=0.005)
    # a second pulse inside the window belongs to the same charge
    twice = held + 100e-6 * (ramp(t, 30 * NS, 0.1 * NS, 0, 1) - ramp(t, 32 * NS, 0.1 * NS, 0, 1))
    assert avalanche_charge(t, twice, 10.9 * NS) == pytest.approx(4.4e-12, rel=0.005)
    # an exponential decay counts until it falls below the floor
    decay = np.where(t >= 10 * NS, 300e-6 * np.exp(-(t - 10 * NS) / (2 * NS)), 0.0)
    assert avalanche_charge(t, decay, 10 * NS) == pytest.approx(
        300e-6 * 2 * NS * (1 - 50 / 300), rel=0.005)
    # an avalanche already flowing at the onset counts from the onset only
    assert avalanche_charge(t, held, 18 * NS) == pytest.approx(300e-6 * 7.05 * NS, rel=0.005)


def test_avalanche_charge_no_value():
    t = np.arange(0, 100 * NS, 7 * PS)
    held = 300e-6 * (ramp(t, 11 * NS, 0.1 * NS, 0, 1) - ramp(t, 25 * NS, 0.1 * NS, 0, 1))
    with pytest.raises(MeasureError):
        avalanche_charge(t, -held, 10.9 * NS)               # sign swapped
    with pytest.raises(MeasureError):
        avalanche_charge(t, held, 30 * NS)                  # after the avalanche
    with pytest.raises(MeasureError):
        avalanche_charge(t, held, 10.9 * NS, span=10 * NS)  # still flowing at the window end
    with pytest.raises(MeasureError):
        avalanche_charge(t, held, 70 * NS)                  # window past the run
    with pytest.raises(ValueError):
        avalanche_charge(t, held[:-1], 10.9 * NS)
    with pytest.raises(ValueError):
        avalanche_charge(t, np.where(t > 50 * NS, np.nan, held), 10.9 * NS)


# REPORT

def test_report_lines():
    def missing():
        raise MeasureError("nothing found")

    out = io.StringIO()
    report({"one": lambda: 1.5, "each": lambda: np.array([2.0, 3.25]), "gone": missing,
            "empty": lambda: [], "broken": lambda: [1.0, float("nan")], "last": lambda: 7},
           out)
    lines = out.getvalue().splitlines()
    assert lines[:4] == ["one = 1.5", "each = 2", "each = 3.25", "gone: no value (nothing found)"]
    assert lines[4].startswith("empty: no value")
    assert lines[5].startswith("broken: no value")
    assert lines[6:] == ["last = 7"]
