import math
from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333e-5    # V/K
CODES = 32

# SPAD BENCH MODEL
SPAD_RESISTANCE = 2e3
SPAD_CAPACITANCE = 100e-15
LATCH_EXCESS = 0.1         # excess at the 50 uA latching current through 2 kOhm (V)


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


# STATIC THRESHOLD
#
# The pair trips when the detector M_D carries the sink current I_L. Its gate is at ground and its
# source is pre, which the follower M_F holds one V_SG above the anode while it carries the rest of
# I_Bias. Both are the same lvt unit, so their V_T cancel:
#
#     V_th(n) = V_ov,D(I_L) - V_ov,F(I_Bias(n) - I_L),    I_Bias(n) - I_L = I_u (n - n_0)
#
# Each overdrive follows the EKV interpolation V_ov = 2 m U_T ln(exp(sqrt(IC)) - 1), which holds from
# weak to strong inversion. The detector's term is one fitted constant. Below n_0 the follower has no
# current left and the pixel never trips.

@dataclass(frozen=True)
class Threshold:
    detector: float        # V_ov of M_D at I_L (V)
    code_zero: float       # n_0, where I_Bias equals I_L
    inversion: float       # follower inversion coefficient added by one code
    slope: float           # subthreshold slope factor m
    temp: float = 27.0     # C

    def follower(self, code):
        coefficient = self.inversion * (np.asarray(code, dtype=float) - self.code_zero)
        with np.errstate(divide="ignore", invalid="ignore"):
            overdrive = 2 * self.slope * thermal_voltage(self.temp) * np.log(
                np.expm1(np.sqrt(np.maximum(coefficient, 0.0))))
        return np.where(coefficient > 0, overdrive, -np.inf)

    def volts(self, code):
        """Static threshold of the anode at `code`; +inf where the pixel never trips."""
        return self.detector - self.follower(code)

    def step(self, code):
        """Threshold step from `code` to the next code up (V, positive)."""
        return self.volts(code) - self.volts(np.asarray(code) + 1)

    def shifted(self, offset=0.0, current=0.0):
        """The same curve with a pair offset (V) and an I_0 - I_L error in codes."""
        return replace(self, detector=self.detector + offset,
                       code_zero=self.code_zero - current)


# Threshold fit of the model bench at tt (make model, doc/records/model.txt)
TYPICAL = Threshold(detector=0.24702621660652446, code_zero=3.671875,
                    inversion=0.3232214630795222, slope=1.5382812499999683, temp=27)


