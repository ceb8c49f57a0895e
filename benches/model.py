import os
import sys
from functools import cache, cached_property

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from thoquen import model
from thoquen.measure import MeasureError, crossings, report
from thoquen.raw import read_wrdata
from thoquen.trim import (ROOT, SWEEP, TARGET, deck, pixel_deck, run, sar, set_code, sweep_pair,
                          threshold, value)

TOP_EXCESS = 1.2          # top of the SPAD's range, for the delay curve
FIT_CODES = (6, 8, 10, 12, 16, 20, 24, 31)
SLOPES = (0.25e9, 0.5e9, 1e9, 2e9, 4e9, 8e9)     # V/s
RAMP_START = 1e-9
RAMP_TOP = 0.8
ONSET = 1e-9
EDGE_FREQUENCY = 1e9       # the avalanche's edge, tau about 0.3 ns


# STATIC RUN
# Threshold sweeps at the fit codes. At the code that the engine's search finds, the excess current
# with the sense node held at the first stage's trip, and the input noise at the trip.

def static_control(folder, vdd):
    lines = [sar(vdd)]
    for code in FIT_CODES:
        lines.append(sweep_pair(folder, str(code), code, source="vanode"))
    lines.append(f"""alterparam hold = 1
{set_code("code")}dc vanode 0 {RAMP_TOP} 0.005
wrdata {folder}/excess.txt i(vhold)
alterparam hold = 1e12
{set_code("code")}dc vanode {SWEEP[0]} {SWEEP[1]} 0.001
meas dc trip when v(sense)={vdd / 4} rise=1
alter vanode dc = $&trip
op
noise v(sense) vanode dec 20 1k 20g
echo "input noise $&inoise_total"
""")
    return "".join(lines)


def static_extra(vdd):
    return f"""vanode anode 0 dc {TARGET} ac 1
.param hold=1e12
rhold sense held {{hold}}
vhold held 0 {vdd / 4}
"""


def thresholds(folder, vdd):
    codes, levels = [], []
    for code in FIT_CODES:
        try:
            level = threshold(folder, str(code), vdd)
        except MeasureError:
            continue    # a code that never trips within the sweep
        codes.append(code)
        levels.append(level.mean)
    return np.array(codes), np.array(levels)


def excess_current(folder):
    """Detector current over the sink: its top value, and its slope where it crosses zero."""
    sweep = read_wrdata(os.path.join(folder, "excess.txt"))
    anode, current = sweep["v-sweep"], sweep["i(vhold)"]
    zero = crossings(anode, current, 0.0, "rise")
    if zero.size == 0:
        raise MeasureError("the detector never carries the sink current")
    near = 0.01
    slope = (np.interp(zero[0] + near, anode, current)
             - np.interp(zero[0] - near, anode, current)) / (2 * near)
    return model.Excess(float(current[-1]), float(slope))


def anode_load(output):
    """Mean conductance and capacitance of the pixel's anode at rest and at the target."""
    rows = [line.split() for line in output.splitlines() if line.startswith("anode admittance")]
    if len(rows) != 2:
        raise MeasureError(f"expected two anode admittances, found {len(rows)}")
    # The source's current flows out of the anode, so the load's admittance is its negative.
    conductance = -float(np.mean([float(row[-2]) for row in rows]))
    capacitance = -float(np.mean([float(row[-1]) for row in rows])) / (2 * np.pi * EDGE_FREQUENCY)
    return conductance, capacitance


# TRANSIENT RUNS
# The whole pixel with cal low: the anode's load at the avalanche's edge (at rest and at the target,
# the keeper on), anode ramps from rest at a few slopes, and the SPAD bench model at 0.6 V excess.

def ramp_control(folder, code):
    lines = [set_code(code) + f"""foreach level 0 {TARGET}
  alter vanode dc = $level
  ac lin 1 {EDGE_FREQUENCY} {EDGE_FREQUENCY}
  let conductance = real(i(vanode))
  let susceptance = imag(i(vanode))
  echo "anode admittance $level $&conductance $&susceptance"
end
alter vanode dc = 0
"""]
    for index, slope in enumerate(SLOPES):
        stop = RAMP_START + RAMP_TOP / slope + 3e-9
        lines.append(f"""alterparam rise = {RAMP_TOP / slope}
reset
tran 2p {stop} 0 2p
wrdata {folder}/ramp_{index}.txt v(anode) v(det)
""")
    return "".join(lines)


RAMP = f".param rise=1n\nvanode anode 0 dc 0 ac 1 pwl(0 0 {RAMP_START} 0 {{{RAMP_START}+rise}} {RAMP_TOP})\n"

SPAD = f""".param excess=0.6
vcathode cathode 0 {{excess}}
vtrigger trigger 0 pulse(0 1 {ONSET - 10e-12} 20p 20p 300p 1 1)
xspad cathode anode trigger spad
.include {os.path.join(ROOT, 'benches', 'spad.sp')}
"""


