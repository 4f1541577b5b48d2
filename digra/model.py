import argparse
import dataclasses
import math
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import linprog

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import stimulus  # noqa: E402

from digra import measure, trim_search  # noqa: E402
from digra.channel import CARRIER_DBFS, CHIP_S, FULL_SCALE_PEAK, WINDOW_CHIPS, WINDOW_S  # noqa: E402

BOLTZMANN = 1.380649e-23

# QUAD WIRING (cells/core.spice, gates from cells/digra.spice)
# q1 and q2 close on PHP (chip +1), q3 and q4 on PHM (chip -1).
QUAD = {
    "q1": ("INP", "XP", +1),
    "q2": ("INN", "XN", +1),
    "q3": ("INP", "XN", -1),
    "q4": ("INN", "XP", -1),
}
INPUT_SIGN = {"INP": 1.0, "INN": -1.0}  # input minus the input common mode, in units of half the differential input

# FRAME
PATHS = 8
LATE_PATHS = (4, 5, 6, 7)  # chip and window clocks half a chip late
SEGMENT_CHIPS = 800
FRAME_WINDOWS = SEGMENT_CHIPS // WINDOW_CHIPS
GRID_HZ = 5e6
CARRIERS = 100
FRAMES = 20
CARRIERS_PER_FRAME = 4
POINTS_PER_CHIP = 32
SETTLED_WINDOWS = 32
SWEEP_TONES_HZ = tuple(range(50_000_000, 450_000_001, 50_000_000))

NOISE_SEED = 20261
FRAME_SEED = 4242

# A bound of 4 sigma keeps the true coefficients feasible for all 200 samples of a frame (the chance that one of them
# exceeds it is about 1 %), so the program does not chase noise with extra carriers.
RESIDUAL_SIGMAS = 4.0
SUPPORT_FRACTION = 1e-3  # of the largest recovered coefficient


