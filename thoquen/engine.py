"""Timing of the calibration engine (rtl/cal_engine.sv) on the benches' 10 MHz clock.

The benches start the clock at 50 ns with 1 ns edges, so rising edge n crosses vdd/2 at
FIRST_EDGE + n PERIOD, and enable rises before edge 0. Edges 0 and 1 release the engine's reset
and edges 2 to 5 wait for the pair, so step s of the search sets its trial code at edge
SEARCH_EDGE + STEP s, and bit 4 - s is decided STEP edges later from the samples of det taken
SAMPLES edges after the trial code.
"""

PERIOD = 100e-9
FIRST_EDGE = 50.5e-9
SEARCH_EDGE = 5
STEP = 5
SAMPLES = (2, 3, 4)
BITS = 5


def edge_time(edge):
    """Nominal time at which rising edge `edge` crosses vdd/2."""
    return FIRST_EDGE + edge * PERIOD


def trial_edge(step):
    """Edge that sets the trial code of step `step` (0 tries bit 4)."""
    if not 0 <= step < BITS:
        raise ValueError(f"the search has steps 0 to {BITS - 1}, not {step}")
    return SEARCH_EDGE + STEP * step


def deciding_edges(step):
    """Edges at which the engine samples det for the decision of step `step`."""
    return [trial_edge(step) + sample for sample in SAMPLES]


def end_edge():
    """Edge of the last decision, where cal falls."""
    return SEARCH_EDGE + STEP * BITS


def kept_step(code):
    """The step whose trial code is the final `code`: the one that set its lowest 1 bit."""
    if not 0 < code < 2**BITS:
        raise ValueError(f"code {code} was not tried by any step")
    lowest = (code & -code).bit_length() - 1
    return BITS - 1 - lowest
