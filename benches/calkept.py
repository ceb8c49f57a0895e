import os
import sys
from functools import cache

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from thoquen import engine
from thoquen.measure import MeasureError, crossings, final_code, pixel_photon, report
from thoquen.raw import read_raw
from thoquen.trim import (ROOT, SimulationError, control_block, deck, run, sar, sweep_pair,
                          threshold, value)

LEADS = (15e-9, 20e-9, 25e-9, 30e-9)   # photon ahead of the first deciding sample, pixels 1 to 4
PIXELS = 1 + len(LEADS)                # pixel 0 has no photon
AFTER_END = 50e-9                      # simulated after the last decision


def photon_source(pixel, onset):
    """A 300 ps trigger whose rise is centred on `onset`, or none."""
    if onset is None:
        return f"vtrigger{pixel} trigger{pixel} 0 0"
    return (f"vtrigger{pixel} trigger{pixel} 0 pwl(0 0 {onset - 10e-12:.6e} 0 {onset + 10e-12:.6e} 1 "
            f"{onset + 310e-12:.6e} 1 {onset + 330e-12:.6e} 0)")


def search_deck(vdd, excess, onsets, stop):
    """Five pixels trimmed by five engines from a 20 ns supply ramp, each with its photon onset."""
    pixels = "\n".join(
        f"x{p} vdd vlogic vref_source cathode hold sel1_lo sel0_hi det{p} e{p}_4 e{p}_3 e{p}_2 "
        f"e{p}_1 e{p}_0 trigger{p} trial\n{photon_source(p, onsets[p])}" for p in range(PIXELS))
    codes_d = " ".join(f"e{p}_{b}_d" for p in reversed(range(PIXELS)) for b in reversed(range(5)))
    codes = " ".join(f"e{p}_{b}" for p in reversed(range(PIXELS)) for b in reversed(range(5)))
    dets = " ".join(f"det{p}" for p in reversed(range(PIXELS)))
    dets_d = " ".join(f"det{p}_d" for p in reversed(range(PIXELS)))
    saved = " ".join(f"x{p}.anode x{p}.det trigger{p} " + " ".join(f"e{p}_{b}" for b in range(5))
                     for p in range(PIXELS))
    vvp = os.path.join(ROOT, "build", "rtl", "cal_engine_array_cosim.vvp")
    return f"""Thoquen pixels trimmed by their engines, four with one photon before a deciding sample
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {os.path.join(ROOT, 'circuits', 'pixel.sp')}
.include {os.path.join(ROOT, 'benches', 'spad.sp')}
.option num_threads=1

* SUPPLIES
* Supply and bias reference come up in 20 ns, and enable rises at the end of the ramp.
vdd vdd 0 pwl(0 0 20n {vdd})
vlogic vlogic 0 pwl(0 0 20n {vdd})
vcathode cathode 0 {excess}
vhold hold 0 pwl(0 0 20n {vdd})
vvref vref_source 0 0.15
xtie 0 0 vlogic vlogic sel0_hi sel1_lo sky130_fd_sc_hd__conb_1

* CLOCK AND ENABLE
* Rising edge n crosses vdd/2 at 50.5 + 100 n ns.
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclock clock_source clock 1k
cclock clock 0 10f
venable enable_source 0 pwl(0 0 20n 0 21n {vdd})
renable enable_source enable 1k
cenable enable 0 10f

* ONE PIXEL
* cal stays high, as in calibration; the codes and det pass through kit buffers.
.subckt trial vdd vlogic vref_source cathode hold sel1 sel0 det_logic e4 e3 e2 e1 e0 trigger
xspad cathode anode trigger spad
iiref iref 0 pwl(0 0 20n 1u)
rvref vref_source vref 1k
xbcal hold 0 0 vlogic vlogic cal sky130_fd_sc_hd__buf_2
xb4 e4 0 0 vlogic vlogic code4 sky130_fd_sc_hd__buf_2
xb3 e3 0 0 vlogic vlogic code3 sky130_fd_sc_hd__buf_2
xb2 e2 0 0 vlogic vlogic code2 sky130_fd_sc_hd__buf_2
xb1 e1 0 0 vlogic vlogic code1 sky130_fd_sc_hd__buf_2
xb0 e0 0 0 vlogic vlogic code0 sky130_fd_sc_hd__buf_2
xpix vdd 0 anode vref iref det code4 code3 code2 code1 code0 cal sel1 sel0 pixel
xdetbuf det 0 0 vlogic vlogic det_logic sky130_fd_sc_hd__buf_2
.ends trial

* PIXELS
{pixels}

* ENGINES
* One d_cosim instance for all five; vectors {{det4 .. det0, enable, clk}} and the codes of
* engines 4 down to 0, MSB first.
abridge_in [{dets} enable clock] [{dets_d} enable_d clock_d] to_digital
aengine [{dets_d} enable_d clock_d] [{codes_d}] engine
abridge_out [{codes_d}] [{codes}] to_analog
.model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=200p t_fall=200p)
.model engine d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=300p

{control_block(f'''save time clock {saved}
tran 100p {stop:.6e} 0 2n
write search.raw''')}"""


