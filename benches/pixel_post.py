import os
import sys
from functools import cached_property

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from thoquen.measure import (MeasureError, avalanche_charge, average, count_errors,
                             crossings, detection_due, event_energy, highest, isolated,
                             quench_margin, report, reset_time, since_last_edge,
                             threshold_from_ramps, time_to_next, worst)
from thoquen.raw import read_raw

REFERENCE_CURRENT = 1e-6
POWER_WINDOW = (4.91e-6, 5.41e-6)
UP_SWEEP = (3.51e-6, 4.41e-6)
DOWN_SWEEP = (4.41e-6, 5.31e-6)
ENERGY_SPAN = 60e-9        # hold-off, reset and the recovery of the bias lines
ENERGY_BASELINE = 20e-9
REARM_SPAN = 30e-9         # after rst falls, where pre and sense return to rest
REARM_WINDOW = 35e-9       # armed photons this soon after rst falls test the re-arming
FIRST_REARM = 2e-9         # the re-arm photon sent 1 ns after rst falls
CHARGE_FLOOR = 50e-6       # the SPAD's latching current
CHARGE_SPAN = 40e-9


def first_after(times, start):
    later = times[times >= start]
    if later.size == 0:
        raise MeasureError(f"no edge after {start:.4g} s")
    return later[0]


class Pixel:
    """The waveforms of one pixel run and the events found in them."""

    def __init__(self, path):
        waves = read_raw(path)
        self.waves = waves
        self.t = waves["time"]
        self.vdd = float(waves["v(vdd)"][-1])
        self.half = self.vdd / 2
        self.anode = waves["v(anode)"]
        self.vex = float(waves["v(cathode)"][-1])
        self.rst = waves["v(xpix.rst)"]
        self.cal = waves["v(cal)"]

        t, half = self.t, self.half
        self.photons = crossings(t, waves["v(trigger)"], 0.5, "rise")
        self.det_rises = crossings(t, waves["v(det_pixel)"], half, "rise")
        self.rst_rises = crossings(t, self.rst, half, "rise")
        self.rst_falls = crossings(t, self.rst, half, "fall")
        self.due = detection_due(t, self.vex - self.anode, self.rst, self.cal, self.photons,
                                 self.vdd)
        self.fires = ~np.isnan(self.due)
        self.armed = self.due == self.photons    # fires with rst and cal low

    def edge(self, name, edge="rise"):
        found = crossings(self.t, self.waves[name], self.half, edge)
        if found.size == 0:
            raise MeasureError(f"{name} never has a {edge} edge")
        return found[0]

    @cached_property
    def ready(self):
        return self.edge("v(ready)")

    @cached_property
    def cal_fall(self):
        return self.edge("v(cal)", "fall")

    @cached_property
    def armed_onsets(self):
        return self.photons[self.armed & (self.photons > self.ready)]

    @cached_property
    def events(self):
        """Every armed photon after ready, with its detection and its rst edges."""
        onsets = self.armed_onsets
        if onsets.size == 0:
            raise MeasureError("no armed photon after ready")
        return [(onset, first_after(self.det_rises, onset), first_after(self.rst_rises, onset),
                 first_after(self.rst_falls, onset)) for onset in onsets]

    @cached_property
    def rearm(self):
        """Armed photons soon after an rst fall, both after ready, with their gaps."""
        return since_last_edge(self.armed_onsets, self.rst_falls[self.rst_falls > self.ready],
                               REARM_WINDOW)

    @cached_property
    def rst_onsets(self):
        """Photons after ready that fire the SPAD while rst is high."""
        inside = np.interp(self.photons, self.t, self.rst) > self.half
        chosen = self.photons[inside & self.fires & (self.photons > self.ready)]
        if chosen.size == 0:
            raise MeasureError("no photon fires the SPAD inside rst after ready")
        return chosen

    @cached_property
    def hosts(self):
        """Whether each event's rst holds a photon that fires the SPAD."""
        fires = self.photons[self.fires]
        return [bool(np.any((fires > rise) & (fires < fall))) for _, _, rise, fall in self.events]

    @cached_property
    def rest_onsets(self):
        """For each event, the photon before which the pixel last sat at rest.

        A re-arm photon comes while the anode and pre still settle, so it takes
        the rest of the event before it.
        """
        rearm = set(self.rearm[0])
        onsets = []
        for onset, _, _, _ in self.events:
            onsets.append(onsets[-1] if onset in rearm and onsets else onset)
        return onsets

    def next_photon(self, after):
        later = self.photons[self.photons > after]
        return later[0] if later.size else None