def responses(folder, level, vdd):
    """Threshold crossing to det rising, for each ramp."""
    times = []
    for index in range(len(SLOPES)):
        wave = read_wrdata(os.path.join(folder, f"ramp_{index}.txt"))
        cross = crossings(wave["time"], wave["v(anode)"], level, "rise")
        det = crossings(wave["time"], wave["v(det)"], vdd / 2, "rise")
        if cross.size == 0 or det.size == 0 or det[0] < cross[0]:
            raise MeasureError(f"ramp {index}: no threshold crossing followed by det")
        times.append(det[0] - cross[0])
    return np.array(times)


@cache
def spad_delay(folder, vdd, label):
    wave = read_wrdata(os.path.join(folder, f"spad_{label}.txt"))
    det = crossings(wave["time"], wave["v(det)"], vdd / 2, "rise")
    det = det[det > ONSET]
    if det.size == 0:
        raise MeasureError("det never rises after the avalanche")
    return det[0] - ONSET


class Fits:
    """The model's parameters from the block runs, each found when first asked for."""

    def __init__(self, folder, vdd, temp, code, ramps):
        self.folder, self.vdd, self.temp, self.code, self.ramps = folder, vdd, temp, code, ramps

    @cached_property
    def threshold(self):
        return model.fit_threshold(*thresholds(self.folder, self.vdd), self.temp)

    @cached_property
    def level(self):
        return float(self.threshold[0].volts(self.code))

    @cached_property
    def load(self):
        return anode_load(self.ramps)

    def anode(self, excess):
        conductance, capacitance = self.load
        return model.Anode(excess, model.SPAD_CAPACITANCE + capacitance, conductance)

    @cached_property
    def delay(self):
        overdrives = [model.ramp(slope, RAMP_TOP - self.level) for slope in SLOPES]
        return model.fit_delay(overdrives, responses(self.folder, self.level, self.vdd),
                               excess_current(self.folder))

    def predicted(self, excess):
        return model.detection_delay(self.anode(excess), self.level, self.delay[0])

    def transistor(self, excess):
        return spad_delay(self.folder, self.vdd, excess)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    row_excess = float(os.environ["SIGNOFF_VEX"])

    static = run(folder, "static", deck(vdd, static_control(folder, vdd), extra=static_extra(vdd)))
    code = int(value(static, "trimmed code"))
    ramps = run(folder, "ramps", pixel_deck(vdd, ramp_control(folder, code), RAMP))
    spad_control = "".join(f"""{set_code(setting)}alterparam excess = {excess}
reset
tran 2p {ONSET + 4e-9} 0 2p
wrdata {folder}/spad_{label}.txt v(anode) v(det)
""" for setting, excess, label in ((code, row_excess, row_excess), (code, TOP_EXCESS, TOP_EXCESS),
                                   (max(code - 1, 0), row_excess, "next")))
    run(folder, "spad", pixel_deck(vdd, spad_control, SPAD))
    fits = Fits(folder, vdd, temp, code, ramps)
    noise = value(static, "input noise")

    # Each figure stands on its own, so one without a value leaves the others printed.
    figures = {
        "code": lambda: fits.code,
        "model_code": lambda: model.search(fits.threshold[0].volts, TARGET),
        "threshold_mv": lambda: fits.level * 1e3,
        "threshold_fit_mv": lambda: fits.threshold[1] * 1e3,
        "detector_mv": lambda: fits.threshold[0].detector * 1e3,
        "code_zero": lambda: fits.threshold[0].code_zero,
        "inversion": lambda: fits.threshold[0].inversion,
        "slope_factor": lambda: fits.threshold[0].slope,
        "step_mv": lambda: float(fits.threshold[0].step(fits.code)) * 1e3,
        "anode_ff": lambda: fits.anode(row_excess).capacitance * 1e15,
        "anode_us": lambda: fits.anode(row_excess).conductance * 1e6,
        "excess_ua": lambda: fits.delay[0].excess.maximum * 1e6,
        "excess_us": lambda: fits.delay[0].excess.transconductance * 1e6,
        "fixed_ps": lambda: fits.delay[0].fixed * 1e12,
        "charge_fc": lambda: fits.delay[0].charge * 1e15,
        "transfer_ff": lambda: fits.delay[0].transfer * 1e15,
        "delay_fit_ps": lambda: fits.delay[1] * 1e12,
        "delay_ns": lambda: fits.predicted(row_excess) * 1e9,
        "transistor_delay_ns": lambda: fits.transistor(row_excess) * 1e9,
        "delay_error_pct": lambda: abs(fits.predicted(row_excess) / fits.transistor(row_excess)
                                       - 1) * 100,
        "delay_top_ns": lambda: fits.predicted(TOP_EXCESS) * 1e9,
        "transistor_delay_top_ns": lambda: fits.transistor(TOP_EXCESS) * 1e9,
        "transistor_delay_next_ns": lambda: fits.transistor("next") * 1e9,
        "input_noise_uv": lambda: noise * 1e6,
        "jitter_ps": lambda: model.jitter(noise, fits.anode(row_excess).slope(fits.level)) * 1e12,
    }
    report(figures, sys.stdout)


if __name__ == "__main__":
    main()