def sweeps_deck(vdd, codes, folder):
    """Up and down sweeps of vref at each code, the pixel held in calibration."""
    return deck(vdd, "".join(sweep_pair(folder, f"code{code}", code) for code in codes))


class Search:
    """The engines' search with the photons aimed at the step that tries `aimed`."""

    def __init__(self, folder, vdd, excess, aimed):
        self.folder, self.vdd, self.excess, self.aimed = folder, vdd, excess, aimed
        sample = engine.edge_time(engine.deciding_edges(engine.kept_step(aimed))[0])
        self.onsets = [None] + [sample - lead for lead in LEADS]

    @cache
    def waves(self):
        stop = engine.edge_time(engine.end_edge()) + AFTER_END
        try:
            run(self.folder, "search", search_deck(self.vdd, self.excess, self.onsets, stop))
        except SimulationError as error:
            raise MeasureError(str(error)) from None
        return read_raw(os.path.join(self.folder, "search.raw"))

    def code(self, pixel):
        return final_code(self.waves(), pixel, self.vdd / 2)


def lead(waves, pixel, code, vdd):
    """Photon to the clock edge of the first deciding sample of the step that tries `code`."""
    edges = crossings(waves["time"], waves["v(clock)"], vdd / 2, "rise")
    edge = engine.deciding_edges(engine.kept_step(code))[0]
    if edges.size <= edge:
        raise MeasureError(f"the run ends before clock edge {edge}")
    return float(edges[edge]) - pixel_photon(waves, pixel)


def det_high(waves, pixel, vdd):
    """From the photon to the first fall of det after its first rise after the photon."""
    start = pixel_photon(waves, pixel)
    det = waves[f"v(x{pixel}.det)"]
    rises = crossings(waves["time"], det, vdd / 2, "rise")
    rises = rises[rises > start]
    if rises.size == 0:
        if np.interp(start, waves["time"], det) > vdd / 2:
            raise MeasureError(f"det of pixel {pixel} was already high at the photon")
        return 0.0
    falls = crossings(waves["time"], det, vdd / 2, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError(f"det of pixel {pixel} stays high to the end of the run")
    return float(falls[0]) - start


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    excess = float(os.environ["SIGNOFF_VEX"])

    # The photons are aimed from the static search's code, which pixel 0's engine should find;
    # photon_lead_ns measures them from the step that tries the code pixel 0 did find.
    static = int(value(run(folder, "static", deck(vdd, sar(vdd))), "trimmed code"))
    search = Search(folder, vdd, excess, static)
    photons = range(1, PIXELS)

    @cache
    def thresholds():
        codes = sorted({search.code(pixel) for pixel in range(PIXELS)})
        try:
            run(folder, "sweeps", sweeps_deck(vdd, codes, folder))
            return {code: threshold(folder, f"code{code}", vdd).mean for code in codes}
        except SimulationError as error:
            raise MeasureError(str(error)) from None

    # Each figure stands on its own, so one without a value leaves the others printed.
    figures = {
        "static_code": lambda: static,
        "code": lambda: search.code(0),
        "codes": lambda: [search.code(pixel) for pixel in photons],
        "code_shift": lambda: [abs(search.code(pixel) - search.code(0)) for pixel in photons],
        "threshold_mv": lambda: [thresholds()[search.code(pixel)] * 1e3
                                 for pixel in range(PIXELS)],
        "photon_lead_ns": lambda: [lead(search.waves(), pixel, search.code(0), vdd) * 1e9
                                   for pixel in photons],
        "det_high_ns": lambda: [det_high(search.waves(), pixel, vdd) * 1e9 for pixel in photons],
    }
    report(figures, sys.stdout)


if __name__ == "__main__":
    main()
