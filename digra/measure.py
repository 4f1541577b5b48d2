"""Figures computed from what the channel benches print."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from digra.channel import CARRIER_DBFS, CHIP_S, FULL_SCALE_PEAK, WINDOW_S

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*(?:$|\s)")
CPU = re.compile(rf"^Total analysis time \(seconds\) = ({NUMBER})", re.M)


class MeasureError(ValueError):
    pass


def values_and_failures(text):
    """Every 'name = number' line of an ngspice log (a name printed twice keeps its last value), and the names of the
    measures that ngspice reports as failed."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    failed = re.findall(r"(?im)^\s*\.?meas\w*\s+\w+\s+(\w+).*failed", text) + re.findall(r"(?im)^(\w+)\s*=\s*failed", text)
    return found, [name.lower() for name in failed]


def values(text):
    """values_and_failures, where any failed measure is an error."""
    found, failed = values_and_failures(text)
    if failed:
        raise MeasureError(f"measures failed: {', '.join(failed)}")
    return found


def series(found, prefix):
    """held_0, held_1, ... in order; a gap or an empty series is an error."""
    indexed = {int(name[len(prefix) + 1:]): value for name, value in found.items() if re.fullmatch(rf"{prefix}_\d+", name)}
    if not indexed:
        raise MeasureError(f"no {prefix}_N values")
    if sorted(indexed) != list(range(len(indexed))):
        raise MeasureError(f"{prefix} series has gaps: {sorted(indexed)}")
    return np.array([indexed[index] for index in range(len(indexed))])


def cpu_seconds(text):
    """ngspice prints its running total at each rusage and again at the end of a batch run, so the largest is the total."""
    times = [float(value) for value in CPU.findall(text)]
    if not times:
        raise MeasureError("no 'Total analysis time' line: the deck must end with 'rusage all'")
    return max(times)


def elapsed_seconds(text):
    """Run time of a deck that loops over several analyses, from the 'Total elapsed time' line that ends the run."""
    times = [float(value) for value in re.findall(rf"^Total elapsed time \(seconds\) = ({NUMBER})", text, re.M)]
    if not times:
        raise MeasureError("no 'Total elapsed time' line: the deck must end with 'rusage all'")
    return max(times)


def spectrum(samples):
    """One-sided magnitude and phase of a coherent record, DC bin dropped, scaled so a full-scale sine reads its peak."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8 or not np.all(np.isfinite(samples)):
        raise MeasureError("a spectrum needs at least 8 finite samples")
    bins = np.fft.rfft(samples) * 2 / len(samples)
    bins[0] = 0
    if len(samples) % 2 == 0:
        bins[-1] /= 2
    return np.abs(bins), np.angle(bins, deg=True)


def sfdr(samples, harmonic_bin=None):
    """SFDR in dB against the largest other bin, and the chosen bin's level (dBc) and phase relative to the carrier."""
    magnitude, phase = spectrum(samples)
    carrier = int(np.argmax(magnitude))
    if magnitude[carrier] <= 0:
        raise MeasureError("the record has no carrier")
    others = np.delete(magnitude[1:], carrier - 1)
    spur = max(float(np.max(others)), 1e-30 * magnitude[carrier])
    result = {"sfdr_db": 20 * math.log10(magnitude[carrier] / spur), "carrier_bin": carrier,
              "carrier_peak": float(magnitude[carrier])}
    if harmonic_bin is not None:
        level = max(float(magnitude[harmonic_bin]), 1e-30 * magnitude[carrier])
        result["spur_dbc"] = 20 * math.log10(level / magnitude[carrier])
        result["spur_phase_deg"] = float((phase[harmonic_bin] - 3 * phase[carrier] + 180) % 360 - 180)
    return result


def periods(start, end, period):
    if not period > 0 or end < start:
        raise MeasureError(f"no period count from {start} to {end} at {period}")
    return (end - start) / period


def worst_magnitude(*figures):
    if not figures:
        raise MeasureError("no figures to choose from")
    return max(abs(value) for value in figures)


def columns(text, count):
    """time and count vectors from wrdata, which writes a time column before every vector."""
    rows = [line.split() for line in text.split("\n") if line.strip()]
    if not rows or any(len(row) != 2 * count for row in rows):
        raise MeasureError(f"wrdata table does not hold {count} vectors")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"wrdata table has a garbled number: {error}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def crossings(time, signal, direction=0):
    """Times at which a logic signal crosses half way between its rails; direction 1 rising, -1 falling, 0 both."""
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low <= 0:
        return []
    level = (low + high) / 2
    above = signal > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        if direction and rising != (direction > 0):
            continue
        share = (level - signal[index]) / (signal[index + 1] - signal[index])
        found.append(float(time[index] + share * (time[index + 1] - time[index])))
    return found


def settle_margins(changes, deadlines):
    """For each deadline, the time from the last change before it (and after the previous deadline) to the deadline."""
    margins, previous = [], -math.inf
    for deadline in deadlines:
        inside = [time for time in changes if previous < time <= deadline]
        if inside:
            margins.append(deadline - max(inside))
        previous = deadline
    return margins


# POST SCRIPTS
CARRIER_TOLERANCE_DB = 0.2


def folded(bin_index, count=32):
    """The bin of the one-sided spectrum where a component at bin_index of a count-point record appears."""
    bin_index %= count
    return count - bin_index if bin_index > count // 2 else bin_index


