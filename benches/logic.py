import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thoquen import engine
from thoquen.model import CODES, TYPICAL, poisson_train, search

ENGINE = ROOT / "rtl" / "cal_engine.sv"
BENCHES = {"main": ("cal_engine_tb", ROOT / "benches" / "logic" / "cal_engine_tb.sv"),
           "reset": ("cal_engine_reset_tb", ROOT / "benches" / "logic" / "cal_engine_reset_tb.sv")}
TIMEOUT = 300                   # s, per simulation

TARGET = 0.150                  # V, anode during calibration
NEVER = 10_000_000              # uV, a code that never trips

# Bench timing, in step with cal_engine_tb.sv (ps)
PERIOD = 100_000
ENABLE_DELAY = 30_000           # enable rises this long after a rising edge
# The transistors away from a tie: det settles within 137 ns of a code and one avalanche holds
# it for up to about 135 ns from the photon at 1.2 V excess (calkept at tt 1.62 V 125 C).
LAG_NS = 150
PHOTON_NS = 140
WATCH_EDGES = 40                # ready rises at edge 32, then eight edges to see the outputs stay
GUARD = 2_000                   # photon edges kept this far from rising clock edges

# Engine timing from thoquen.engine, counted here in rising edges after enable rises, so edge n
# there is edge n + 1 here: two for the reset synchroniser, four of settling, then STEP per bit.
# The engine samples det at every edge of a step and decides on the SAMPLES after its trial code,
# which must all be high to clear the bit.
FIRST_DECISION = engine.trial_edge(0) + engine.STEP + 1
STEP = engine.STEP
BITS = engine.BITS


class BenchError(Exception):
    pass


@dataclass
class Case:
    name: str
    thresholds: list            # uV per code
    expected: int
    photons: list = field(default_factory=list)    # ps after enable rises


# CURVES

def curve_for(code, target=TARGET):
    """The typical curve moved so that the search ends on `code`, the target midway between the
    thresholds of `code` and the next code up."""
    # codes under 4 never trip on the typical curve, so they are reached by moving n_0 first
    moved = TYPICAL.shifted(current=max(0, 4 - code))
    middle = (float(moved.volts(code)) + float(moved.volts(code + 1))) / 2
    return moved.shifted(offset=target - middle)


def microvolts(curve):
    values = []
    for code in range(CODES):
        volts = float(curve.volts(code))
        values.append(NEVER if volts == float("inf") else round(volts * 1e6))
    return values


def bench_answer(thresholds, anode):
    """The search as the bench's pixel plays it: det is high where the anode is above the threshold."""
    return search(lambda code: -1 if anode > thresholds[code] else 1, 0)


def curve_case(name, curve):
    thresholds = microvolts(curve)
    expected = search(curve.volts, TARGET)
    if bench_answer(thresholds, round(TARGET * 1e6)) != expected:
        raise BenchError(f"case {name}: rounding to microvolts moves the answer off {expected}")
    return Case(name, thresholds, expected)


# ENGINE TIMING

def edge_time(edge):
    return edge * PERIOD - ENABLE_DELAY


def trials(code):
    """Trial code of each step, most significant bit first."""
    return [(code & ~((2 << bit) - 1)) | (1 << bit) for bit in reversed(range(BITS))]


def decision_edge(step):
    return FIRST_DECISION + STEP * step


def sample_edges(step):
    """The edges whose samples of det decide the step."""
    return tuple(decision_edge(step) - STEP + sample for sample in engine.SAMPLES)


def unused_edge(step):
    """The step's first sample, which det may take before it has settled."""
    return decision_edge(step) - STEP + 1


def expected_changes(code):
    """Rising edges at which the code changes and the code it takes, after the reset's 10000."""
    steps = trials(code)
    changes = [(decision_edge(step), steps[step + 1]) for step in range(BITS - 1)]
    if code != steps[-1]:
        changes.append((decision_edge(BITS - 1), code))
    return changes


# PHOTONS

def covers(photon, time):
    return photon <= time <= photon + PHOTON_NS * 1000


def window_cases(case):
    """One photon at one of the four samples of each step where the curve keeps det low."""
    anode = round(TARGET * 1e6)
    cases = []
    for step, trial in enumerate(trials(case.expected)):
        if anode > case.thresholds[trial]:
            continue
        bit = BITS - 1 - step
        edges = (unused_edge(step),) + sample_edges(step)
        for which, edge in zip(("unused", "first", "second", "third"), edges):
            photon = edge_time(edge) - PHOTON_NS * 500
            cases.append(Case(f"{case.name}_bit{bit}_{which}", case.thresholds, case.expected,
                              [photon]))
    return cases


def train(rate, duration, seed):
    """A Poisson train that the engine must ride through: no photon edge near a rising clock edge,
    and never det held high by photons at all three deciding samples of one step, which the engine
    is meant to take for a trip."""
    photons = [round(time * 1e12) for time in poisson_train(rate, duration, seed)]
    clocks = [edge_time(edge) for edge in range(1, WATCH_EDGES + 1)]
    photons = [photon for photon in photons
               if all(abs(photon - clock) > GUARD and abs(photon + PHOTON_NS * 1000 - clock) > GUARD
                      for clock in clocks)]
    for step in range(BITS):
        first, second, third = (edge_time(edge) for edge in sample_edges(step))
        if any(covers(photon, first) for photon in photons) \
                and any(covers(photon, second) for photon in photons):
            photons = [photon for photon in photons if not covers(photon, third)]
    return photons


