import math
from collections import namedtuple

import numpy as np


class MeasureError(ValueError):
    """A figure that has no value; the bench that asked for it fails."""


Threshold = namedtuple("Threshold", "mean up down")


# WAVEFORM CHECKS

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value shapes differ: {t.shape}, {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite samples")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    return t, v


def _crossing_points(x, y, level, edge):
    above = y >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    elif edge == "either":
        index = np.flatnonzero(above[:-1] != above[1:])
    else:
        raise ValueError(f"edge must be 'rise', 'fall' or 'either', not {edge!r}")
    x0, x1, y0, y1 = x[index], x[index + 1], y[index], y[index + 1]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def _clip(t, v, start, stop):
    """The waveform on [start, stop], with interpolated end points."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    return times, np.interp(times, t, v)


# EDGES

def crossings(t, v, level, edge="either"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _waveform(t, v)
    return _crossing_points(t, v, level, edge)


def edge_delay(t, a, b, level_a, level_b, after=None, edge_a="rise", edge_b="rise"):
    """First edge of a after `after`, to the next edge of b at or after it."""
    start_edges = crossings(t, a, level_a, edge_a)
    if after is not None:
        start_edges = start_edges[start_edges > after]
    if start_edges.size == 0:
        raise MeasureError(f"no {edge_a} edge of the first signal at {level_a}")
    start = start_edges[0]

    stop_edges = crossings(t, b, level_b, edge_b)
    stop_edges = stop_edges[stop_edges >= start]
    if stop_edges.size == 0:
        raise MeasureError(f"no {edge_b} edge of the second signal at {level_b} "
                           f"after {start:.4g} s")
    return stop_edges[0] - start


# SETTLING AND RESET

def band_entry(t, v, rest, start, stop, band):
    """Time of the last entry of v into rest +/- band within [start, stop].

    v must leave the band at or after start and be back in it at stop.
    """
    t, v = _waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    times, values = _clip(t, v, start, stop)

    outside = np.abs(values - rest) > band
    if outside[-1]:
        raise MeasureError(f"{values[-1]:.4g} V at {stop:.4g} s, outside "
                           f"{rest:.4g} +/- {band:.4g} V")
    if not outside.any():
        raise MeasureError(f"never outside {rest:.4g} +/- {band:.4g} V after {start:.4g} s")

    # Interpolate to the edge of the band on the side the waveform came from.
    last = np.flatnonzero(outside)[-1]
    edge = rest + band if values[last] > rest else rest - band
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    return t0 + (edge - v0) * (t1 - t0) / (v1 - v0)


def reset_time(t, anode, photon, rst_rise, next_photon=None, band=0.05, end=None):
    """From rst rising to the last entry of the anode into rest +/- band.

    Rest is the last anode sample before the photon that started the event.
    The window ends at the next armed photon, or at `end` (default the end
    of the run).
    """
    t, anode = _waveform(t, anode)
    before = np.flatnonzero(t < photon)
    if before.size == 0:
        raise MeasureError(f"no anode sample before the photon at {photon:.4g} s")
    if rst_rise <= photon:
        raise MeasureError("rst rose before the photon that started the event")
    rest = anode[before[-1]]

    stop = t[-1] if end is None else end
    if next_photon is not None:
        stop = min(stop, next_photon)
    return band_entry(t, anode, rest, rst_rise, stop, band) - rst_rise


def settle_time(t, v, start, tolerance, final=None):
    """From start to the last entry of v into final +/- tolerance (default the last sample)."""
    t, v = _waveform(t, v)
    target = v[-1] if final is None else final
    values = _clip(t, v, start, t[-1])[1]
    if np.all(np.abs(values - target) <= tolerance):
        return 0.0
    return band_entry(t, v, target, start, t[-1], tolerance) - start


# WINDOWS

def lowest(t, v, start, stop):
    """Lowest value of v on [start, stop]."""
    t, v = _waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    return float(np.min(_clip(t, v, start, stop)[1]))


def highest(t, v, start, stop):
    """Highest value of v on [start, stop]."""
    return -lowest(t, -np.asarray(v, dtype=float), start, stop)


def average(t, v, start, stop):
    """Time average of v on [start, stop]."""
    t, v = _waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    times, values = _clip(t, v, start, stop)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))


def quench_margin(t, anode, excess, onset, rst_rise, limit=2.5e-9):
    """Lowest anode voltage above the excess bias from onset + limit to rst rising.

    No value if the anode is still below the excess bias at onset + limit,
    since the quench has then missed its own limit.
    """
    t, anode = _waveform(t, anode)
    opens = onset + limit
    if rst_rise <= opens:
        raise MeasureError(f"rst rose {(rst_rise - onset) * 1e9:.3g} ns after onset, "
                           f"inside the quench limit")
    if np.interp(opens, t, anode) < excess:
        raise MeasureError(f"anode below the excess bias {limit * 1e9:.3g} ns after onset")
    return lowest(t, anode, opens, rst_rise) - excess


def event_energy(t, current, supply, onset, span, baseline):
    """Supply energy of one event above the idle draw.

    The idle draw is the mean current over the `baseline` seconds before
    onset; the energy is supply times the excess charge over [onset, onset + span].
    """
    idle = average(t, current, onset - baseline, onset)
    return supply * (average(t, current, onset, onset + span) - idle) * span


def avalanche_charge(t, current, onset, floor=50e-6, span=40e-9):
    """Charge carried by current from onset until it last falls below floor within span.

    The current must rise above floor after onset and be below it again at
    onset + span, where the avalanche must have ended.
    """
    t, current = _waveform(t, current)
    stop = onset + span
    if not t[0] <= onset < stop <= t[-1]:
        raise MeasureError(f"window {onset:.4g} to {stop:.4g} s is not inside the run")
    times, values = _clip(t, current, onset, stop)
    if values.max() <= floor:
        raise MeasureError(f"the current never exceeds {floor:.3g} A after {onset:.4g} s")
    if values[-1] >= floor:
        raise MeasureError(f"{values[-1]:.3g} A still flows {span * 1e9:.3g} ns after onset")

    end = _crossing_points(times, values, floor, "fall")[-1]
    return average(times, values, onset, end) * (end - onset)


def worst(values, sense="max"):
    """Worst of several events' figures; any missing figure fails the lot."""
    values = list(values)
    if not values:
        raise MeasureError("no events to take a worst over")
    for value in values:
        if value is None or not math.isfinite(value):
            raise MeasureError(f"an event has no value ({value})")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")


# STATIC THRESHOLD

def threshold_from_sweeps(v_first, det_first, v_second, det_second, level, edge="rise"):
    """Anode voltage at which det flips on the up and the down sweep, and their mean.

    The sweeps may come in either order. `edge` is the edge of det on the up
    sweep; the down sweep takes the opposite one ('either' takes any).
    """
    sweeps = [_sweep(v_first, det_first), _sweep(v_second, det_second)]
    directions = [np.sign(v[-1] - v[0]) for v, _ in sweeps]
    if sorted(directions) != [-1, 1]:
        raise MeasureError("need one up sweep and one down sweep")
    up_sweep, down_sweep = sweeps if directions[0] > 0 else sweeps[::-1]

    opposite = {"rise": "fall", "fall": "rise", "either": "either"}
    if edge not in opposite:
        raise ValueError(f"edge must be 'rise', 'fall' or 'either', not {edge!r}")
    up = _flip(*up_sweep, level, edge, "up")
    down = _flip(*down_sweep, level, opposite[edge], "down")
    return Threshold((up + down) / 2, up, down)


def threshold_from_ramps(t, anode, det, first, second, level):
    """threshold_from_sweeps on two time windows of one run, each a (start, stop) pair."""
    t, anode = _waveform(t, anode)
    t, det = _waveform(t, det)
    spans = [(t >= start) & (t <= stop) for start, stop in (first, second)]
    return threshold_from_sweeps(anode[spans[0]], det[spans[0]], anode[spans[1]], det[spans[1]],
                                 level)


def _sweep(v, det):
    v = np.asarray(v, dtype=float)
    det = np.asarray(det, dtype=float)
    if v.ndim != 1 or v.shape != det.shape or v.size < 2:
        raise ValueError("a sweep needs two equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(det))):
        raise ValueError("non-finite samples in a sweep")
    return v, det


def _flip(v, det, level, edge, name):
    flips = _crossing_points(v, det, level, edge)
    if flips.size == 0:
        raise MeasureError(f"det never flips on the {name} sweep")
    return float(flips[0])


# COUNT ERRORS

def detection_due(t, excess, rst, cal, photons, vdd, excess_min=0.1):
    """For each photon, the time from which its det edge is due, or NaN if it owes none.

    A photon that finds the excess above excess_min fires the SPAD and is due
    from the later of its onset and the next time the pixel is armed (rst and
    cal both low). One that finds the pixel never armed again is due at +inf.
    """
    t, excess = _waveform(t, excess)
    _, rst = _waveform(t, rst)
    _, cal = _waveform(t, cal)
    photons = _instants(photons, "photons")
    disarmed = np.maximum(rst, cal)
    rearms = _crossing_points(t, disarmed, vdd / 2, "fall")

    due = np.full(photons.shape, np.nan)
    fires = np.interp(photons, t, excess) > excess_min
    armed = np.interp(photons, t, disarmed) < vdd / 2
    due[fires & armed] = photons[fires & armed]
    for index in np.flatnonzero(fires & ~armed):
        later = rearms[rearms >= photons[index]]
        due[index] = later[0] if later.size else np.inf
    return due


def count_errors(photons, due, det_rises, window=5e-9, start=None, stop=None):
    """Missed and extra detections, as (missed, extra).

    Each photon with a due time (see detection_due) owes exactly one det
    rising edge between its onset and `window` after its due time; a NaN due
    time owes none. Only photons and edges within [start, stop] are counted.
    Photons outside it take only the edges left over, so that one just before
    start can neither leave an extra behind nor take a counted photon's edge.
    """
    photons = _instants(photons, "photons")
    due = np.asarray(due, dtype=float)
    edges = np.sort(_instants(det_rises, "det edges"))
    if photons.shape != due.shape:
        raise ValueError("one due time per photon")
    if not 0 <= window < np.inf:
        raise ValueError(f"window must be zero or more, not {window}")
    owed = ~np.isnan(due)
    if np.any(due[owed] < photons[owed]):
        raise ValueError("a photon is due before its onset")
    low = -np.inf if start is None else start
    high = np.inf if stop is None else stop

    # Earliest deadline first, each taking the earliest free edge, gives a maximum matching.
    counted = (photons >= low) & (photons <= high)
    deadline = due + window
    matched = np.zeros(edges.size, dtype=bool)
    missed = 0
    for group in (owed & counted, owed & ~counted):
        for index in np.flatnonzero(group)[np.lexsort((photons[group], deadline[group]))]:
            free = np.flatnonzero(~matched & (edges >= photons[index])
                                  & (edges <= deadline[index]))
            if free.size:
                matched[free[0]] = True
            elif counted[index]:
                missed += 1

    extra = int(np.sum((edges >= low) & (edges <= high) & ~matched))
    return missed, extra


# EVENTS

def _instants(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be a list of times")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"non-finite {name}")
    return values


def since_last_edge(times, edges, within):
    """Each time with the time since the latest edge at or before it, if that is at most `within`.

    Returns (times, gaps) for those times, in the order given; times with no
    such edge are left out.
    """
    times = _instants(times, "times")
    edges = np.sort(_instants(edges, "edges"))
    if not within >= 0:
        raise ValueError(f"within must be zero or more, not {within}")
    latest = np.searchsorted(edges, times, side="right") - 1
    gaps = np.full(times.shape, np.inf)
    found = latest >= 0
    gaps[found] = times[found] - edges[latest[found]]
    near = gaps <= within
    return times[near], gaps[near]


def time_to_next(starts, stops):
    """For each start, the time to the first stop after it."""
    starts = _instants(starts, "starts")
    stops = np.sort(_instants(stops, "stops"))
    following = np.searchsorted(stops, starts, side="right")
    if np.any(following >= stops.size):
        raise MeasureError("an edge has no following edge before the end of the run")
    return stops[following] - starts


def isolated(times, before, after):
    """Whether each time has no other less than `before` earlier nor `after` later."""
    times = _instants(times, "times")
    if not (before >= 0 and after >= 0):
        raise ValueError(f"before and after must be zero or more, not {before}, {after}")
    order = np.argsort(times, kind="stable")
    ordered = times[order]
    previous = np.diff(ordered, prepend=-np.inf)
    following = np.diff(ordered, append=np.inf)
    clear = np.empty(times.shape, dtype=bool)
    clear[order] = (previous >= before) & (following >= after)
    return clear


# CALIBRATION BENCHES
# Pixel p of the calphoton and calkept benches has trigger{p}, x{p}.anode and its engine's code
# bits e{p}_4 .. e{p}_0.

PHOTON_FIRED = 0.2          # V the anode must climb within PHOTON_FIRE_SPAN of the photon
PHOTON_FIRE_SPAN = 2e-9


def pixel_photon(waves, pixel):
    """The one photon of a pixel, which must fire its SPAD."""
    t = waves["time"]
    onsets = crossings(t, waves[f"v(trigger{pixel})"], 0.5, "rise")
    if onsets.size != 1:
        raise MeasureError(f"pixel {pixel} has {onsets.size} photons, not one")
    onset = onsets[0]
    anode = waves[f"v(x{pixel}.anode)"]
    if np.interp(onset + PHOTON_FIRE_SPAN, t, anode) - np.interp(onset, t, anode) < PHOTON_FIRED:
        raise MeasureError(f"the photon of pixel {pixel} did not fire its SPAD")
    return float(onset)


def final_code(waves, pixel, level):
    """The code that a pixel's engine holds at the end of the run."""
    bits = [waves[f"v(e{pixel}_{bit})"][-1] > level for bit in range(5)]
    return sum(int(high) << bit for bit, high in enumerate(bits))


# REPORT

def report(figures, out):
    """Print each figure as 'name = value', or 'name: no value (why)' where it has none.

    Each figure is a function of its own, so one without a value voids no other.
    A figure that gives a list prints one line per value under its name.
    """
    for name, measure in figures.items():
        try:
            values = measure()
            if np.ndim(values) == 0:
                values = [values]
            if len(values) == 0:
                raise MeasureError("no events")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError("an event has no value")
            lines = "".join(f"{name} = {value:.6g}\n" for value in values)
        except (MeasureError, ValueError, KeyError, IndexError, OSError) as error:
            lines = f"{name}: no value ({error})\n"
        out.write(lines)