def spur_bins(carrier_bin, count=32):
    """Second and third harmonics of the carrier, and its image at fs/2 - f from banks A and B, as folded bins."""
    return {"h2_dbc": folded(2 * carrier_bin, count), "h3_dbc": folded(3 * carrier_bin, count),
            "image_dbc": folded(count // 2 - carrier_bin, count)}


def post_sfdr(folder):
    text = log(folder)
    found = values(text)
    held = series(found, "held")
    magnitude, _ = spectrum(held)
    carrier = int(np.argmax(magnitude))
    bins = spur_bins(carrier, len(held))
    result = sfdr(held, harmonic_bin=bins["h3_dbc"])
    carrier_dbfs = 20 * math.log10(result["carrier_peak"] / FULL_SCALE_PEAK)
    if abs(carrier_dbfs - CARRIER_DBFS) > CARRIER_TOLERANCE_DB:
        raise MeasureError(f"the carrier is held at {carrier_dbfs:.2f} dBFS, not {CARRIER_DBFS:g} dBFS")
    ramps = [found[f"ramp_{side}_{index}"] for index in range(4) for side in ("max", "min")]
    return {
        "sfdr_db": result["sfdr_db"],
        "carrier_bin": result["carrier_bin"],
        "carrier_dbfs": carrier_dbfs,
        **{name: 20 * math.log10(max(magnitude[index], 1e-30) / result["carrier_peak"]) for name, index in bins.items()},
        "h3_phase_deg": result["spur_phase_deg"],
        "summing_ramp_mv": 1e3 * worst_magnitude(*ramps),
        "cpu_s": cpu_seconds(text),
    }


# Margins of the chip-0 sequence at one BANK edge, in ns, and the difference of the two banks' hold instants.
CHIP0_MARGINS = {
    "clear_margin_ns": lambda found: 1e9 * (found["clear_on"] - found["hold_b"]),
    "join_margin_ns": lambda found: 1e9 * (found["track_on"] - found["clear_off"]),
    "release_margin_ns": lambda found: 1e9 * (found["release"] - found["track_on"]),
    "open_margin_ns": lambda found: 1e9 * (found["dump_open"] - found["release"]),
    "chip1_margin_ns": lambda found: 1e9 * (found["chip_1"] - found["dump_open"]),
    "hold_skew_ps": lambda found: 1e12 * abs((found["hold_a"] - found["edge_13"]) - (found["hold_b"] - found["edge_14"])),
}


def held_swing(held):
    """Peak-to-peak swing reached on both sides: twice the smaller of the +FS peak and the -FS peak.

    The held windows are +FS +FS 0 -FS +FS 0. The lowest of the three +FS windows is the positive peak, and the -FS
    window, negated, the negative one, so a channel that holds only one sign reaches no swing.
    """
    if len(held) != 6:
        raise MeasureError(f"function expects six held windows, found {len(held)}")
    return 2 * min(min(held[0], held[1], held[4]), -held[3])


SOURCE_OHMS = 50  # RF source resistance of each input pin in the channel benches
SWITCH_ON_V = 0.45  # gate above the pin at which a quad switch counts as conducting


def span_integral(time, signal, start, stop):
    """Integral of a sampled signal from start to stop, with both ends interpolated."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the span {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, signal), grid))


def phase_non_overlaps(time, plus, minus):
    """At each chip edge, the time from the falling phase crossing half its swing to the other phase rising."""
    edges = [(moment, "plus") for moment in crossings(time, plus, -1)] + [(moment, "minus") for moment in crossings(time, minus, -1)]
    rises = {"plus": crossings(time, minus, 1), "minus": crossings(time, plus, 1)}
    gaps = []
    for fall, name in sorted(edges):
        after = [rise for rise in rises[name] if rise > fall - 0.5e-9]
        if not after or after[0] > fall + 0.5e-9:
            raise MeasureError(f"no opposite phase edge within 0.5 ns of the fall at {fall:.4g} s")
        gaps.append(after[0] - fall)
    if not gaps:
        raise MeasureError("the chopper phases never switched in the burst")
    return gaps


def both_on_time(time, pin, first_gate, second_gate):
    """Time for which both quad switches of one pin are on, each gate SWITCH_ON_V above the pin."""
    both = ((first_gate - pin) > SWITCH_ON_V) & ((second_gate - pin) > SWITCH_ON_V)
    steps = np.diff(time)
    return float(np.sum(steps[both[:-1] & both[1:]]))


def chopping_burst(time, vectors, burst_start, burst_stop, baseline_start):
    """Charge each pin gives per chip edge, the deepest pin excursion, and the chopper's non-overlap in a burst of
    chip edges at zero input, against a span of the same length with steady chips.

    vectors: INP drive, INP, INN drive, INN, PHP, PHM, GQ1, GQ2, GQ3, GQ4.
    """
    if len(vectors) != 10:
        raise MeasureError(f"the pin table holds {len(vectors)} vectors, not 10")
    inp_drive, inp, inn_drive, inn, plus, minus, gq1, gq2, gq3, gq4 = vectors
    length = burst_stop - burst_start
    baseline_stop = baseline_start + length
    if not length > 0 or baseline_stop > burst_start:
        raise MeasureError("the baseline must be a span of steady chips ahead of the burst")
    burst = (time >= burst_start) & (time <= burst_stop)
    edges = len(crossings(time[burst], plus[burst]))
    if edges == 0 or edges != len(crossings(time[burst], minus[burst])):
        raise MeasureError(f"the chopper phases switched unequally in the burst ({edges} PHP edges)")
    charges, dips = [], []
    for drive, pin in ((inp_drive, inp), (inn_drive, inn)):
        current = (drive - pin) / SOURCE_OHMS
        extra = span_integral(time, current, burst_start, burst_stop) - span_integral(time, current, baseline_start, baseline_stop)
        charges.append(extra / edges)
        steady = span_integral(time, pin - drive, baseline_start, baseline_stop) / length
        dips.append(float(np.max(np.abs((pin - drive)[burst] - steady))))
    gaps = phase_non_overlaps(time[burst], plus[burst], minus[burst])
    overlap = max(both_on_time(time[burst], inp[burst], gq1[burst], gq3[burst]),
                  both_on_time(time[burst], inn[burst], gq2[burst], gq4[burst]))
    return {
        "pin_charge_fc": 1e15 * worst_magnitude(*charges),
        "pin_charge_inp_fc": 1e15 * charges[0],
        "pin_charge_inn_fc": 1e15 * charges[1],
        "pin_dip_mv": 1e3 * max(dips),
        "chip_edges": edges,
        "non_overlap_min_ps": 1e12 * min(gaps),
        "non_overlap_max_ps": 1e12 * max(gaps),
        "gate_overlap_ps": 1e12 * overlap / edges,
    }


def post_function(folder):
    """Swing, calibration time, one-window memory, dump residual, summing-node error, chip-0 margins, and the pins
    and chopper phases through the chopping burst.

    In a broken channel some measures fail (DONE never rises, the dump never opens). A figure that needs a failed
    measure is left out, with its name on stderr, so a row on it has no value and fails, and unmeasured_figures
    counts them; a figure whose measure is neither printed nor reported failed is an error.
    """
    text = log(folder)
    found, failed = values_and_failures(text)

    def held():
        lost = [name for name in failed if re.fullmatch(r"held_\d+", name)]
        if lost:
            raise KeyError(lost[0])
        return series(found, "held")

    def gain():
        probe = found["probe_level"]
        if not probe > 0:
            raise MeasureError(f"the gain probe level {probe} is not positive")
        return (found["probe_held_plus"] - found["probe_held_minus"]) / (2 * probe)

    def ramp():
        return 1e3 * worst_magnitude(*[found[f"ramp_{side}_{index}"] for index in range(4) for side in ("max", "min")])

    rules = {
        "held_vppd": lambda: held_swing(held()),
        "cal_periods": lambda: periods(found["t_release"], found["t_done"], WINDOW_S),
        "held_gain": gain,
        "memory_mv": lambda: 1e3 * abs(held()[4] - held()[1]),
        "dump_residual_mv": lambda: 1e3 * abs(found["residual_after_fs"] - found["residual_after_zero"]),
        "bank_at_open_mv": lambda: 1e3 * abs(found["bank_at_open"]),
        "summing_ramp_mv": ramp,
        **{name: (lambda rule=rule: rule(found)) for name, rule in CHIP0_MARGINS.items()},
        "cpu_s": lambda: cpu_seconds(text),
    }
    figures, missing = {}, []
    pins = Path(folder) / "function_pins.txt"
    if not pins.is_file():
        raise MeasureError(f"no {pins}")
    time, vectors = columns(pins.read_text(), 10)
    try:
        figures.update(chopping_burst(time, vectors, found["burst_start"], found["burst_stop"], found["baseline_start"]))
    except MeasureError as error:
        # A channel whose quad does not chop leaves the burst figures out; unmeasured_figures counts them.
        missing.append(f"chopping burst ({error})")
    for name, rule in rules.items():
        try:
            figures[name] = rule()
        except KeyError as error:
            if error.args[0] not in failed:
                raise
            missing.append(f"{name} (needs {error.args[0]})")
    if missing:
        print("not measured, as a measure failed: " + ", ".join(missing), file=sys.stderr)
    figures["unmeasured_figures"] = len(missing)
    return figures


def trim_offsets(found):
    """Offsets from held_0, a window in reset, and held_1 and held_2, the two clean windows after calibration."""
    held = series(found, "held")
    if len(held) != 3:
        raise MeasureError(f"expected the reset window and two clean windows, found {len(held)}")
    return {
        "offset_mv": 1e3 * worst_magnitude(held[1], held[2]),
        "offset_untrimmed_mv": 1e3 * abs(held[0]),
        "bank_difference_mv": 1e3 * (held[1] - held[2]),
    }


def chip_terms(found):
    """Offsets after trim on each bank and with each chip stream, and the differences that the quad's charge makes.

    held_1 (bank A) and held_2 (bank B) hold the two clean windows of LFSR chips, steady_a and steady_b two windows of
    steady chips, and pattern_a and pattern_b two windows of the sfdr pattern.
    """
    held = series(found, "held")
    if len(held) != 3:
        raise MeasureError(f"expected the reset window and two clean windows, found {len(held)}")
    lfsr = {"a": held[1], "b": held[2]}
    steady = {"a": found["steady_a"], "b": found["steady_b"]}
    pattern = {"a": found["pattern_a"], "b": found["pattern_b"]}

    def mean(pair):
        return (pair["a"] + pair["b"]) / 2

    return {
        "offset_a_mv": 1e3 * lfsr["a"],
        "offset_b_mv": 1e3 * lfsr["b"],
        "offset_steady_mv": 1e3 * worst_magnitude(*steady.values()),
        "offset_pattern_mv": 1e3 * worst_magnitude(*pattern.values()),
        "lfsr_steady_mv": 1e3 * (mean(lfsr) - mean(steady)),
        "pattern_steady_mv": 1e3 * (mean(pattern) - mean(steady)),
    }


INTEGRATION_CHIPS = 31  # chips 1 to 31 of a window reach the held sample


def window_starts(time, dump):
    """The start of each window, at each rising edge of DUMP."""
    starts = crossings(time, dump, 1)
    if len(starts) < 2:
        raise MeasureError(f"found {len(starts)} DUMP rises, too few for a window")
    return starts


def window_mean(time, signal, start, end, first_chip=2):
    """Mean of a signal over chips first_chip to 31 of the window from start to end."""
    chip = (end - start) / 32
    return span_integral(time, signal, start + first_chip * chip, end) / (end - start - first_chip * chip)


def window_slope(time, signal, start, end, first_chip=2, last_chip=15):
    """Least-squares slope of a signal over chips first_chip to last_chip of a window, before GATE lets the DAC in."""
    chip = (end - start) / 32
    inside = (time >= start + first_chip * chip) & (time < start + (last_chip + 1) * chip)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"too few points for a slope in the window at {start:.4g} s")
    # The simulator's points crowd at chip edges, so the fit runs on an even grid that weights each instant alike.
    grid = np.linspace(start + first_chip * chip, start + (last_chip + 1) * chip, 20 * (last_chip + 1 - first_chip) + 1)
    return float(np.polyfit(grid, np.interp(grid, time, signal), 1)[0])


NODE_VECTORS = ("dump", "done", "bank", "rst_n", "held_a", "held_b", "x_diff", "out_diff")  # trim_nodes.txt
HELD_READ_S = 4e-9  # a held value is read this long before the end of the window that holds it


def done_window(starts, time, done, windows_after):
    """Index of the window in which DONE first rises; it must follow a whole calibration window and leave
    windows_after whole windows before the end of the record."""
    rises = crossings(time, done, 1)
    if not rises:
        raise MeasureError("DONE never rose")
    index = max((number for number, start in enumerate(starts) if start <= rises[0]), default=-1)
    if index < 1 or index + windows_after + 1 >= len(starts):
        raise MeasureError(f"DONE rose in window {index} of {len(starts) - 1} whole windows, too near an end of the record")
    return index


def calibration_terms(time, nodes, windows_after=2):
    """XP-XN and the integrator's slope in the last whole calibration window and in the windows after DONE's window.

    DONE rises within a window that is partly calibration; the window before it is the last one integrated wholly
    with CAL high, and the windows_after that follow DONE's window run with chips at the trimmed code. Returns the
    calibration window's (mean XP-XN, slope) and a list of the same for each later window.
    """
    starts = window_starts(time, nodes["dump"])
    first = done_window(starts, time, nodes["done"], windows_after)

    def terms(index):
        start, end = starts[index], starts[index + 1]
        return window_mean(time, nodes["x_diff"], start, end), window_slope(time, nodes["out_diff"], start, end)

    return terms(first - 1), [terms(first + 1 + offset) for offset in range(windows_after)]


def held_after_done(time, nodes, windows_after=2):
    """The held samples of the windows_after windows that follow DONE's window, each read on the bank that tracked
    it (BANK high while bank A tracks), HELD_READ_S before the end of the next window."""
    starts = window_starts(time, nodes["dump"])
    first = done_window(starts, time, nodes["done"], windows_after)
    held = []
    for index in range(first + 1, first + 1 + windows_after):
        length = starts[index + 1] - starts[index]
        moment = starts[index + 1] + length - HELD_READ_S
        if moment > time[-1]:
            raise MeasureError(f"the record ends before the sample of window {index} is read")
        bank = "held_a" if level_at(time, nodes["bank"], starts[index] + length / 2) else "held_b"
        held.append(float(np.interp(moment, time, nodes[bank])))
    return held


def calibration_figures(calibration, operation, name="clean"):
    """Figures that compare the last calibration window with windows of operation (mean over those windows)."""
    x_cal, slope_cal = calibration
    x_run = float(np.mean([x for x, _ in operation]))
    slope_run = float(np.mean([slope for _, slope in operation]))
    return {
        "xdiff_cal_mv": 1e3 * x_cal,
        f"xdiff_{name}_mv": 1e3 * x_run,
        "slope_cal_mv_ns": 1e-6 * slope_cal,
        f"slope_{name}_mv_ns": 1e-6 * slope_run,
        f"cal_{name}_mv": 1e3 * (slope_run - slope_cal) * INTEGRATION_CHIPS * CHIP_S,
    }


def trim_nodes(folder):
    data = Path(folder) / "trim_nodes.txt"
    if not data.is_file():
        raise MeasureError(f"no {data}")
    time, vectors = columns(data.read_text(), len(NODE_VECTORS))
    return time, dict(zip(NODE_VECTORS, vectors))


def search_decisions(time, strobe, ready, decision, comparator_in, done, count=6):
    """Input and DEC of each decision of the search, the last count READY rises before DONE rises.

    The input is the comparator input at the strobe before each READY rise, and DEC is read at that READY rise.
    """
    done_rises = crossings(time, done, 1)
    if not done_rises:
        raise MeasureError("DONE never rose")
    readies = [moment for moment in crossings(time, ready, 1) if moment < done_rises[0]][-count:]
    strobes = crossings(time, strobe, 1)
    if len(readies) != count:
        raise MeasureError(f"a search has {count} decisions, found {len(readies)} READY rises before DONE")
    found = []
    for moment in readies:
        before = [edge for edge in strobes if edge < moment]
        if not before:
            raise MeasureError(f"no strobe before the READY rise at {moment:.4g} s")
        found.append((float(np.interp(before[-1], time, comparator_in)), level_at(time, decision, moment)))
    return found


def threshold_bounds(decisions):
    """Bounds on the comparator threshold: DEC high means the input lies above it. A bound is None when every
    decision went the same way."""
    lower = [value for value, high in decisions if not high]
    upper = [value for value, high in decisions if high]
    return (max(lower) if lower else None), (min(upper) if upper else None)


def final_code(bits, supply):
    """The code at the end of a run from the six bit waveforms, bit 0 first."""
    if len(bits) != 6 or not supply > 0:
        raise MeasureError("a trim code needs six bits and a supply level")
    ends = [float(bit[-1]) for bit in bits]
    if any(abs(end / supply - 0.5) < 0.4 for end in ends):
        raise MeasureError(f"trim bits end at {ends}, not at logic levels of {supply} V")
    return int(sum(1 << index for index, end in enumerate(ends) if end > supply / 2))


def search_release(time, nodes):
    """The last rise of RST_N ahead of DONE's first rise, where the search that DONE ends begins."""
    releases = crossings(time, nodes["rst_n"], 1)
    done = crossings(time, nodes["done"], 1)
    if not releases or not done or releases[-1] > done[0]:
        raise MeasureError("no release of RST_N ahead of DONE")
    return releases[-1], done[0]


def post_trim(folder):
    """Calibration from the fastest release: offsets before and after trim, the code, and the search's timing."""
    text = log(folder)
    found = values(text)
    offsets = trim_offsets(found)
    data = Path(folder) / "trim_logic.txt"
    if not data.is_file():
        raise MeasureError(f"no {data}")
    time, (*bits, gate, decision, ready, strobe, comparator_in, done) = columns(data.read_text(), 12)
    node_time, nodes = trim_nodes(folder)
    # RST_N low sets the code asynchronously, so only the search's changes, after the release, count against GATE.
    release, _ = search_release(node_time, nodes)
    changes = sorted(edge for bit in bits for edge in crossings(time, bit) if edge > release)
    gate_rises = crossings(time, gate, 1)
    margins = settle_margins(changes, gate_rises)
    lead_times = settle_margins(crossings(time, decision), crossings(time, ready, 1))
    if not margins:
        raise MeasureError("the trim code never changed before a GATE edge")
    figures = {
        **offsets,
        "trim_code": final_code(bits, float(np.max(gate))),
        "trim_margin_ns": 1e9 * min(margins),
        "cpu_s": cpu_seconds(text),
    }
    if lead_times:
        figures["dec_ready_lead_ns"] = 1e9 * min(lead_times)
    lower, upper = threshold_bounds(search_decisions(time, strobe, ready, decision, comparator_in, done))
    if lower is not None and upper is not None:
        figures["search_threshold_mv"] = 1e3 * (lower + upper) / 2
        figures["search_bracket_mv"] = 1e3 * (upper - lower)
    # The deck reads held_1 and held_2 at fixed times, which hold only if DONE came in the window the deck expects.
    clean = held_after_done(node_time, nodes)
    if max(abs(clean[0] - found["held_1"]), abs(clean[1] - found["held_2"])) > 50e-6:
        raise MeasureError(f"the clean windows after DONE hold {clean}, not the deck's held_1 and held_2")
    calibration, operation = calibration_terms(node_time, nodes)
    figures.update(calibration_figures(calibration, operation))
    return figures


def post_trim_chips(folder):
    """post_trim, and the offsets after trim with LFSR chips, steady chips and the sfdr pattern (trim_chips.sp), with
    XP-XN and the slope in the two windows of steady chips against the last calibration window."""
    calibration, later = calibration_terms(*trim_nodes(folder), windows_after=6)
    return {**post_trim(folder), **chip_terms(values(log(folder))),
            **calibration_figures(calibration, later[2:4], "steady"),
            **calibration_figures(calibration, later[4:6], "pattern")}


def post_trim_case(folder):
    """A trim run whose release, pulses or carriers move DONE: the offset after trim on the two windows after DONE's
    window, the time from the last release of RST_N to DONE, the code, and the calibration terms."""
    text = log(folder)
    values(text)
    node_time, nodes = trim_nodes(folder)
    held = held_after_done(node_time, nodes)
    release, done = search_release(node_time, nodes)
    data = Path(folder) / "trim_logic.txt"
    if not data.is_file():
        raise MeasureError(f"no {data}")
    time, (*bits, gate, _, _, _, _, _) = columns(data.read_text(), 12)
    return {
        "offset_mv": 1e3 * worst_magnitude(*held),
        "offset_first_mv": 1e3 * held[0],
        "offset_second_mv": 1e3 * held[1],
        "cal_periods": periods(release, done, WINDOW_S),
        "trim_code": final_code(bits, float(np.max(gate))),
        **calibration_figures(*calibration_terms(node_time, nodes)),
        "cpu_s": cpu_seconds(text),
    }


def trim_code(found):
    """The 6-bit trim code from trim_bit_0 (LSB) to trim_bit_5, each read against half of supply_voltage."""
    bits = series(found, "trim_bit")
    if len(bits) != 6:
        raise MeasureError(f"a trim code has six bits, found {len(bits)}")
    supply = found["supply_voltage"]
    if not supply > 0 or np.any(np.abs(bits / supply - 0.5) < 0.4):
        raise MeasureError(f"trim bits {list(bits)} are not logic levels of a {supply} V supply")
    return int(sum(1 << index for index, bit in enumerate(bits) if bit > supply / 2))


def post_startup_cal(folder):
    """Calibration from power-up: offsets of the reset window and the two clean windows, and the code that was stored."""
    text = log(folder)
    found = values(text)
    return {
        **trim_offsets(found),
        "cal_periods": periods(found["t_release"], found["t_done"], WINDOW_S),
        "trim_code": trim_code(found),
        "cpu_s": cpu_seconds(text),
    }


def post_power(folder):
    """Power drawn from the supply source, whose current ngspice counts as negative when the source delivers it."""
    text = log(folder)
    found = values(text)
    return {"power_mw": -1e3 * found["supply_current"] * found["supply_voltage"], "cpu_s": cpu_seconds(text)}


# BLOCK BENCHES
COMPARATOR_EXPECTED = (0, 1, 1, 0)  # DEC after each strobe of the sequence run
BISECTION_STEPS = 12


def level_at(time, signal, moment):
    """A logic signal at one instant, as 0 or 1 against half way between its rails."""
    low, high = float(np.min(signal)), float(np.max(signal))
    return int(np.interp(moment, time, signal) > (low + high) / 2)


def comparator_sequence(time, strobe, decision, ready, expected=COMPARATOR_EXPECTED):
    """Wrong decisions, the slowest DEC change after the strobe, and the least lead of DEC over READY."""
    rises, falls = crossings(time, strobe, 1), crossings(time, strobe, -1)
    if len(rises) != len(expected) or len(falls) < len(expected) or falls[0] < rises[0]:
        raise MeasureError(f"expected {len(expected)} strobes, found {len(rises)} rising and {len(falls)} falling")
    changes = crossings(time, decision)
    wrong, delays = 0, []
    for rise, fall, want in zip(rises, falls, expected):
        wrong += level_at(time, decision, fall) != want
        inside = [moment for moment in changes if rise < moment <= fall]
        if inside:
            delays.append(inside[0] - rise)
    if not delays:
        raise MeasureError("DEC never changed during a strobe")
    leads = settle_margins(changes, crossings(time, ready, 1))
    if not leads:
        raise MeasureError("READY never followed a DEC change")
    return wrong, max(delays), min(leads)


def bisected(found, name):
    """An offset found by bisection over plus and minus offset_range; one that reached an end was not found."""
    value, reach = found[name], found["offset_range"]
    if not reach > 0 or abs(value) >= reach * (1 - 2 / 2 ** BISECTION_STEPS):
        raise MeasureError(f"{name} = {value} is at the end of the bisection range {reach}")
    return value


def post_comparator(folder):
    text = log(folder)
    found = values(text)
    offset_a, offset_b = bisected(found, "offset_a"), bisected(found, "offset_b")
    data = Path(folder) / "comparator_sequence.txt"
    if not data.is_file():
        raise MeasureError(f"no {data}")
    time, (strobe, decision, ready) = columns(data.read_text(), 3)
    wrong, delay, lead = comparator_sequence(time, strobe, decision, ready)
    return {
        "offset_mv": 1e3 * (offset_a + offset_b) / 2,
        "offset_a_mv": 1e3 * offset_a,
        "offset_b_mv": 1e3 * offset_b,
        "offset_magnitude_mv": 1e3 * worst_magnitude(offset_a, offset_b),
        "wrong_decisions": wrong,
        "decision_ns": 1e9 * delay,
        "dec_ready_lead_ns": 1e9 * lead,
        "cpu_s": elapsed_seconds(text),
    }


DAC_CODES = 64
DAC_WINDOWS = 4  # GATE pulses of the settling run


def dac_linearity(codes, positive, negative):
    """Step size, worst DNL and INL in steps, and the largest common-mode current, from the currents at every code."""
    codes = np.asarray(codes)
    if len(codes) != DAC_CODES or np.any(np.abs(codes - np.arange(DAC_CODES)) > 1e-6):
        raise MeasureError(f"expected codes 0 to {DAC_CODES - 1}, found {len(codes)} values")
    difference = np.asarray(positive) - np.asarray(negative)
    step = (difference[-1] - difference[0]) / (DAC_CODES - 1)
    if not step > 0:
        raise MeasureError(f"the differential current does not rise with the code (step {step})")
    line = difference[0] + step * np.arange(DAC_CODES)
    return {
        "step": step,
        "dnl": float(np.max(np.abs(np.diff(difference) / step - 1))),
        "inl": float(np.max(np.abs(difference - line)) / step),
        "common_mode": float(np.max(np.abs(np.asarray(positive) + np.asarray(negative)))),
    }


def settling_times(time, gate, current, band, guard=0.5e-9, average=1e-9):
    """For each GATE pulse, the time from the rising edge until the current stays within band of its final value.

    The final value is the mean over the last average seconds before guard ahead of the falling edge, since the
    falling edge starts to move the current before GATE crosses half supply.
    """
    rises, falls = crossings(time, gate, 1), crossings(time, gate, -1)
    falls = [fall for fall in falls if fall > rises[0]] if rises else []
    if not rises or len(falls) < len(rises):
        raise MeasureError(f"found {len(rises)} GATE rises and {len(falls)} falls after them")
    times = []
    for rise, fall in zip(rises, falls):
        end = fall - guard
        tail = (time >= end - average) & (time <= end)
        if end - average <= rise or np.count_nonzero(tail) < 2:
            raise MeasureError(f"the GATE pulse at {rise:.4g} s is too short to settle")
        final = float(np.trapezoid(current[tail], time[tail]) / (time[tail][-1] - time[tail][0]))
        inside = (time > rise) & (time <= end)
        outside = time[inside][np.abs(current[inside] - final) > band]
        times.append(float(outside[-1] - rise) if len(outside) else 0.0)
    return times


def post_dac(folder):
    text = log(folder)
    codes_file, settling_file = Path(folder) / "dac_codes.txt", Path(folder) / "dac_settling.txt"
    for path in (codes_file, settling_file):
        if not path.is_file():
            raise MeasureError(f"no {path}")
    codes, (positive, negative) = columns(codes_file.read_text(), 2)
    linearity = dac_linearity(codes, positive, negative)
    time, (gate, positive, negative) = columns(settling_file.read_text(), 3)
    times = settling_times(time, gate, positive - negative, linearity["step"] / 4)
    if len(times) != DAC_WINDOWS:
        raise MeasureError(f"expected {DAC_WINDOWS} GATE pulses, found {len(times)}")
    return {
        "dnl_lsb": linearity["dnl"],
        "inl_lsb": linearity["inl"],
        "step_na": 1e9 * linearity["step"],
        "common_mode_na": 1e9 * linearity["common_mode"],
        "settling_ns": 1e9 * max(times),
        "cpu_s": elapsed_seconds(text),
    }



BOOTSTRAP_RUNS = 5  # input levels of the bootstrap bench, one transient each
EDGE_GUARD = 0.2e-9  # each edge's charge window opens this long before the CLK crossing
MOS_MODEL = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
PASSIVES = {"cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil"}
TERMINAL_PAIRS = (("drain", "gate", 0, 1), ("gate", "source", 1, 2), ("drain", "source", 0, 2))


def spice_statements(text):
    """Lines of a SPICE netlist in lower case, continuations joined and comments removed."""
    statements = []
    for raw in text.split("\n"):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not statements:
                raise MeasureError("a netlist starts with a continuation line")
            statements[-1] += " " + line.lstrip()[1:]
        else:
            statements.append(line.strip())
    return [statement.lower() for statement in statements]


def spice_tokens(statement):
    """Whitespace-separated tokens of a statement, keeping braces and quotes whole."""
    tokens = re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{}']+)+", statement)
    if "".join(tokens).count("{") != "".join(tokens).count("}"):
        raise MeasureError(f"unbalanced braces in: {statement}")
    return tokens


def netlist(text):
    """Subcircuits (ports and statements) and top-level statements of a netlist; .control blocks are left out."""
    subcircuits, top, current, in_control = {}, [], None, False
    for statement in spice_statements(text):
        tokens = spice_tokens(statement)
        keyword = tokens[0]
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"nested .subckt {tokens[1]}")
            current = tokens[1]
            subcircuits[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif current is not None:
            subcircuits[current][1].append(tokens)
        else:
            top.append(tokens)
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return subcircuits, top


def mos_devices(top, subcircuits):
    """Every MOS device below the top level as (path, (drain, gate, source, bulk)) with ngspice's node names."""
    devices = []

    def walk(statements, path, nodes):
        for tokens in statements:
            if not tokens[0].startswith("x"):
                continue
            names = [token for token in tokens[1:] if "=" not in token]
            if len(names) < 2:
                raise MeasureError(f"instance {tokens[0]} has no model")
            model, pins = names[-1], [nodes(node) for node in names[:-1]]
            name = f"{path}.{tokens[0]}" if path else tokens[0]
            if MOS_MODEL.match(model):
                if len(pins) != 4:
                    raise MeasureError(f"MOS {name} has {len(pins)} terminals")
                devices.append((name, tuple(pins)))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(pins):
                    raise MeasureError(f"instance {name} of {model} has {len(pins)} of {len(ports)} ports")
                mapping = dict(zip(ports, pins))
                walk(body, name, lambda node, mapping=mapping, name=name: mapping.get(node, f"{name}.{node}"))
            elif model not in PASSIVES:
                raise MeasureError(f"instance {name} of unknown {model}")

    walk(top, "", lambda node: node)
    return devices


def named_columns(text):
    """Vectors of a wrdata table written with wr_vecnames and wr_singlescale, by name."""
    lines = [line for line in text.split("\n") if line.strip()]
    if len(lines) < 3:
        raise MeasureError("wrdata table has no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        table = np.array([line.split() for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise MeasureError(f"wrdata table is garbled: {error}")
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise MeasureError(f"wrdata table does not hold {len(names)} finite columns")
    return {name: table[:, index] for index, name in enumerate(names)}


def terminal_stress(devices, vectors):
    """The largest drain-gate, gate-source or drain-source voltage of any device, with the device and the pair."""
    worst = (-1.0, "", "")
    for name, pins in devices:
        waves = []
        for node in pins[:3]:
            if node == "0":
                waves.append(0.0)
            elif f"v({node})" in vectors:
                waves.append(vectors[f"v({node})"])
            else:
                raise MeasureError(f"no waveform of node {node} of {name}")
        for first, second, a, b in TERMINAL_PAIRS:
            value = float(np.max(np.abs(np.asarray(waves[a]) - np.asarray(waves[b]))))
            if value > worst[0]:
                worst = (value, name, f"{first}-{second}")
    if worst[0] < 0:
        raise MeasureError("no MOS device to check")
    return worst


def clock_edges(time, clock, supply):
    """The last rising CLK edge and the falling edge after it, each at half the supply."""
    level = float(np.median(supply)) / 2
    above = clock > level
    rises = [index for index in np.nonzero(~above[:-1] & above[1:])[0]]
    if not rises:
        raise MeasureError("CLK never rises")
    falls = [index for index in np.nonzero(above[:-1] & ~above[1:])[0] if index > rises[-1]]
    if not falls:
        raise MeasureError("CLK does not fall after its last rise")

    def at(index):
        share = (level - clock[index]) / (clock[index + 1] - clock[index])
        return float(time[index] + share * (time[index + 1] - time[index]))

    return at(rises[-1]), at(falls[0])


def window_charge(time, current, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples from {start:.4g} to {end:.4g} s")
    return float(np.trapezoid(current[inside], time[inside]))


def rise_time(time, gate, level, rise, fall):
    """From the CLK rise to the last crossing of GATE up through level before the CLK fall; GATE must end above it."""
    inside = (time > rise) & (time < fall)
    above = gate[inside] > level
    if not np.any(above) or not above[-1]:
        raise MeasureError(f"GATE does not stay above {level:.3f} V before CLK falls")
    times, values = time[inside], gate[inside]
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    if not len(crossings):
        return 0.0
    index = crossings[-1]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(times[index] + share * (times[index + 1] - times[index]) - rise)


def bootstrap_edges(vectors, side, load):
    """Charge from the input source net of the load's current, switch gate charge and rise for one bootstrap."""
    time, supply = vectors["time"], vectors["v(vdd)"]
    clock, pin, gate = vectors[f"v(clk_{side})"], vectors[f"v(pin_{side})"], vectors[f"v(gate_{side})"]
    rise, fall = clock_edges(time, clock, supply)
    if fall - rise < 1e-9 or time[-1] - fall < 1e-9:
        raise MeasureError("the read cycle leaves less than 1 ns after an edge")
    # ngspice counts a source's current as negative when the source delivers it
    given = -vectors[f"i(vsource_{side})"] - vectors[f"i({load})"]
    gate_current = vectors[f"i(vgate_{side})"]
    windows = {"on": (rise - EDGE_GUARD, fall - EDGE_GUARD), "off": (fall - EDGE_GUARD, float(time[-1]))}
    on_level = float(np.mean(pin[(time > fall - 0.5e-9) & (time < fall - 0.1e-9)]))
    vdd = float(np.median(supply))
    result = {"rise": rise_time(time, gate, on_level + 0.9 * vdd, rise, fall), "level": on_level}
    for edge, (start, end) in windows.items():
        charge = window_charge(time, given, start, end)
        gate_charge = abs(window_charge(time, gate_current, start, end))
        if not gate_charge > 0:
            raise MeasureError(f"no switch gate charge at the {edge} edge")
        result[f"q_{edge}"], result[f"qg_{edge}"] = charge, gate_charge
        result[f"ratio_{edge}"] = abs(charge) / gate_charge
    return result


def post_bootstrap(folder):
    """Charge from the input per edge against the switch gate charge, GATE rise and terminal pairs, chopper and bank."""
    folder = Path(folder)
    text = log(folder)
    found = values(text)
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise MeasureError(f"no {folder / name}")
    subcircuits, _ = netlist((folder / "cells.spice").read_text())
    own, top = netlist((folder / "run.sp").read_text())
    devices = mos_devices(top, {**subcircuits, **own})
    figures, stress = {}, (-1.0, "", "")
    worst = {"chopper": [], "bank": []}
    for run in range(BOOTSTRAP_RUNS):
        data = folder / f"bootstrap_{run}.txt"
        if not data.is_file():
            raise MeasureError(f"no {data}")
        vectors = named_columns(data.read_text())
        stress = max(stress, terminal_stress(devices, vectors))
        for prefix, load in (("chopper", "vsum"), ("bank", "vhold")):
            edge = bootstrap_edges(vectors, prefix, load)
            level = found[f"{prefix}_level_{run}"]
            if abs(edge["level"] - level) > 0.02:
                raise MeasureError(f"{prefix} input at {edge['level']:.3f} V, not the run's {level} V")
            figures[f"{prefix}_q_on_fc_{run}"] = 1e15 * edge["q_on"]
            figures[f"{prefix}_q_off_fc_{run}"] = 1e15 * edge["q_off"]
            figures[f"{prefix}_gate_fc_{run}"] = 1e15 * edge["qg_on"]
            figures[f"{prefix}_rise_ps_{run}"] = 1e12 * edge["rise"]
            worst[prefix].append((max(edge["ratio_on"], edge["ratio_off"]), edge["rise"]))
    figures.update({
        "charge_ratio": max(ratio for ratio, _ in worst["chopper"]),
        "rise_ps": 1e12 * max(rise for _, rise in worst["chopper"]),
        "bank_charge_ratio": max(ratio for ratio, _ in worst["bank"]),
        "bank_rise_ps": 1e12 * max(rise for _, rise in worst["bank"]),
        "stress_v": stress[0],
        "cpu_s": elapsed_seconds(text),
    })
    print(f"largest terminal pair: {stress[2]} of {stress[1]}")
    return figures

def log(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"no run log at {path}")
    return path.read_text(errors="replace")


def post_cpu(folder):
    """CPU time of a transient block bench whose figures the deck prints itself."""
    return {"cpu_s": cpu_seconds(log(folder))}


POSTS = {"cpu": post_cpu, "sfdr": post_sfdr, "function": post_function, "trim": post_trim, "trim_chips": post_trim_chips,
         "trim_case": post_trim_case, "power": post_power, "startup_cal": post_startup_cal, "comparator": post_comparator,
         "dac": post_dac, "bootstrap": post_bootstrap}


def main(argv):
    if len(argv) != 3 or argv[1] not in POSTS:
        raise SystemExit(f"usage: python3 -m digra.measure {{{'|'.join(POSTS)}}} RUN_FOLDER")
    try:
        figures = POSTS[argv[1]](argv[2])
    except MeasureError as error:
        raise SystemExit(f"measure: {error}")
    except KeyError as error:
        raise SystemExit(f"measure: the log has no figure {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