def figures(pixel):
    """Each figure as a function of its own, so that one without a value voids no other."""
    t, anode, waves = pixel.t, pixel.anode, pixel.waves

    def count():
        return count_errors(pixel.photons, pixel.due, pixel.det_rises, start=pixel.cal_fall)

    def startup():
        return (first_after(pixel.det_rises, pixel.ready) - pixel.edge("v(enable)")) * 1e6

    def delays():
        return [detect - onset for onset, detect, _, _ in pixel.events]

    def rises():
        above = crossings(t, anode, pixel.vex, "rise")
        return [first_after(above, onset) - onset for onset, _, _, _ in pixel.events]

    def holds():
        return [quench_margin(t, anode, pixel.vex, onset, rise)
                for onset, _, rise, _ in pixel.events]

    def holdoffs():
        return [rise - detect for _, detect, rise, _ in pixel.events]

    # An event whose rst holds a photon is left out of the reset and re-arm figures, since
    # that photon's avalanche holds the anode and pre away from rest.
    def resets():
        return [reset_time(t, anode, rest, rise, next_photon=pixel.next_photon(rise))
                for rest, (_, _, rise, _), host in zip(pixel.rest_onsets, pixel.events, pixel.hosts)
                if not host]

    def energies():
        # Skip an event whose span or baseline overlaps another event's span.
        current = -waves["i(vdd)"]
        fires = pixel.photons[pixel.fires]
        alone = fires[isolated(fires, ENERGY_BASELINE + ENERGY_SPAN, ENERGY_SPAN)]
        return [event_energy(t, current, pixel.vdd, onset, ENERGY_SPAN, ENERGY_BASELINE)
                for onset, _, _, _ in pixel.events if onset in alone]

    def rearm_pre():
        # pre when rst falls, against its rest just before the photon
        pre = waves["v(xpix.pre)"]
        return [np.interp(fall, t, pre) - np.interp(rest - 1e-9, t, pre)
                for rest, (_, _, _, fall), host in zip(pixel.rest_onsets, pixel.events, pixel.hosts)
                if not host]

    def copy_trip_sense():
        # the sense level at which the copy's det flips on its slow up sweep
        inside = (t >= UP_SWEEP[0]) & (t <= UP_SWEEP[1])
        flips = crossings(t[inside], waves["v(det2)"][inside], pixel.half, "rise")
        if flips.size == 0:
            raise MeasureError("the copy's det never rises on the up sweep")
        return float(np.interp(flips[0], t, waves["v(xcopy.sense)"]))

    def rearm_margins():
        trip = copy_trip_sense()
        sense = waves["v(xpix.sense)"]
        margins = []
        for (_, _, _, fall), host in zip(pixel.events, pixel.hosts):
            if host:
                continue
            stop = fall + REARM_SPAN
            photon = pixel.next_photon(fall)
            if photon is not None:
                stop = min(stop, photon)
            margins.append(trip - highest(t, sense, fall, stop))
        return margins

    def rearm_delays(most=REARM_WINDOW):
        onsets = pixel.rearm[0][pixel.rearm[1] <= most]
        return [first_after(pixel.det_rises, onset) - onset for onset in onsets]

    def rst_widths():
        rises = pixel.rst_rises[pixel.rst_rises > pixel.ready]
        return time_to_next(rises, pixel.rst_falls)

    def dead_times():
        detections = pixel.det_rises[pixel.det_rises > pixel.ready]
        return time_to_next(detections, pixel.rst_falls)

    def charge(onset):
        return avalanche_charge(t, -waves["i(vcathode)"], onset, CHARGE_FLOOR, CHARGE_SPAN)

    def over_supply(name):
        return highest(t, waves[name] - waves["v(vdd)"], pixel.ready, t[-1])

    def idle_power():
        current = -average(t, waves["i(vdd)"], *POWER_WINDOW)
        return pixel.vdd * (current - REFERENCE_CURRENT) * 1e6

    def code(prefix):
        bits = [waves[f"v({prefix}{bit})"][-1] > pixel.half for bit in range(5)]
        return sum(int(high) << bit for bit, high in enumerate(bits))

    def trim_threshold():
        threshold = threshold_from_ramps(t, waves["v(anode2)"], waves["v(det2)"], UP_SWEEP,
                                         DOWN_SWEEP, pixel.half)
        return threshold.mean * 1e3

    return {
        "count_errors": lambda: sum(count()),
        "missed": lambda: count()[0],
        "extra": lambda: count()[1],
        "startup_us": startup,
        "cal_photon_gap_ns": lambda: min(abs(pixel.photons - pixel.edge("v(cal)", "fall"))) * 1e9,
        "events": lambda: len(pixel.events),
        "delay_ns": lambda: worst(delays()) * 1e9,
        "first_delay_ns": lambda: delays()[0] * 1e9,
        "quench_rise_ns": lambda: worst(rises()) * 1e9,
        "quench_hold_mv": lambda: worst(holds(), "min") * 1e3,
        "holdoff_ns": lambda: worst(holdoffs()) * 1e9,
        "holdoff_min_ns": lambda: worst(holdoffs(), "min") * 1e9,
        "reset_ns": lambda: worst(resets()) * 1e9,
        "event_energy_pj": lambda: worst(energies()) * 1e12,
        "rearm_pre_mv": lambda: worst(rearm_pre()) * 1e3,
        "copy_trip_sense_mv": lambda: copy_trip_sense() * 1e3,
        "rearm_margin_mv": lambda: worst(rearm_margins(), "min") * 1e3,
        "rearm_photons": lambda: len(pixel.rearm[0]),
        "rearm_gap_ns": lambda: worst(pixel.rearm[1]) * 1e9,
        "rearm_gap_min_ns": lambda: worst(pixel.rearm[1], "min") * 1e9,
        "rearm_delay_ns": lambda: worst(rearm_delays()) * 1e9,
        "rearm1_delay_ns": lambda: worst(rearm_delays(FIRST_REARM)) * 1e9,
        "rst_width_ns": lambda: rst_widths() * 1e9,
        "dead_time_ns": lambda: dead_times() * 1e9,
        "rst_photon_charge_pc": lambda: worst(map(charge, pixel.rst_onsets)) * 1e12,
        "rst_photon_delay_ns": lambda: worst(
            first_after(pixel.det_rises, onset) - onset for onset in pixel.rst_onsets) * 1e9,
        "cal_photon_charge_pc": lambda: charge(pixel.cal_fall) * 1e12,
        "pre_peak_v": lambda: highest(t, waves["v(xpix.pre)"], pixel.ready, t[-1]),
        "sense_peak_v": lambda: highest(t, waves["v(xpix.sense)"], pixel.ready, t[-1]),
        "pre_over_supply_v": lambda: over_supply("v(xpix.pre)"),
        "sense_over_supply_v": lambda: over_supply("v(xpix.sense)"),
        "idle_power_uw": idle_power,
        "code": lambda: code("code"),
        "copy_code": lambda: code("copy"),
        "trim_threshold_mv": trim_threshold,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "pixel.raw")
    pixel = Pixel(path)
    report(figures(pixel), sys.stdout)


if __name__ == "__main__":
    main()
