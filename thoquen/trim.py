import os
import subprocess

from thoquen.measure import threshold_from_sweeps
from thoquen.raw import read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET = 0.15
CODES = 32
UNTRIMMED = 11      # default code of an untrimmed pixel, next to the code that trims tt without mismatch
SWEEP = (-0.2, 0.6, 0.002)
PROBES = "v(anode) v(det) v(pre) v(sense)"


class SimulationError(RuntimeError):
    """ngspice failed or printed an error."""


def set_code(expression):
    """Control lines that load the code held in `expression` into the b4..b0 parameters."""
    return f"""let rest = {expression}
foreach b 4 3 2 1 0
  let weight = 2^$b
  let high = floor(rest/weight)
  let rest = rest - high*weight
  alterparam b$b = $&high
end
reset
"""


def control_block(control):
    """The deck's control section around `control`, ending the deck."""
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
quit 0
.endc
.end
"""


def code_sources(vdd):
    """Sources for code4..code0, each set by a parameter b4..b0 that alterparam can change."""
    return "\n".join(f".param b{bit}=0\nvcode{bit} code{bit} 0 {{b{bit}*{vdd}}}" for bit in range(5))


def sar(vdd):
    """Control lines of the engine's search: a bit is cleared when det is high at the target."""
    return f"""let code = 0
foreach bit 4 3 2 1 0
  let trial = code + 2^$bit
{set_code("trial")}  op
  let decide = v(det)
  if decide lt {vdd / 2}
    let code = trial
  end
end
echo "trimmed code $&code"
"""


def sweep_pair(folder, name, code, source="vref"):
    """Control lines for an up and a down sweep at `code`, written to up_NAME and down_NAME."""
    return f"""{set_code(code)}dc {source} {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
wrdata {folder}/up_{name}.txt {PROBES}
{set_code(code)}dc {source} {SWEEP[1]} {SWEEP[0]} -{SWEEP[2]}
wrdata {folder}/down_{name}.txt {PROBES}
"""


def read_sweeps(folder, name):
    return [read_wrdata(os.path.join(folder, f"{direction}_{name}.txt"))
            for direction in ("up", "down")]


def flip(sweeps, vdd):
    """The anode levels at which det flips on an up and a down sweep, and their mean."""
    up, down = sweeps
    return threshold_from_sweeps(up["v(anode)"], up["v(det)"],
                                 down["v(anode)"], down["v(det)"], vdd / 2)


def threshold(folder, name, vdd):
    return flip(read_sweeps(folder, name), vdd)


def deck(vdd, control, extra="", calibrating=True):
    """The pixel's blocks as they stand in calibration, the anode driven from vref.

    The hold-off block is left out: with cal high its outputs rst and q_on are held low, and
    its latches only slow the operating points down. Quench, reset and keeper stay as loads.
    With `calibrating` false, cal is low and the keeper holds the anode as in detection.
    """
    bits = code_sources(vdd)
    return f"""Thoquen pixel held in calibration
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.option num_threads=1
vdd vdd 0 {vdd}
iiref iref 0 1u
vref vref 0 {TARGET}
vcal cal 0 {vdd if calibrating else 0}
vrst rst 0 0
vq_on q_on 0 0
{bits}
xdac vdd 0 iref code4 code3 code2 code1 code0 pre sense vbho bias_dac
xpair vdd 0 pre anode sense anode bias_pair
xcomp vdd 0 sense iref rst det comparator
xquench vdd 0 q_on anode quench_switch
xreset vdd 0 rst cal q_on anode reset_switch
xcal vdd 0 cal vref anode cal_switch
{extra}
{control_block(control)}"""


def pixel_deck(vdd, control, extra):
    """The whole pixel out of calibration at hold-off setting 01, its code set by b4..b0."""
    return f"""Thoquen pixel in detection
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {os.path.join(ROOT, 'circuits', 'pixel.sp')}
.option num_threads=1
vdd vdd 0 {vdd}
iiref iref 0 1u
vref vref 0 {TARGET}
vcal cal 0 0
vsel1 sel1 0 0
vsel0 sel0 0 {vdd}
{code_sources(vdd)}
xpix vdd 0 anode vref iref det code4 code3 code2 code1 code0 cal sel1 sel0 pixel
{extra}
{control_block(control)}"""


def run(folder, name, text):
    """Run a deck in `folder`; returns its output, raises on any failure or error line."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or "error" in output.lower():
        raise SimulationError(f"{name}: ngspice failed, see {folder}/{name}.log")
    return result.stdout


def value(output, label):
    """The number after `label` on the one line that starts with it."""
    lines = [line for line in output.splitlines() if line.startswith(label)]
    if len(lines) != 1:
        raise SimulationError(f"expected one line '{label} ...', found {len(lines)}")
    return float(lines[0].split()[-1])
