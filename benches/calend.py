import os
import sys
from functools import cache, cached_property

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from thoquen.measure import MeasureError, crossings, highest, report
from thoquen.raw import read_wrdata
from thoquen.trim import ROOT, TARGET, SimulationError, control_block, deck, run, sar, value

CAL_FALL = 10e-9
QUIET = 40e-9             # simulated after cal falls without a photon
LATE = 20e-9              # a photon this long before cal falls, in a run of its own
MARGIN_SPAN = 30e-9
AFTER_RST = (1e-9, 3e-9, 10e-9)
WINDOW = 6e-9             # simulated after each photon
PROBES = "v(anode) v(det) v(cal) v(xpix.rst) v(xpix.pre) v(xpix.sense) v(trigger)"


def code_lines(vdd, trial, code, cal_fall):
    """Code pins at `trial` until cal falls and at `code` after it, each through a kit buffer.

    Before the fall each pin holds `code` instead where the parameter final is 1.
    """
    lines = []
    for bit in range(5):
        first, last = (trial >> bit) & 1, (code >> bit) & 1
        before = f"{{{vdd}*({first}+({last}-{first})*final)}}"
        lines.append(f"vcode{bit} code{bit}_source 0 pwl(0 {before} {cal_fall} {before} "
                     f"{cal_fall + 0.1e-9} {last * vdd})\n"
                     f"rcode{bit} code{bit}_source code{bit}_in 1k\n"
                     f"xbcode{bit} code{bit}_in 0 0 vlogic vlogic code{bit} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def pixel_deck(vdd, excess, trial, code, control, cal_fall=CAL_FALL):
    """The whole pixel leaving a settled calibration at the last trial code, with the SPAD.

    cal and the code come through kit buffers and change on one edge, as the engine drives them.
    """
    return f"""Thoquen pixel leaving calibration
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {os.path.join(ROOT, 'circuits', 'pixel.sp')}
.include {os.path.join(ROOT, 'benches', 'spad.sp')}
.option num_threads=1
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
iiref iref 0 1u
vvref vref_source 0 {TARGET}
rvref vref_source vref 1k
vsel1 sel1 0 0
vsel0 sel0 0 {vdd}

* CALIBRATION END
.param armed=0 final=0
vcal cal_source 0 pwl(0 {{{vdd}*(1-armed)}} {cal_fall} {{{vdd}*(1-armed)}} {cal_fall + 0.1e-9} 0)
rcal cal_source cal_in 1k
xbcal cal_in 0 0 vlogic vlogic cal sky130_fd_sc_hd__buf_2
{code_lines(vdd, trial, code, cal_fall)}

xpix vdd 0 anode vref iref det code4 code3 code2 code1 code0 cal sel1 sel0 pixel

* DET LOAD
* One flip-flop input of the engine and its wire.
xflop 0 det 0 0 vlogic vlogic flop_q sky130_fd_sc_hd__dfxtp_1
cdet det 0 5f

* SPAD
.param photon=1
vcathode cathode 0 {excess}
vtrigger trigger 0 pulse(0 1 {{photon - 10p}} 20p 20p 300p 1 1)
xspad cathode anode trigger spad

{control_block(control)}"""


def quiet_control(folder, case, photon, cal_fall):
    """The calibration-end rst and the relaxation of pre, then the armed level of pre."""
    return f"""alterparam photon = {photon}
reset
tran 20p {cal_fall + QUIET} 0 20p
wrdata {folder}/quiet_{case}.txt {PROBES}
alterparam armed = 1
alterparam final = 1
reset
op
echo "armed pre $&v(xpix.pre)"
"""


def trip_control(vdd):
    """Levels of pre and the sense node where det rises on an up sweep of vref in calibration."""
    return f"""alterparam final = 1
reset
dc vvref 0.05 0.35 0.001
meas dc trip_pre find v(xpix.pre) when v(det)={vdd / 2} rise=1
meas dc trip_sense find v(xpix.sense) when v(det)={vdd / 2} rise=1
echo "trip pre $&trip_pre"
echo "trip sense $&trip_sense"
"""


def photon_control(folder, case, times):
    lines = []
    for index, time in enumerate(times):
        lines.append(f"""alterparam photon = {time}
reset
tran 10p {time + WINDOW} 0 10p
wrdata {folder}/photon_{case}_{index}.txt {PROBES}
""")
    return "".join(lines)


def rst_fall(wave, vdd):
    """End of the rst pulse that the fall of cal fires."""
    cal = crossings(wave["time"], wave["v(cal)"], vdd / 2, "fall")
    if cal.size == 0:
        raise MeasureError("cal never falls")
    falls = crossings(wave["time"], wave["v(xpix.rst)"], vdd / 2, "fall")
    rises = crossings(wave["time"], wave["v(xpix.rst)"], vdd / 2, "rise")
    rises = rises[rises > cal[0]]
    if rises.size == 0:
        raise MeasureError("no rst after cal falls")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError("rst never falls")
    return float(rises[0]), float(falls[0])


def detection_delay(wave, photon, vdd):
    """Avalanche onset (the trigger at 50 %) to the first rise of det after it."""
    onset = crossings(wave["time"], wave["v(trigger)"], 0.5, "rise")
    onset = onset[onset > photon - 0.1e-9]
    if onset.size == 0:
        raise MeasureError("no photon in the run")
    det = crossings(wave["time"], wave["v(det)"], vdd / 2, "rise")
    det = det[det > onset[0]]
    if det.size == 0:
        raise MeasureError("det never rises after the photon")
    return float(det[0] - onset[0])


def false_rises(wave, after, vdd):
    """Rises of det after `after` in a run without a photon."""
    return int(np.count_nonzero(crossings(wave["time"], wave["v(det)"], vdd / 2, "rise") > after))


class Case:
    """One calibration end: a run without a photon after it, then one run for each photon.

    Each run is made when a figure first needs it, so a failed run voids only its own figures.
    """

    def __init__(self, folder, vdd, excess, name, trial, code, photon=1.0, cal_fall=CAL_FALL):
        self.folder, self.vdd, self.excess = folder, vdd, excess
        self.name, self.trial, self.code, self.photon = name, trial, code, photon
        self.cal_fall = cal_fall

    def _run(self, name, control):
        try:
            return run(self.folder, name,
                       pixel_deck(self.vdd, self.excess, self.trial, self.code, control,
                                  self.cal_fall))
        except SimulationError as error:
            raise MeasureError(str(error)) from None

    @cached_property
    def quiet(self):
        control = quiet_control(self.folder, self.name, self.photon, self.cal_fall)
        output = self._run(f"quiet_{self.name}", control)
        wave = read_wrdata(os.path.join(self.folder, f"quiet_{self.name}.txt"))
        try:
            armed = value(output, "armed pre")
        except SimulationError as error:
            raise MeasureError(str(error)) from None
        return wave, armed, rst_fall(wave, self.vdd)

    @cached_property
    def times(self):
        fall = self.quiet[2][1]
        times = [fall + after for after in AFTER_RST]
        self._run(f"photons_{self.name}", photon_control(self.folder, self.name, times))
        return times

    def rst_width(self):
        rise, fall = self.quiet[2]
        return fall - rise

    def pre_calibrating(self):
        """Level of pre in calibration less its armed level."""
        wave, armed, _ = self.quiet
        return float(wave["v(xpix.pre)"][0]) - armed

    def pre_at(self, after):
        """Level of pre `after` the rst falls."""
        wave, _, (_, fall) = self.quiet
        return float(np.interp(fall + after, wave["time"], wave["v(xpix.pre)"]))

    def pre_below(self, after):
        """Armed level of pre less its level `after` the rst falls."""
        return self.quiet[1] - self.pre_at(after)

    def false_rises(self):
        wave, _, (_, fall) = self.quiet
        return false_rises(wave, fall, self.vdd)

    def sense_peak(self):
        wave, _, (_, fall) = self.quiet
        return highest(wave["time"], wave["v(xpix.sense)"], fall, fall + MARGIN_SPAN)

    def delay(self, index):
        times = self.times
        wave = read_wrdata(os.path.join(self.folder, f"photon_{self.name}_{index}.txt"))
        return detection_delay(wave, times[index], self.vdd)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    excess = float(os.environ["SIGNOFF_VEX"])

    # The last step tries bit 0. Where the search clears it, the code drops by one on the edge
    # that lowers cal, so that end is run too. A photon late in calibration leaves pre raised
    # when the pixel arms, which only the quiet run of its own case judges.
    code = int(value(run(folder, "search", deck(vdd, sar(vdd))), "trimmed code"))
    timed = [Case(folder, vdd, excess, "held", code, code)]
    if code | 1 != code:
        timed.append(Case(folder, vdd, excess, "cleared", code | 1, code))
    quiet = timed + [Case(folder, vdd, excess, "late", code, code, CAL_FALL, CAL_FALL + LATE)]
    photons = range(len(AFTER_RST))

    @cache
    def trips():
        try:
            output = run(folder, "trips", pixel_deck(vdd, excess, code, code, trip_control(vdd)))
            return value(output, "trip pre"), value(output, "trip sense")
        except SimulationError as error:
            raise MeasureError(str(error)) from None

    def each(measure, cases=quiet):
        return lambda: [measure(case) for case in cases]

    def worst(index):
        return lambda: max(case.delay(index) for case in timed) * 1e9

    # Each figure stands on its own, so one without a value leaves the others printed.
    figures = {
        "code": lambda: code,
        "cal_rst_width_ns": each(lambda case: case.rst_width() * 1e9),
        "pre_calibrating_mv": each(lambda case: case.pre_calibrating() * 1e3, timed),
        "pre_below_mv": each(lambda case: case.pre_below(0) * 1e3),
        "pre_below_3ns_mv": each(lambda case: case.pre_below(3e-9) * 1e3),
        "pre_below_10ns_mv": each(lambda case: case.pre_below(10e-9) * 1e3),
        "pre_under_trip_mv": each(lambda case: (trips()[0] - case.pre_at(0)) * 1e3),
        "sense_margin_mv": lambda: min(trips()[1] - case.sense_peak() for case in quiet) * 1e3,
        "false_rises": lambda: sum(case.false_rises() for case in quiet),
        "delay1_ns": worst(0),
        "delay3_ns": worst(1),
        "delay10_ns": worst(2),
        "delay_ns": lambda: [case.delay(index) * 1e9 for case in timed for index in photons],
    }
    report(figures, sys.stdout)


if __name__ == "__main__":
    main()