# PARAMETERS
@dataclasses.dataclass(frozen=True)
class Parameters:
    temperature_k: float
    resistor_p_ohm: float
    resistor_n_ohm: float
    feedback_p_f: float
    feedback_n_f: float
    hold_f: float
    integration_s: float
    chopper_ron_q1_ohm: float
    chopper_ron_q2_ohm: float
    chopper_ron_q3_ohm: float
    chopper_ron_q4_ohm: float
    chopper_ron_slope_q1_ohm_per_v: float
    chopper_ron_slope_q2_ohm_per_v: float
    chopper_ron_slope_q3_ohm_per_v: float
    chopper_ron_slope_q4_ohm_per_v: float
    chopper_ron_curvature_q1_ohm_per_v2: float
    chopper_ron_curvature_q2_ohm_per_v2: float
    chopper_ron_curvature_q3_ohm_per_v2: float
    chopper_ron_curvature_q4_ohm_per_v2: float
    chopper_charge_rise_c: float
    chopper_charge_fall_c: float
    chopper_charge_rise_slope_c_per_v: float
    chopper_charge_rise_curvature_c_per_v2: float
    chopper_charge_rise_cubic_c_per_v3: float
    chopper_charge_fall_slope_c_per_v: float
    chopper_charge_fall_curvature_c_per_v2: float
    chopper_charge_fall_cubic_c_per_v3: float
    ota_gain: float
    ota_gain_compression_per_v2: float
    ota_gm_s: float
    ota_gm_compression_per_v2: float
    memory_fraction: float
    bank_a_gain: float
    bank_b_gain: float
    bank_a_pedestal_v: float
    bank_b_pedestal_v: float
    hold_skew_s: float
    bank_ron_ohm: float
    bank_ron_slope_ohm_per_v: float
    bank_ron_curvature_ohm_per_v2: float
    comparator_offset_v: float
    dac_step_v: float
    resistor_ota_noise_v: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{field.name} must be a finite number, got {value!r}")
            object.__setattr__(self, field.name, float(value))
        positive = ("resistor_p_ohm", "resistor_n_ohm", "feedback_p_f", "feedback_n_f", "hold_f", "integration_s",
                    "ota_gain", "ota_gm_s", "dac_step_v")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)}")
        for name in ("temperature_k", "resistor_ota_noise_v"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative, got {getattr(self, name)}")
        if not 0 < self.integration_s <= WINDOW_S:
            raise ValueError(f"integration_s {self.integration_s} does not fit a {WINDOW_S} s window")
        if abs(self.hold_skew_s) >= CHIP_S:
            raise ValueError(f"hold_skew_s {self.hold_skew_s} is not below a chip")
        if abs(self.memory_fraction) >= 1:
            raise ValueError(f"memory_fraction {self.memory_fraction} would not decay")

    @classmethod
    def names(cls):
        return [field.name for field in dataclasses.fields(cls)]

    @classmethod
    def from_text(cls, text):
        """Every field from 'name = value' lines; blank lines and lines starting with # are skipped."""
        found = {}
        for number, line in enumerate(text.splitlines(), start=1):
            stripped = line.strip()
            if not stripped or stripped.startswith("#"):
                continue
            name, equals, value = stripped.partition("=")
            name = name.strip()
            if not equals or not name:
                raise ValueError(f"line {number} is not 'name = value': {line!r}")
            if name not in cls.names():
                raise ValueError(f"line {number}: unknown parameter {name!r}")
            if name in found:
                raise ValueError(f"line {number}: {name} given twice")
            try:
                number_value = float(value.strip())
            except ValueError:
                raise ValueError(f"line {number}: {name} has no number: {value.strip()!r}") from None
            if not math.isfinite(number_value):
                raise ValueError(f"line {number}: {name} is not finite")
            found[name] = number_value
        missing = [name for name in cls.names() if name not in found]
        if missing:
            raise ValueError(f"missing parameters: {', '.join(missing)}")
        return cls(**found)

    def to_text(self):
        return "".join(f"{name} = {getattr(self, name)!r}\n" for name in self.names())

    def resistor(self, side):
        return self.resistor_p_ohm if side == "p" else self.resistor_n_ohm

    def switch(self, quad):
        return (getattr(self, f"chopper_ron_{quad}_ohm"), getattr(self, f"chopper_ron_slope_{quad}_ohm_per_v"),
                getattr(self, f"chopper_ron_curvature_{quad}_ohm_per_v2"))


def linear_except(parameters, keep):
    """The parameters with every nonlinear coefficient zeroed except the group named in keep."""
    groups = {
        "chopper": [f"chopper_ron_{kind}_{quad}_{unit}" for quad in QUAD
                    for kind, unit in (("slope", "ohm_per_v"), ("curvature", "ohm_per_v2"))],
        "ota": ["ota_gain_compression_per_v2"],
        "virtual_ground": ["ota_gm_compression_per_v2"],
        "hold": ["bank_ron_slope_ohm_per_v", "bank_ron_curvature_ohm_per_v2"],
        "charge": [f"chopper_charge_{kind}_{term}" for kind in ("rise", "fall")
                   for term in ("curvature_c_per_v2", "cubic_c_per_v3")],
    }
    zeroed = {name: 0.0 for group, names in groups.items() if group != keep for name in names}
    return dataclasses.replace(parameters, **zeroed)


# IMPAIRMENTS
def switch_resistance(ron, slope, curvature, v):
    """Ron(v) = ron + slope v + curvature v^2"""
    return ron + slope * v + curvature * v * v


def side_switches(side):
    """The quad switches that feed XP or XN on the plus and on the minus phase"""
    node = f"X{side.upper()}"
    plus = next(quad for quad, (_, drain, phase) in QUAD.items() if drain == node and phase > 0)
    minus = next(quad for quad, (_, drain, phase) in QUAD.items() if drain == node and phase < 0)
    return plus, minus


def chopper_side(parameters, side, chip, differential):
    """Source voltage e and conductance 1/(R + Ron(e)) of one side through the quad switch that the chip closes"""
    plus, minus = side_switches(side)
    source = np.where(chip > 0, 0.5 * differential * INPUT_SIGN[QUAD[plus][0]],
                      0.5 * differential * INPUT_SIGN[QUAD[minus][0]])
    ron = np.where(chip > 0, switch_resistance(*parameters.switch(plus), source),
                   switch_resistance(*parameters.switch(minus), source))
    return source, 1.0 / (parameters.resistor(side) + ron)


def ota_gain(parameters, output):
    """vo / vin for an incremental gain of A0 (1 - k vo^2), which is A0 (1 - k vo^2 / 3)"""
    # The block run fits k to dvo/dvin, while the virtual ground needs the ratio vo/vin, whose cubic term is a
    # third as large. Taken as the ratio, k put the OTA's third harmonic 9.5 dB too high.
    return parameters.ota_gain * np.maximum(1 - parameters.ota_gain_compression_per_v2 * output * output / 3, 1e-6)


def pair_compression(parameters, summing):
    """I / (gm vs) for an incremental gm of gm (1 - k vs^2), which is 1 - k vs^2 / 3"""
    return np.maximum(1 - parameters.ota_gm_compression_per_v2 * summing * summing / 3, 1e-6)


def virtual_ground(parameters, state, gain, source_p, conductance_p, source_n, conductance_n, summing=0.0, steps=2):
    """c vs = vo / A(vo) + 2 I / gm, with c the pair's compression at vs, vo = x - vs and 2 I = (ip - in) + Ch dx/dt.

    The linear solution is repeated with c taken at the last vs, starting from summing, the previous step's vs. Each
    repeat leaves about 2 k vs^2 / 3 of the error in c, under 2 % at 20 mV."""
    cf_p, cf_n, ch, gm = parameters.feedback_p_f, parameters.feedback_n_f, parameters.hold_f, parameters.ota_gm_s
    drive = conductance_p * source_p - conductance_n * source_n
    drive_slope = conductance_p * source_p / cf_p - conductance_n * source_n / cf_n
    load = 0.5 * (conductance_p + conductance_n)
    load_slope = 0.5 * (conductance_p / cf_p + conductance_n / cf_n)
    current = drive + ch * drive_slope
    current_load = load + ch * load_slope
    if parameters.ota_gm_compression_per_v2 == 0:
        steps = 1
    for _ in range(steps):
        compression = pair_compression(parameters, summing)
        summing = (state / gain + current / gm) / (compression + 1 / gain + current_load / gm)
    return summing


def integrator_slope(parameters, summing, source_p, conductance_p, source_n, conductance_n):
    """dx/dt = ip / Cf_p - in / Cf_n, x = vs + vo"""
    current_p = conductance_p * (source_p - 0.5 * summing)
    current_n = conductance_n * (source_n + 0.5 * summing)
    return current_p / parameters.feedback_p_f - current_n / parameters.feedback_n_f


def chip_charge(parameters, previous, chip, differential):
    """Q = q_rise(vd) at a -1 to +1 edge, q_fall(vd) at +1 to -1, delivered as SP minus SN, with
    q(v) = q0 + q1 v + q2 v^2 + q3 v^3 at the differential input of the edge; dx = Q/2 (1/Cf_p + 1/Cf_n)"""
    def polynomial(kind):
        name = f"chopper_charge_{kind}"
        terms = (getattr(parameters, f"{name}_c"), getattr(parameters, f"{name}_slope_c_per_v"),
                 getattr(parameters, f"{name}_curvature_c_per_v2"), getattr(parameters, f"{name}_cubic_c_per_v3"))
        return terms[0] + differential * (terms[1] + differential * (terms[2] + differential * terms[3]))

    charge = np.where((previous < 0) & (chip > 0), polynomial("rise"),
                      np.where((previous > 0) & (chip < 0), polynomial("fall"), 0.0))
    return 0.5 * charge * (1 / parameters.feedback_p_f + 1 / parameters.feedback_n_f)


def hold_lag(parameters, output, slope):
    """v = vo - Ch dvo/dt (Ron(vo/2) + Ron(-vo/2)) / 2, each bank side lagging its output by Ron(v) Ch"""
    # A bank gain read on DC windows already holds the linear lag there, bank_ron_ohm Ch / T or about 0.3 %, so
    # that much is counted twice at DC.
    ron = (parameters.bank_ron_ohm, parameters.bank_ron_slope_ohm_per_v, parameters.bank_ron_curvature_ohm_per_v2)
    lag = 0.5 * (switch_resistance(*ron, 0.5 * output) + switch_resistance(*ron, -0.5 * output))
    return output - parameters.hold_f * slope * lag


def bank_hold(parameters, value, bank):
    """held = G_bank v + p_bank"""
    gain = np.where(bank == 0, parameters.bank_a_gain, parameters.bank_b_gain)
    pedestal = np.where(bank == 0, parameters.bank_a_pedestal_v, parameters.bank_b_pedestal_v)
    return gain * value + pedestal


def window_memory(parameters, held):
    """h[n] = raw[n] + m h[n-1], along the last axis, which repeats (a frame or a coherent record)"""
    fraction = parameters.memory_fraction
    result = np.array(held, dtype=float)
    for _ in range(40):
        updated = held + fraction * np.roll(result, 1, axis=-1)
        if np.max(np.abs(updated - result), initial=0.0) <= 1e-15:
            return updated
        result = updated
    return result


def ktc_noise(parameters):
    """sigma^2 = kT/Cf_p + kT/Cf_n + 2kT/Ch + resistor_ota^2"""
    kt = BOLTZMANN * parameters.temperature_k
    dump = kt / parameters.feedback_p_f + kt / parameters.feedback_n_f
    hold = 2 * kt / parameters.hold_f
    return math.sqrt(dump + hold + parameters.resistor_ota_noise_v ** 2)


# WINDOWS
@dataclasses.dataclass
class Windows:
    """Rows of windows to integrate: chips (rows x 32), start time of each window (s), bank (0 A, 1 B), and the input
    as a sum of carriers, vd(t) = sum a cos(2 pi f t) + b sin(2 pi f t) (rows x carriers)."""
    chips: np.ndarray
    start: np.ndarray
    bank: np.ndarray
    frequency: np.ndarray
    cosine: np.ndarray
    sine: np.ndarray


def integrate(parameters, windows, points_per_chip=POINTS_PER_CHIP):
    """Held value of each window before the bank's gain, pedestal, memory and trim: the integrator output at the
    hold instant with the bank switch's tracking lag."""
    step = CHIP_S / points_per_chip
    steps = (WINDOW_CHIPS + 1) * points_per_chip  # one chip beyond the window for a late hold of bank B
    opening = WINDOW_S - parameters.integration_s
    closing = np.where(windows.bank == 0, WINDOW_S, WINDOW_S + parameters.hold_skew_s)
    rows = len(windows.start)
    omega = 2 * np.pi * windows.frequency

    def input_at(moment, span=0.0):
        # each carrier averaged over the span it stands for, so the linear part is exact on any grid
        phase = omega * (windows.start + moment)[:, None]
        average = np.sinc(windows.frequency * np.asarray(span).reshape(-1, 1))
        return np.sum(average * (windows.cosine * np.cos(phase) + windows.sine * np.sin(phase)), axis=1)

    def terms(moment, chip, state, summing, span=0.0):
        differential = input_at(moment, span)
        source_p, conductance_p = chopper_side(parameters, "p", chip, differential)
        source_n, conductance_n = chopper_side(parameters, "n", chip, differential)
        gain = ota_gain(parameters, state - summing)
        summing = virtual_ground(parameters, state, gain, source_p, conductance_p, source_n, conductance_n, summing)
        return summing, integrator_slope(parameters, summing, source_p, conductance_p, source_n, conductance_n)

    state = np.zeros(rows)
    summing = np.zeros(rows)
    for index in range(steps):
        low = index * step
        chip_index = min(index // points_per_chip, WINDOW_CHIPS - 1)
        chip = windows.chips[:, chip_index]
        if index % points_per_chip == 0 and 0 < index // points_per_chip < WINDOW_CHIPS and low >= opening - step / 2:
            state += chip_charge(parameters, windows.chips[:, chip_index - 1], chip, input_at(low))
        begin = max(low, opening)
        end = np.minimum(low + step, closing)
        span = np.clip(end - begin, 0, step)
        if not np.any(span > 0):
            continue
        summing, slope = terms(0.5 * (begin + np.maximum(end, begin)), chip, state, summing, span)
        state = state + span * slope

    # The output is read at each row's own hold instant, not at a grid point, because the summing-node term follows
    # the input: read half a step apart, banks A and B differed by a -52 dBc image at 245 MHz.
    last_chip = windows.chips[np.arange(rows), np.minimum((closing / CHIP_S).astype(int), WINDOW_CHIPS - 1)]
    summing, slope = terms(closing, last_chip, state, summing)

    # The bank tracks vo = x - vs, and vs follows the input current, so its slope is taken from the left of the hold
    # instant (one-sided, second order) to stay inside the last chip.
    interval = step / 4
    earlier = [terms(closing - count * interval, last_chip, state - count * interval * slope, summing)[0]
               for count in (1, 2)]
    summing_slope = (3 * summing - 4 * earlier[0] + earlier[1]) / (2 * interval)
    return hold_lag(parameters, state - summing, slope - summing_slope)


def held_values(parameters, windows, shape, trim_shift=0.0, noise=None, points_per_chip=POINTS_PER_CHIP):
    """Held values shaped so that the last axis is one repeating sequence of windows (memory runs along it)."""
    value = bank_hold(parameters, integrate(parameters, windows, points_per_chip), windows.bank).reshape(shape)
    if noise is not None:
        value = value + noise.normal(0.0, ktc_noise(parameters), size=value.shape)
    return window_memory(parameters, value) + trim_shift


# TRIM
def steady_windows(count, level=0.0, chip=1):
    """count windows of steady chips and a DC input, banks alternating from A."""
    return Windows(chips=np.full((count, WINDOW_CHIPS), chip), start=np.arange(count) * WINDOW_S,
                   bank=np.arange(count) % 2, frequency=np.zeros((count, 1)), cosine=np.full((count, 1), level),
                   sine=np.zeros((count, 1)))


def trim(parameters, points_per_chip=POINTS_PER_CHIP):
    """The search on the untrimmed zero-input offset (quad chips steady), mean of the two banks; returns the
    untrimmed held values of banks A and B, the search's result and the shift the code adds to every held value."""
    untrimmed = held_values(parameters, steady_windows(2), (2,), points_per_chip=points_per_chip)
    offset = float(np.mean(untrimmed))
    result = trim_search.search(offset, parameters.dac_step_v, parameters.comparator_offset_v)
    return untrimmed, result, result.residual - offset


def held_gain(parameters, trim_shift, points_per_chip=POINTS_PER_CHIP):
    """DC window gain at the function bench's probe level, +1 chips, both banks"""
    probe = 0.5 * FULL_SCALE_PEAK / 3.9
    plus = held_values(parameters, steady_windows(2, probe), (2,), trim_shift, points_per_chip=points_per_chip)
    minus = held_values(parameters, steady_windows(2, -probe), (2,), trim_shift, points_per_chip=points_per_chip)
    return float(np.mean(plus - minus) / (2 * probe))


# SFDR TEST
def sfdr_pattern():
    _, _, pattern = stimulus.choose_pattern(stimulus.lfsr_chips(2047))
    return np.array(pattern)


def tone_windows(amplitude, frequency=stimulus.TONE_HZ, pattern=None):
    pattern = sfdr_pattern() if pattern is None else pattern
    count = SETTLED_WINDOWS
    return Windows(chips=np.tile(pattern, (count, 1)), start=np.arange(count) * WINDOW_S, bank=np.arange(count) % 2,
                   frequency=np.full((count, 1), frequency), cosine=np.zeros((count, 1)),
                   sine=np.full((count, 1), amplitude))


def tone_record(parameters, amplitude, trim_shift, points_per_chip=POINTS_PER_CHIP):
    """32 held samples of the coherent tone through the fixed pattern, one path, settled (the record repeats), no
    noise, as the transistor bench runs"""
    return held_values(parameters, tone_windows(amplitude), (SETTLED_WINDOWS,), trim_shift,
                       points_per_chip=points_per_chip)


def tone_amplitude(parameters, trim_shift, points_per_chip=POINTS_PER_CHIP):
    """Differential input amplitude that holds the tone at -1 dBFS, by three rescalings from T/(R Cf)"""
    target = FULL_SCALE_PEAK * 10 ** (CARRIER_DBFS / 20)
    _, response, _ = stimulus.choose_pattern(stimulus.lfsr_chips(2047))
    resistor = 0.5 * (parameters.resistor_p_ohm + parameters.resistor_n_ohm)
    capacitor = 0.5 * (parameters.feedback_p_f + parameters.feedback_n_f)
    amplitude = target * resistor * capacitor / abs(response)
    for _ in range(3):
        magnitude, _ = measure.spectrum(tone_record(parameters, amplitude, trim_shift, points_per_chip))
        amplitude *= target / float(np.max(magnitude))
    return amplitude


def sfdr_figures(parameters, amplitude, trim_shift, points_per_chip=POINTS_PER_CHIP):
    """SFDR and the bin-15 (third harmonic) phasor of each nonlinearity alone and of all together"""
    record = tone_record(parameters, amplitude, trim_shift, points_per_chip)
    magnitude, _ = measure.spectrum(record)
    carrier = int(np.argmax(magnitude))
    third = measure.spur_bins(carrier, len(record))["h3_dbc"]
    result = measure.sfdr(record, harmonic_bin=third)
    figures = {"sfdr_db": result["sfdr_db"], "carrier_bin": float(carrier),
               "carrier_dbfs": 20 * math.log10(result["carrier_peak"] / FULL_SCALE_PEAK)}
    for name, index in measure.spur_bins(carrier, len(record)).items():
        figures[name] = 20 * math.log10(max(float(magnitude[index]), 1e-30) / result["carrier_peak"])

    cases = {"chopper": "chopper", "ota": "ota", "virtual_ground": "virtual_ground", "hold": "hold",
             "charge": "charge"}
    for name, keep in cases.items():
        alone = measure.sfdr(tone_record(linear_except(parameters, keep), amplitude, trim_shift, points_per_chip),
                             harmonic_bin=third)
        figures[f"h3_{name}_dbc"] = alone["spur_dbc"]
        figures[f"h3_{name}_deg"] = alone["spur_phase_deg"]
    figures["h3_all_dbc"] = result["spur_dbc"]
    figures["h3_all_deg"] = result["spur_phase_deg"]
    return figures


# FRAMES
def path_chips():
    """Each path's own 800-chip segment of one LFSR sequence, as (paths, windows, 32)"""
    sequence = np.array(stimulus.lfsr_chips(PATHS * SEGMENT_CHIPS))
    return sequence.reshape(PATHS, FRAME_WINDOWS, WINDOW_CHIPS)


def path_starts():
    late = np.isin(np.arange(PATHS), LATE_PATHS) * 0.5 * CHIP_S
    return late[:, None] + np.arange(FRAME_WINDOWS)[None, :] * WINDOW_S


def frame_windows(frequency, cosine, sine):
    """Every path and window of one frame for each row of carriers (inputs x carriers): rows ordered input, path,
    window."""
    inputs = len(frequency)
    per_input = PATHS * FRAME_WINDOWS
    return Windows(
        chips=np.tile(path_chips().reshape(per_input, WINDOW_CHIPS), (inputs, 1)),
        start=np.tile(path_starts().ravel(), inputs),
        bank=np.tile(np.tile(np.arange(FRAME_WINDOWS) % 2, PATHS), inputs),
        frequency=np.repeat(frequency, per_input, axis=0),
        cosine=np.repeat(cosine, per_input, axis=0),
        sine=np.repeat(sine, per_input, axis=0))


def carrier_frequencies():
    return GRID_HZ * np.arange(1, CARRIERS + 1)


def frame_held(parameters, frequency, cosine, sine, trim_shift, noise=None, points_per_chip=POINTS_PER_CHIP):
    """Held values of frames, (inputs, paths x windows)"""
    inputs = len(frequency)
    value = held_values(parameters, frame_windows(frequency, cosine, sine), (inputs, PATHS, FRAME_WINDOWS),
                        trim_shift, noise, points_per_chip)
    return value.reshape(inputs, PATHS * FRAME_WINDOWS)


def training_matrix(parameters, amplitude, trim_shift, points_per_chip=POINTS_PER_CHIP):
    """Columns: the held frame of each carrier alone at the frame's amplitude, in phase (a, cosine) for the first 100
    and in quadrature (b, sine) for the next 100, per volt, with the zero-input frame removed; no noise."""
    frequency = np.concatenate([carrier_frequencies(), carrier_frequencies(), [0.0]])[:, None]
    cosine = np.zeros_like(frequency)
    sine = np.zeros_like(frequency)
    cosine[:CARRIERS, 0] = amplitude
    sine[CARRIERS:2 * CARRIERS, 0] = amplitude
    held = frame_held(parameters, frequency, cosine, sine, trim_shift, points_per_chip=points_per_chip)
    return ((held[:-1] - held[-1]) / amplitude).T


def recover(matrix, held, bound):
    """Basis pursuit denoising: minimise |z|_1 subject to |A z - y|_inf <= bound, then least squares on the support."""
    rows, columns = matrix.shape
    cost = np.ones(2 * columns)
    split = np.hstack([matrix, -matrix])
    solution = linprog(cost, A_ub=np.vstack([split, -split]), b_ub=np.concatenate([held + bound, bound - held]),
                       bounds=(0, None), method="highs")
    if solution.status != 0:
        raise RuntimeError(f"linprog failed: {solution.message}")
    coefficients = solution.x[:columns] - solution.x[columns:]

    # Debias: the l1 cost shrinks every coefficient by about the bound, so the support is refitted in least squares.
    support = np.abs(coefficients) > SUPPORT_FRACTION * np.max(np.abs(coefficients), initial=0.0)
    if 0 < np.count_nonzero(support) < rows:
        refit = np.zeros(columns)
        refit[support] = np.linalg.lstsq(matrix[:, support], held, rcond=None)[0]
        return refit
    return coefficients


def frame_carriers(count, amplitude, frames=FRAMES, seed=FRAME_SEED, tone_hz=None):
    """Carrier rows of each frame: count carriers of equal amplitude, random sign and phase. Every frame carries one at
    500 MHz, in phase in even frames and in quadrature in odd ones; tone_hz puts a single carrier there instead."""
    generator = np.random.default_rng(seed)
    frequency = np.zeros((frames, count))
    cosine = np.zeros((frames, count))
    sine = np.zeros((frames, count))
    truth = np.zeros((frames, 2 * CARRIERS))
    for frame in range(frames):
        if tone_hz is not None:
            chosen = np.array([int(round(tone_hz / GRID_HZ))])
        else:
            others = generator.choice(CARRIERS - 1, size=count - 1, replace=False) + 1
            chosen = np.concatenate([[CARRIERS], others])
        phase = generator.uniform(0, 2 * np.pi, size=count)
        sign = generator.choice([-1.0, 1.0], size=count)
        if tone_hz is None:
            phase[0] = 0.0 if frame % 2 == 0 else -0.5 * np.pi
        for slot, number in enumerate(chosen):
            a = sign[slot] * amplitude * math.cos(phase[slot])
            b = -sign[slot] * amplitude * math.sin(phase[slot])
            frequency[frame, slot] = number * GRID_HZ
            cosine[frame, slot], sine[frame, slot] = a, b
            truth[frame, number - 1] += a
            truth[frame, CARRIERS + number - 1] += b
    return frequency, cosine, sine, truth


def sndr(parameters, matrix, amplitude, count, trim_shift, frames=FRAMES, tone_hz=None, noise=True,
         points_per_chip=POINTS_PER_CHIP):
    """Recovered-coefficient SNDR pooled over the frames: sum |z|^2 / sum |z_rec - z|^2"""
    frequency, cosine, sine, truth = frame_carriers(count, amplitude, frames, tone_hz=tone_hz)
    generator = np.random.default_rng(NOISE_SEED) if noise else None
    held = frame_held(parameters, frequency, cosine, sine, trim_shift, generator, points_per_chip)
    bound = RESIDUAL_SIGMAS * ktc_noise(parameters) if noise else 0.0
    recovered = np.array([recover(matrix, row, bound) for row in held])
    error = float(np.sum((recovered - truth) ** 2))
    signal = float(np.sum(truth ** 2))
    return 10 * math.log10(signal / max(error, 1e-300 * signal)), recovered, truth


# EVALUATION
def evaluate(parameters, frames=FRAMES, carriers=CARRIERS_PER_FRAME, points_per_chip=POINTS_PER_CHIP):
    start = time.process_time()
    untrimmed, trimmed, shift = trim(parameters, points_per_chip)
    amplitude = tone_amplitude(parameters, shift, points_per_chip)
    figures = sfdr_figures(parameters, amplitude, shift, points_per_chip)
    matrix = training_matrix(parameters, amplitude / carriers, shift, points_per_chip)
    sndr_db, _, _ = sndr(parameters, matrix, amplitude / carriers, carriers, shift, frames,
                         points_per_chip=points_per_chip)
    figures.update({
        "sndr_db": sndr_db,
        "held_gain": held_gain(parameters, shift, points_per_chip),
        "tone_amplitude_v": amplitude,
        "offset_untrimmed_v": float(np.mean(untrimmed)),
        "bank_difference_v": float(untrimmed[0] - untrimmed[1]),
        "trim_code": float(trimmed.code),
        "offset_trimmed_v": float(trimmed.residual),
        "noise_v": ktc_noise(parameters),
        "model_cpu_s": time.process_time() - start,
    })
    return {name: float(value) for name, value in figures.items()}


def sweep(parameters, frames=FRAMES, points_per_chip=POINTS_PER_CHIP):
    """SNDR against the number of carriers, 1 to 8, and single-carrier SNDR from 50 to 450 MHz; a failed point is
    kept as its error message"""
    _, _, shift = trim(parameters, points_per_chip)
    amplitude = tone_amplitude(parameters, shift, points_per_chip)
    rows = []
    matrices = {}
    for count in range(1, 9):
        try:
            matrices[count] = training_matrix(parameters, amplitude / count, shift, points_per_chip)
            figure, _, _ = sndr(parameters, matrices[count], amplitude / count, count, shift, frames,
                                points_per_chip=points_per_chip)
            rows.append((f"carriers {count}", f"{figure:.2f}"))
        except (RuntimeError, ValueError, np.linalg.LinAlgError) as error:
            rows.append((f"carriers {count}", f"failed: {error}"))
    for tone in SWEEP_TONES_HZ:
        try:
            figure, _, _ = sndr(parameters, matrices[1], amplitude, 1, shift, frames, tone_hz=tone,
                                points_per_chip=points_per_chip)
            rows.append((f"tone {tone / 1e6:.0f} MHz", f"{figure:.2f}"))
        except (KeyError, RuntimeError, ValueError, np.linalg.LinAlgError) as error:
            rows.append((f"tone {tone / 1e6:.0f} MHz", f"failed: {error}"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m digra.model", description="The DIGRA channel model.")
    parser.add_argument("action", choices=["run", "sweep"])
    parser.add_argument("parameters", type=Path)
    arguments = parser.parse_args(argv)
    try:
        parameters = Parameters.from_text(arguments.parameters.read_text())
    except (OSError, ValueError) as error:
        print(f"model: {arguments.parameters}: {error}", file=sys.stderr)
        return 2

    if arguments.action == "run":
        for name, value in evaluate(parameters).items():
            print(f"{name} = {value:.6g}")
        return 0

    rows = sweep(parameters)
    width = max(len(label) for label, _ in rows)
    print(f"{'Case':<{width}}  SNDR dB")
    for label, value in rows:
        print(f"{label:<{width}}  {value}")
    return 1 if any(value.startswith("failed") for _, value in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