def search(volts, target, bits=5):
    """The engine's successive approximation: a trial bit is kept while det stays low at target.

    det is high where the threshold lies below the target, so the search ends on the highest code
    whose threshold is at or above the target.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if not volts(trial) < target:
            code = trial
    return code


def fit_threshold(codes, thresholds, temp):
    """Least-squares fit of the threshold curve to transistor thresholds at a few codes."""
    codes = np.asarray(codes, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if codes.size < 4 or codes.shape != thresholds.shape:
        raise ValueError("the threshold fit needs four codes or more, one threshold each")

    def curve(values):
        zero, log_inversion, slope = values
        model = Threshold(0.0, float(zero), math.exp(log_inversion), float(slope), temp)
        shape = -model.follower(codes)
        if not np.all(np.isfinite(shape)):
            return None, math.inf
        detector = float(np.mean(thresholds - shape))
        residual = thresholds - shape - detector
        return replace(model, detector=detector), float(np.sum(residual ** 2))

    best = None
    for zero in np.arange(-20.0, min(codes) - 0.02, 0.25):
        for log_inversion in np.linspace(math.log(0.01), math.log(10.0), 25):
            for slope in (1.1, 1.3, 1.5):
                model, error = curve((zero, log_inversion, slope))
                if best is None or error < best[1]:
                    best = ((zero, log_inversion, slope), error)
    values, error = _refine(lambda values: curve(values)[1], best[0], best[1],
                            steps=(0.25, 0.1, 0.05))
    model, error = curve(values)
    return model, math.sqrt(error / codes.size)


def _refine(cost, start, error, steps, rounds=400):
    """Coordinate search from `start`, halving each step when no move helps."""
    values = list(start)
    steps = list(steps)
    for _ in range(rounds):
        moved = False
        for index in range(len(values)):
            for sign in (1, -1):
                trial = list(values)
                trial[index] += sign * steps[index]
                trial_error = cost(trial)
                if trial_error < error:
                    values, error, moved = trial, trial_error, True
        if not moved:
            steps = [step / 2 for step in steps]
            if max(steps) < 1e-6:
                break
    return values, error


# DETECTION DELAY
#
# Past the threshold the sense node collects charge on two paths. A fast anode edge pushes charge
# through C_c onto pre, and M_D passes it on (a transfer capacitance C_x). The detector also carries
# the static excess current I_x of the pair, which saturates at I_Bias - I_L once the follower is off:
#
#     Q(t) = C_x (V_a(t) - V_th) + integral of I_x(V_a - V_th) dt,    I_x(v) = I_max tanh(G v / I_max)
#
# The first stage trips when Q reaches the sense node's charge Q_s, and the first stage and the output
# gate add a fixed part t_0. For a ramp of slope S that the current does not help, t = Q_s / (C_x S).

@dataclass(frozen=True)
class Excess:
    """Static excess current of the detector over the sink, against anode overdrive."""
    maximum: float         # I_max (A)
    transconductance: float    # G at the threshold (A/V)

    def current(self, overdrive):
        overdrive = np.maximum(np.asarray(overdrive, dtype=float), 0.0)
        return self.maximum * np.tanh(self.transconductance * overdrive / self.maximum)


@dataclass(frozen=True)
class Delay:
    fixed: float           # t_0 (s)
    charge: float          # Q_s (C)
    transfer: float        # C_x (F)
    excess: Excess

    def response(self, overdrive, step=1e-12, span=50e-9):
        """Threshold crossing to det for an overdrive waveform overdrive(t), t from the crossing."""
        t = np.arange(0.0, span, step)
        v = np.asarray(overdrive(t), dtype=float)
        charge = self.transfer * v + np.cumsum(self.excess.current(v)) * step
        reached = np.flatnonzero(charge >= self.charge)
        if reached.size == 0:
            return math.inf
        return self.fixed + t[reached[0]]


def ramp(slope, top):
    """Overdrive of an anode ramp of `slope` that stops `top` above the threshold."""
    return lambda t: np.minimum(slope * t, top)


def fit_delay(overdrives, responses, excess):
    """Fit Q_s, C_x and t_0 to measured responses of overdrive waveforms."""
    responses = np.asarray(responses, dtype=float)
    if responses.size < 3 or len(overdrives) != responses.size:
        raise ValueError("the delay fit needs three waveforms or more, one response each")

    def trial(values):
        transfer, charge = math.exp(values[0]), math.exp(values[1])
        model = Delay(0.0, charge, transfer, excess)
        times = np.array([model.response(overdrive, step=2e-12) for overdrive in overdrives])
        if not np.all(np.isfinite(times)):
            return None, math.inf
        fixed = float(np.mean(responses - times))
        return replace(model, fixed=fixed), float(np.sum((responses - times - fixed) ** 2))

    best = None
    for log_transfer in np.linspace(math.log(0.3e-15), math.log(100e-15), 24):
        for log_charge in np.linspace(math.log(0.03e-15), math.log(30e-15), 24):
            error = trial((log_transfer, log_charge))[1]
            if best is None or error < best[1]:
                best = ((log_transfer, log_charge), error)
    values, _ = _refine(lambda values: trial(values)[1], best[0], best[1], steps=(0.2, 0.2))
    model, _ = trial(values)
    fitted = np.array([model.response(overdrive) for overdrive in overdrives])
    return model, float(np.max(np.abs(fitted - responses)))


@dataclass(frozen=True)
class Anode:
    """The anode charged by the avalanche through the SPAD's series resistance.

    The keeper and the pixel's other loads draw a conductance, so the anode settles below the
    excess bias: V_a(t) = V_inf (1 - exp(-t / tau)). The avalanche ends where its current falls to
    the latching current, so the anode stops at V_top = min(V_inf, excess - LATCH_EXCESS).
    """
    excess: float
    capacitance: float     # SPAD and pixel load (F)
    conductance: float = 0.0   # pixel load (S)
    resistance: float = SPAD_RESISTANCE

    @property
    def final(self):
        return self.excess / (1 + self.resistance * self.conductance)

    @property
    def top(self):
        return min(self.final, self.excess - LATCH_EXCESS)

    @property
    def tau(self):
        return self.resistance * self.capacitance / (1 + self.resistance * self.conductance)

    def crossing(self, level):
        """Time from onset to the anode reaching `level`."""
        if level >= self.top:
            return math.inf
        return -self.tau * math.log(1 - level / self.final)

    def slope(self, level):
        return (self.final - level) / self.tau

    def overdrive(self, level):
        """Overdrive past `level` against time from the crossing."""
        start = self.crossing(level)
        return lambda t: np.minimum(self.final * (1 - np.exp(-(np.asarray(t) + start) / self.tau)),
                                    self.top) - level


def detection_delay(anode, threshold, delay):
    """Avalanche onset to det: the anode's climb to the threshold, then the comparator's response."""
    return anode.crossing(threshold) + delay.response(anode.overdrive(threshold))


# NOISE
def jitter(noise_rms, slope):
    """Timing jitter of a threshold crossing: input-referred noise over the anode slope."""
    return noise_rms / slope


# COUNT LOSS
#
# The SPAD is blind from onset until the reset has pulled the anode back (tau_d). For the rest of the
# reset pulse (tau_w) a photon still fires the SPAD, but the reset switch holds the anode down until
# rst falls, so that photon is detected at the end of the pulse, and its own dead time starts there.
# After each onset the next one comes tau_d + tau_w later if a photon lands in the window, or an
# exponential wait after that:
#
#     counted = 1 / (tau_d + tau_w + exp(-rate tau_w) / rate)

def counted_rate(rate, dead_time, window=0.0):
    rate = np.asarray(rate, dtype=float)
    return 1 / (dead_time + window + np.exp(-rate * window) / rate)


def count_loss(rate, dead_time, window=0.0):
    return 1 - counted_rate(rate, dead_time, window) / np.asarray(rate, dtype=float)


def counted(arrivals, dead_time, window=0.0):
    """Detections of one photon train, with the dead time and the reset window above."""
    count = 0
    blind = held = -math.inf
    for arrival in np.sort(np.asarray(arrivals, dtype=float)):
        if arrival < blind:
            continue
        onset = held if arrival < held else arrival
        count += 1
        blind = onset + dead_time
        held = blind + window
    return count


def poisson_train(rate, duration, seed):
    generator = np.random.default_rng(seed)
    gaps = generator.exponential(1 / rate, int(rate * duration * 2) + 20)
    arrivals = np.cumsum(gaps)
    return arrivals[arrivals < duration]


# THRESHOLD SPREAD

@dataclass(frozen=True)
class Mismatch:
    """Sigmas of the quantities that move the trimmed threshold, from transistor runs."""
    offset_current: float  # I_0 - I_L (A)
    pair: float            # pair trip (V)
    unit: float            # unit step, relative
    unit_current: float    # nominal unit step (A)


def spread(threshold, mismatch, target, samples, seed, untrimmed=None):
    """Thresholds before trim (at `untrimmed`, else the nominal code) and after it, over `samples` draws."""
    generator = np.random.default_rng(seed)
    nominal = search(threshold.volts, target)
    untrimmed = nominal if untrimmed is None else untrimmed
    before = np.empty(samples)
    after = np.empty(samples)
    codes = np.empty(samples, dtype=int)
    weights = 2 ** np.arange(5)
    for index in range(samples):
        current = generator.normal(0, mismatch.offset_current) / mismatch.unit_current
        offset = generator.normal(0, mismatch.pair)
        # each binary weight is made of 2^k units, each with its own draw
        scale = 1 + generator.normal(0, mismatch.unit / np.sqrt(weights))
        drawn = threshold.shifted(offset, current)

        def volts(code, drawn=drawn, scale=scale):
            bits = (int(code) >> np.arange(5)) & 1
            return float(drawn.volts(np.sum(bits * weights * scale)))

        before[index] = volts(untrimmed)
        codes[index] = search(volts, target)
        after[index] = volts(codes[index])
    return nominal, before, after, codes


def sigma_error(model_values, transistor_values):
    """Relative difference of the model's sigma from the transistors', over the finite values."""
    sigmas = []
    for values in (model_values, transistor_values):
        values = np.asarray(values, dtype=float)
        finite = values[np.isfinite(values)]
        if finite.size < 2:
            raise ValueError("a sigma needs two finite values or more")
        sigmas.append(float(np.std(finite, ddof=1)))
    if sigmas[1] == 0:
        raise ValueError("the transistor values do not spread")
    return (sigmas[0] - sigmas[1]) / sigmas[1]


def code_margin(codes, sigmas=4.0, codes_in_range=CODES):
    """Codes between the mean +- `sigmas` sigma of the trimmed codes and the nearer end of the range."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 2 or not np.all(np.isfinite(codes)):
        raise ValueError("the code margin needs two trimmed codes or more")
    mean, sigma = float(np.mean(codes)), float(np.std(codes, ddof=1))
    return min(mean - sigmas * sigma, codes_in_range - 1 - (mean + sigmas * sigma))