def cases():
    by_code = [curve_case(f"code_{code:02d}", curve_for(code)) for code in range(CODES)]
    typical = curve_case("typical", TYPICAL)
    listed = by_code + [typical]
    for case in (by_code[31], typical, by_code[21]):
        listed += window_cases(case)
    for seed, case in enumerate((typical, by_code[31], by_code[0], by_code[5], by_code[17],
                                 by_code[26]), start=1):
        listed.append(Case(f"{case.name}_train{seed}", case.thresholds, case.expected,
                           train(3e6, 3.2e-6, seed)))
    return listed


def write_cases(path, listed):
    anode = round(TARGET * 1e6)
    lines = [str(len(listed))]
    for index, case in enumerate(listed):
        changes = expected_changes(case.expected)
        cal_edge = decision_edge(BITS - 1)
        lines.append(f"{index} {case.expected} {anode} {len(case.photons)} {len(changes)} "
                     f"{cal_edge} {cal_edge + 1}")
        lines.append(" ".join(str(value) for value in case.thresholds))
        lines.append(" ".join(str(photon) for photon in sorted(case.photons)))
        lines.append(" ".join(f"{edge} {code}" for edge, code in changes))
    path.write_text("\n".join(lines) + "\n")


# SIMULATION

def compile_bench(folder, name):
    top, source = BENCHES[name]
    for path in (ENGINE, source):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    try:
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
                                 str(ENGINE), str(source)], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog: {error}") from None
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"{top} does not compile")
    return image


def simulate(folder, name, arguments):
    image = compile_bench(folder, name)
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{image.name} timed out after {TIMEOUT} s") from None
    except OSError as error:
        raise BenchError(f"vvp: {error}") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    return result


def parse(output, names):
    """Failure reasons by case name, the cases that passed, and the DONE line's numbers."""
    failed, passed, done = {}, set(), None
    for line in output.splitlines():
        verdict = re.fullmatch(r"(PASS|FAIL) (\S+)(?: (.+))?", line)
        summary = re.fullmatch(r"DONE((?: -?\d+)+)", line)
        if verdict and verdict[2] in names and done is None:
            if verdict[2] in failed or verdict[2] in passed:
                raise BenchError(f"case {verdict[2]} reported twice")
            if verdict[1] == "PASS" and verdict[3] is None:
                passed.add(verdict[2])
            elif verdict[1] == "FAIL" and verdict[3]:
                failed[verdict[2]] = verdict[3]
            else:
                raise BenchError(f"unparsed line {line!r}")
        elif summary and done is None:
            done = [int(word) for word in summary[1].split()]
        elif line.strip():
            raise BenchError(f"unparsed line {line!r}")
    return failed, passed, done


def run_main(folder, listed):
    """Failed case names with reasons; cases without a verdict count as failed."""
    write_cases(folder / "cases.txt", listed)
    result = simulate(folder, "main", [f"+cases={folder / 'cases.txt'}", f"+lag_ns={LAG_NS}",
                                       f"+photon_ns={PHOTON_NS}"])
    names = {str(index): case.name for index, case in enumerate(listed)}
    failed, passed, done = parse(result.stdout, set(names))
    failures = {names[index]: reason for index, reason in failed.items()}
    for index, name in names.items():
        if index not in failed and index not in passed:
            failures[name] = "no verdict"
    problem = None
    if result.returncode != 0:
        problem = f"cal_engine_tb exited with {result.returncode}: {result.stderr.strip()[-300:]}"
    elif done is None or len(done) != 3 or done[0] != len(listed) or done[1] != len(failed):
        problem = f"cal_engine_tb summary {done} does not match its {len(listed)} cases"
    return failures, problem


def run_reset(folder):
    """Failed scenarios with reasons, the scenario count and the unknown-output edge count."""
    result = simulate(folder, "reset", [f"+lag_ns={LAG_NS}"])
    names = set(re.findall(r"^(?:PASS|FAIL) (\S+)", result.stdout, re.MULTILINE))
    failed, passed, done = parse(result.stdout, names)
    if result.returncode != 0:
        raise BenchError(f"cal_engine_reset_tb exited with {result.returncode}: "
                         f"{result.stderr.strip()[-300:]}")
    if done is None or len(done) != 3 or done[0] != len(names) or done[1] != len(failed) \
            or done[0] == 0:
        raise BenchError(f"cal_engine_reset_tb summary {done} does not match its verdicts")
    return failed, done[0], done[2]


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "logic"
        folder.mkdir(parents=True, exist_ok=True)
        judge(folder)
    else:
        with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
            judge(Path(scratch))


def judge(folder):
    listed = cases()
    problems = []

    # MAIN BENCH
    try:
        failures, problem = run_main(folder, listed)
        if problem:
            problems.append(problem)
    except BenchError as error:
        failures = {case.name: "could not run" for case in listed}
        problems.append(str(error))

    # RESET BENCH
    try:
        reset_failures, scenarios, unknowns = run_reset(folder)
    except BenchError as error:
        reset_failures, scenarios, unknowns = {"reset": "could not run"}, 1, None
        problems.append(str(error))

    for name, reason in list(failures.items()) + list(reset_failures.items()):
        if reason != "could not run":
            print(f"failed {name}: {reason}")
    unrun = [name for name, reason in failures.items() if reason == "could not run"]
    if unrun:
        print(f"{len(unrun)} cases of cal_engine_tb could not run")
    if "reset" in reset_failures:
        print("cal_engine_reset_tb could not run")
    print(f"cases = {len(listed) + scenarios}")
    print(f"failures = {len(failures) + len(reset_failures)}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    if problems:
        sys.exit("logic: " + "\nlogic: ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic: {error}")
