"""Block runs that measure the channel model's parameters at one corner."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from digra import measure
from digra.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")
FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|singular matrix|no such vector", re.I)
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)", re.I | re.M)


# RUNS
def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2"
    if not kit.is_dir():
        raise MeasureError(f"no kit at {kit}")
    return kit


def write_spiceinit(folder):
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = list(SPICEINIT)
    for name in OSDI:
        if not (osdi / name).is_file():
            raise MeasureError(f"no {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def absolute_includes(text, directory):
    """The deck's own includes, made absolute so that the deck runs from any folder."""
    return INCLUDE.sub(lambda match: match[1] + str((directory / match[2]).resolve()), text)


def run_deck(name, folder, header, netlist):
    """Writes folder/NAME.sp from benches/model/NAME.sp behind the corner's header and cells, runs it, and returns
    the log and the CPU seconds of the ngspice process."""
    source = DECKS / f"{name}.sp"
    title, _, body = source.read_text().partition("\n")
    stdcells = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    for path in (Path(header), Path(netlist), stdcells):
        if not path.is_file():
            raise MeasureError(f"no {path}")
    deck = "\n".join([title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
                      f".include {stdcells}", absolute_includes(body, DECKS)])
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise MeasureError(f"ngspice exited with {process.returncode} on {name}.sp; see {log}")
    errors = [line for line in text.split("\n") if re.match(r"\s*(Error|ERROR)\b", line) or FAILURE.search(line)]
    if errors:
        raise MeasureError(f"{name}.sp: {errors[0].strip()}")
    return text, cpu


def run_all(jobs, folder, header, netlist, workers=3):
    """Runs the named decks, at most workers at once; returns the logs and the CPU seconds of each."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_deck, name, folder, header, netlist) for name in jobs}
        results = {name: future.result() for name, future in futures.items()}
    return {name: text for name, (text, _) in results.items()}, {name: cpu for name, (_, cpu) in results.items()}


def table(folder, name, count):
    path = Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"no {path}")
    return measure.columns(path.read_text(), count)


# WAVEFORM HELPERS
def span(time, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points from {start:.4g} to {end:.4g} s")
    return inside


def charge(time, current, start, end):
    """Integral of a current from start to end, with the ends interpolated."""
    inside = span(time, start, end)
    edges = np.interp([start, end], time, current)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([edges[0]], current[inside], [edges[1]]))
    return float(np.trapezoid(values, points))


def mean(time, signal, start, end):
    return charge(time, signal, start, end) / (end - start)


def held_before_ramp(time, held, end, opening):
    """A held value that drifts with the next window's ramp, as the line through its samples from 4 to 26 ns after
    its window's end, taken where the ramp starts (the next window's dump opening)."""
    if time[0] > end + 4e-9 or time[-1] < end + 26e-9:
        raise MeasureError(f"the run does not cover {end + 4e-9:.4g} to {end + 26e-9:.4g} s")
    inside = span(time, end + 4e-9, end + 26e-9)
    slope, intercept = np.polyfit(time[inside], held[inside], 1)
    return float(slope * opening + intercept)


def crossing(time, signal, level, direction, start, end):
    """The first time in [start, end] at which signal crosses level, rising (direction 1) or falling (-1)."""
    inside = span(time, start, end)
    times, values = time[inside], signal[inside] - level
    for index in range(len(values) - 1):
        before, after = values[index], values[index + 1]
        if (direction > 0 and before < 0 <= after) or (direction < 0 and before > 0 >= after):
            return float(times[index] + before / (before - after) * (times[index + 1] - times[index]))
    raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level} from {start:.4g} to {end:.4g} s")


# FITS
RON_CEILING = 1e6  # ohm, 250 times R: a switch above it passes no signal worth modelling


def ron_points(drop, current):
    """Ron of each point; a switch whose current is too small or of the wrong sign reads RON_CEILING."""
    drop, current = np.asarray(drop, float), np.asarray(current, float)
    if drop.shape != current.shape or not np.all(np.isfinite(drop)) or not np.all(np.isfinite(current)):
        raise MeasureError("Ron needs finite drops and currents of one length")
    ron = np.full(drop.shape, RON_CEILING)
    passing = current * drop > 0
    ron[passing] = np.minimum(drop[passing] / current[passing], RON_CEILING)
    return ron


def fit_ron(level, drop, current):
    """ron, slope and curvature of Ron(v) = ron + slope v + curvature v^2 by least squares."""
    level = np.asarray(level, float)
    if len(level) < 4 or np.ptp(level) <= 0:
        raise MeasureError(f"a Ron fit needs four or more distinct levels, found {len(level)}")
    ron = ron_points(drop, current)
    # An open switch leaves its drain to float with the integrator, so its points scatter below the ceiling and a
    # parabola through them could turn negative. One point at the ceiling therefore reads the switch as open.
    if np.any(ron == RON_CEILING):
        return RON_CEILING, 0.0, 0.0
    curvature, slope, constant = np.polyfit(level, ron, 2)
    return float(constant), float(slope), float(curvature)


def line(x, y):
    """Gain and intercept of y = gain x + intercept by least squares."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or len(x) != len(y) or np.ptp(x) <= 0:
        raise MeasureError("a line needs two or more distinct points")
    gain, intercept = np.polyfit(x, y, 1)
    return float(gain), float(intercept)


def memory_fraction(after_plus, after_minus, plus, minus):
    """Share of the previous window's held value in a zero window: zero windows after +FS and -FS against those
    two held values."""
    if plus == minus:
        raise MeasureError("the +FS and -FS windows hold the same value")
    return (after_plus - after_minus) / (plus - minus)


def memory_readings(held):
    """The memory from +FS windows on bank A after +FS and after -FS (8 and 2, after 7 and 1 on bank B), as the
    function bench reads it, and from zero windows on bank B after +FS and -FS (3 and 5, after 2 and 4 on bank A).
    Each reading compares windows of one bank, so the banks' gains and pedestals cancel."""
    return {"memory_fraction": memory_fraction(held[8], held[2], held[7], held[1]),
            "memory_fraction_zero_windows": memory_fraction(held[3], held[5], held[2], held[4])}


def gain_compression(vin, vout, reach):
    """A0 and k of A(vo) = A0 (1 - k vo^2), fitted to dvo/dvin over |vo| <= reach, with a linear term for any
    asymmetry."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if len(vin) < 5 or np.any(np.diff(vin) <= 0):
        raise MeasureError("the sweep needs five or more rising input points")
    gain = np.gradient(vout, vin)
    inside = np.abs(vout) <= reach
    if np.count_nonzero(inside) < 5 or vout[inside].min() > -reach / 2 or vout[inside].max() < reach / 2:
        raise MeasureError(f"the output does not span +-{reach} V within the sweep")
    quadratic, linear, constant = np.polyfit(vout[inside], gain[inside], 2)
    return float(constant), float(-quadratic / constant)


def transconductance_compression(vin, current, reach):
    """gm and k of gm(v) = gm (1 - k v^2), fitted to dI/dv over |v| <= reach, with a linear term for any
    asymmetry. The returned gm keeps the sign of the current."""
    vin, current = np.asarray(vin, float), np.asarray(current, float)
    if len(vin) < 5 or len(vin) != len(current) or np.any(np.diff(vin) <= 0):
        raise MeasureError("the sweep needs five or more rising input points, each with a current")
    if not np.all(np.isfinite(current)):
        raise MeasureError("the sweep holds a current that is not finite")
    inside = np.abs(vin) <= reach
    if np.count_nonzero(inside) < 5 or vin[inside].min() > -reach / 2 or vin[inside].max() < reach / 2:
        raise MeasureError(f"the input does not span +-{reach} V")
    gm = np.gradient(current, vin)
    quadratic, linear, constant = np.polyfit(vin[inside], gm[inside], 2)
    if constant == 0:
        raise MeasureError("the OTA has no transconductance at zero input")
    return float(constant), float(-quadratic / constant)


def weighted_noise(frequency, density, window):
    """rms of a noise density (V/rtHz) weighted by 4 sin^2(pi f T), the held change over a window, with the weight
    replaced by its mean of 2 above 300 MHz, as in the noise bench."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a noise spectrum needs rising frequencies and finite densities")
    weight = np.where(frequency > 300e6, 2.0, 4 * np.sin(np.pi * frequency * window) ** 2)
    return float(math.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


def raw_ascii(text):
    """Vectors of an ngspice ASCII raw file of one real plot, by name."""
    header, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise MeasureError("the raw file has no Values section")
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.M)[1])
        points = int(re.search(r"^No\. Points:\s*(\d+)", header, re.M)[1])
    except TypeError:
        raise MeasureError("the raw file has no variable or point count")
    if "complex" in re.search(r"^Flags:(.*)$", header, re.M)[1]:
        raise MeasureError("the raw file holds complex vectors")
    # names may hold spaces (a resistor's "nr1_body thermal noise"), so the fields are split at tabs
    rows = [line.split("\t") for line in header.partition("Variables:")[2].split("\n") if line.strip()]
    names = [row[2].strip() for row in rows if len(row) >= 4 and row[1].strip().isdigit()]
    if len(names) != count:
        raise MeasureError(f"the raw file lists {len(names)} of {count} variables")
    fields = body.split()
    if len(fields) != points * (count + 1):
        raise MeasureError(f"the raw file holds {len(fields)} fields, not {points * (count + 1)}")
    try:
        values = np.array(fields, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise MeasureError(f"the raw file has a garbled number: {error}")
    return {name: values[:, index] for index, name in enumerate(names)}


def noise_totals(vectors):
    """Each device's total noise density: a vector whose name is another's plus '_' and a suffix is one of its
    components and is left out."""
    names = [name for name in vectors if name.startswith("onoise_n.")]
    return {name: vectors[name] for name in names if not any(other != name and name.startswith(other + "_") for other in names)}


# BLOCK RUNS
# The deck timing that the analyses below read, in seconds.
T0 = 2e-9
WINDOW = 32e-9
QUAD_FIRST, QUAD_STEP = 3e-9, 4.5e-9
QUAD_LEVELS = 6
QUAD_ZERO_EDGES = (4e-9, 7e-9, 10e-9, 13e-9)  # rise, fall, rise, fall in window 2, at zero input
QUAD_LEVEL_EDGES = (0.4e-9, 2.4e-9)  # rise and fall into each level of window 3
QUAD_EDGE_BEFORE, QUAD_EDGE_AFTER = 0.2e-9, 1.8e-9
QUAD_COLUMNS = 11
SETTLED = 1.5e-9  # each DC level is averaged over its last 1.5 ns, less 0.1 ns before the next step
WINDOW_CODE_STEPS = 16  # window 6 holds code 48 against 32
WINDOWS = 9
BANK_FIRST, BANK_STEP, BANK_LEVELS = 2e-9, 3e-9, 5
BANK_HOLD = 17.5e-9
FULL_SCALE_OUTPUT = 0.5  # differential OTA output over which the gain is fitted, 25 % beyond full scale
# The held OTA's output current clips near 30 mV of differential input (0.36 mA at tt), so gm is fitted only to
# just beyond the 13 to 17 mV that the summing nodes reach in the function and sfdr benches.
SUMMING_REACH = 20e-3


def level_means(time, signals, first, step, count, offset=0.0):
    """The mean of each signal over the settled end of each DC level."""
    ends = [offset + first + (index + 1) * step for index in range(count)]
    return [np.array([mean(time, signal, end - SETTLED, end - 0.1e-9) for end in ends]) for signal in signals]


def quad_parameters(time, columns):
    """Ron fits of the four switches from windows 0 (chips +1) and 1 (chips -1), and the charge per chip rise and
    fall against the input level from windows 2 and 3."""
    _, _, inp, inn, xp, xn, current_p, current_n = columns[:8]
    found = {}
    # q1 INP to XP and q2 INN to XN on the plus phase, q3 INP to XN and q4 INN to XP on the minus phase
    switches = {1: (0, inp, xp, current_p), 2: (0, inn, xn, current_n), 3: (1, inp, xn, current_n), 4: (1, inn, xp, current_p)}
    for number, (window, source, drain, current) in switches.items():
        offset = T0 + window * WINDOW
        positive, negative, mid, end, flow = level_means(time, [inp, inn, source, drain, current], QUAD_FIRST, QUAD_STEP,
                                                         QUAD_LEVELS, offset)
        level = mid - (positive + negative) / 2
        ron, slope, curvature = fit_ron(level, mid - end, flow)
        found[f"chopper_ron_q{number}_ohm"] = ron
        found[f"chopper_ron_slope_q{number}_ohm_per_v"] = slope
        found[f"chopper_ron_curvature_q{number}_ohm_per_v2"] = curvature

    levels, charges, kinds = edge_charges(time, columns)
    for kind in ("rise", "fall"):
        chosen = kinds == kind
        constant, slope, curvature, cubic, residual = fit_charge(levels[chosen], charges[chosen])
        found[f"chopper_charge_{kind}_c"] = constant
        found[f"chopper_charge_{kind}_slope_c_per_v"] = slope
        found[f"chopper_charge_{kind}_curvature_c_per_v2"] = curvature
        found[f"chopper_charge_{kind}_cubic_c_per_v3"] = cubic
        found[f"chopper_charge_{kind}_residual_c"] = residual
    return found


def edge_charges(time, columns):
    """Charge into the summing nodes (SP minus SN) at each chip edge of windows 2 and 3, beyond the conduction of
    the steady chips of windows 0 and 1; returns the level, the charge and the kind of each edge.

    Each side conducts (source - summing node) / Rt, with Rt the side's total resistance through the closed switch
    and R, read at the same level from the steady windows. The conduction changes phase at the edge's place in the
    model's frame, which ends each window at bank A's hold, so the logic edge is moved by the hold's delay."""
    if len(columns) != QUAD_COLUMNS:
        raise MeasureError(f"quad table has {len(columns)} vectors, not {QUAD_COLUMNS}")
    vdiff, _, inp, inn, _, _, current_p, current_n, sp, sn, bank_a_gate = columns
    for name, signal in (("level", vdiff), ("INP", inp), ("INN", inn), ("SP", sp), ("SN", sn), ("current", current_p),
                         ("current", current_n)):
        if not np.all(np.isfinite(signal)):
            raise MeasureError(f"the quad run holds a {name} that is not finite")

    # STEADY TOTAL RESISTANCE, PER SIDE, PHASE AND LEVEL
    sources = {("p", 1): inp, ("n", 1): inn, ("p", -1): inn, ("n", -1): inp}
    summing = {"p": sp, "n": sn}
    currents = {"p": current_p, "n": current_n}
    total = {}
    for (side, phase), source in sources.items():
        offset = T0 + (0 if phase > 0 else WINDOW)
        across, flow = level_means(time, [source - summing[side], currents[side]], QUAD_FIRST, QUAD_STEP, QUAD_LEVELS,
                                   offset)
        if np.any(np.abs(flow) < 1e-7):
            raise MeasureError(f"side {side} passes under 0.1 uA at a steady level; no resistance can be read")
        total[side, phase] = across / flow
        if np.any(total[side, phase] <= 0):
            raise MeasureError(f"side {side} reads a negative total resistance")

    # EDGES
    window_end = T0 + 3 * WINDOW
    delay = crossing(time, bank_a_gate, 0.5, -1, window_end - 1e-9, window_end + 3e-9) - window_end
    edges = [(T0 + 2 * WINDOW + edge, "rise" if index % 2 == 0 else "fall", None)
             for index, edge in enumerate(QUAD_ZERO_EDGES)]
    for level in range(QUAD_LEVELS):
        start = T0 + 3 * WINDOW + QUAD_FIRST + level * QUAD_STEP
        edges += [(start + QUAD_LEVEL_EDGES[0], "rise", level), (start + QUAD_LEVEL_EDGES[1], "fall", level)]

    levels, charges, kinds = [], [], []
    for logic, kind, level in edges:
        begin, end, boundary = logic - QUAD_EDGE_BEFORE, logic + QUAD_EDGE_AFTER, logic + delay
        if not begin < boundary < end:
            raise MeasureError(f"bank A holds {delay:.3g} s after the window's end, beyond an edge's span")
        old, new = (-1, 1) if kind == "rise" else (1, -1)
        difference = 0.0
        for side, sign in (("p", 1.0), ("n", -1.0)):
            if level is None:
                # At zero input the sides conduct only their offsets, so the mean over the smallest levels serves.
                before = float(np.mean(total[side, old][-2:]))
                after = float(np.mean(total[side, new][-2:]))
            else:
                before, after = float(total[side, old][level]), float(total[side, new][level])
            conduction = (charge(time, (sources[side, old] - summing[side]) / before, begin, boundary)
                          + charge(time, (sources[side, new] - summing[side]) / after, boundary, end))
            difference += sign * (charge(time, currents[side], begin, end) - conduction)
        levels.append(float(np.interp(logic, time, vdiff)))
        charges.append(difference)
        kinds.append(kind)
    return np.array(levels), np.array(charges), np.array(kinds)


def fit_charge(level, charge_per_edge):
    """q0, q1, q2 and q3 of q(v) = q0 + q1 v + q2 v^2 + q3 v^3 by least squares, and the rms residual."""
    level, charge_per_edge = np.asarray(level, float), np.asarray(charge_per_edge, float)
    if level.shape != charge_per_edge.shape or not np.all(np.isfinite(level)) or not np.all(np.isfinite(charge_per_edge)):
        raise MeasureError("a charge fit needs finite levels and charges of one length")
    if len(np.unique(np.round(level, 6))) < 5:
        raise MeasureError(f"a charge fit needs five or more distinct levels, found {len(np.unique(np.round(level, 6)))}")
    cubic, curvature, slope, constant = np.polyfit(level, charge_per_edge, 3)
    residual = charge_per_edge - np.polyval([cubic, curvature, slope, constant], level)
    return float(constant), float(slope), float(curvature), float(cubic), float(np.sqrt(np.mean(residual ** 2)))


def window_parameters(time, columns, level):
    """Held gain, banks, memory, DAC step, integration time, hold skew, summing nodes and R and Cf in the circuit.

    Windows 0 to 8 carry 0 -FS +FS 0 -FS 0 0 +FS +FS; even windows end on bank A, odd ones on bank B, and window 6
    holds 16 code steps more than the others. Window 0, the first after the operating point, is not read.
    """
    held_a, held_b, out_diff, sum_diff, outp, outn, sp, sn, xp, xn, current_p, current_n, gate_a, gate_b, dump_gate, \
        dump_level = columns
    if not level > 0:
        raise MeasureError(f"the full-scale level {level} is not positive")
    holds, held, output, opens, edges = {}, {}, {}, {}, {}
    for window in range(1, WINDOWS):
        end = T0 + (window + 1) * WINDOW
        gate = gate_a if window % 2 == 0 else gate_b
        edges[window] = crossing(time, dump_level, 0, 1, end - 1e-9, end + 1e-9)
        holds[window] = crossing(time, gate, 0.5, -1, end - 1e-9, end + 3e-9)
        opens[window] = crossing(time, dump_gate, 0.5, -1, end - WINDOW, end - WINDOW + 4e-9)
        output[window] = float(np.interp(holds[window], time, out_diff))
        held[window] = mean(time, held_a if window % 2 == 0 else held_b, end + 20e-9, end + 26e-9)

    # A held bank follows the other bank's ramp by about 0.4 mV over 16 ns. Windows 2 and 4 are read while zero
    # windows follow, but window 7 ramps while window 6 is read, which raised bank A's pedestal by 0.17 mV and moved
    # the model's SFDR by 4 dB at tt. Window 6 is therefore read where window 7's ramp starts.
    held[6] = held_before_ramp(time, held_a, T0 + 7 * WINDOW, opens[7])
    found = {
        "held_gain_blocks": (held[2] - held[4]) / (2 * level),
        **memory_readings(held),
        "integration_s": holds[2] - opens[2],
        "hold_skew_s": (holds[3] - edges[3]) - (holds[2] - edges[2]),
    }
    found["bank_a_gain"], found["bank_a_pedestal_v"] = line([output[index] for index in (2, 4, 6)],
                                                            [held[index] for index in (2, 4, 6)])
    found["bank_b_gain"], found["bank_b_pedestal_v"] = line([output[index] for index in (1, 3, 5)],
                                                            [held[index] for index in (1, 3, 5)])
    # Windows 3 and 5 follow +FS and -FS, so their mean output carries no memory. This is the step in the window in
    # which the code changes.
    found["dac_step_v"] = found["bank_a_gain"] * (output[6] - (output[3] + output[5]) / 2) / WINDOW_CODE_STEPS

    # RAMP OF THE +FS AND -FS WINDOWS
    def ramp(window, signal):
        start = T0 + window * WINDOW
        return mean(time, signal, start + 4e-9, start + 31e-9)

    def swing(window, current, plate_in, plate_out):
        across = plate_in - plate_out
        return (charge(time, current, opens[window], holds[window]),
                float(np.interp(holds[window], time, across) - np.interp(opens[window], time, across)))

    differential = current_p - current_n
    found["ota_gm_s"] = (ramp(2, differential) - ramp(4, differential)) / (ramp(2, sum_diff) - ramp(4, sum_diff))
    for side, current, near, far, plate_in, plate_out in (("p", current_p, xp, sp, sp, outn), ("n", current_n, xn, sn, sn, outp)):
        found[f"resistor_{side}_ohm"] = (ramp(2, near - far) - ramp(4, near - far)) / (ramp(2, current) - ramp(4, current))
        (charge_plus, across_plus), (charge_minus, across_minus) = (swing(window, current, plate_in, plate_out) for window in (2, 4))
        found[f"feedback_{side}_f"] = (charge_plus - charge_minus) / (across_plus - across_minus)
    return found


def bank_parameters(time, columns, output_cm, sink=50e-6):
    """Ron fit of the bank A switches from both sides' DC levels with a sink of 50 uA on each plate, and one bank
    side's capacitance from the ramp of its plate under the sink after the hold."""
    outp, outn, holdp, holdn, _ = columns
    outp_level, outn_level, holdp_level, holdn_level = level_means(time, [outp, outn, holdp, holdn], BANK_FIRST, BANK_STEP,
                                                                   BANK_LEVELS)
    level = np.concatenate((outp_level - output_cm, outn_level - output_cm))
    drop = np.concatenate((outp_level - holdp_level, outn_level - holdn_level))
    ron, slope, curvature = fit_ron(level, drop, np.full(drop.shape, sink))
    capacitance = []
    for plate in (holdp, holdn):
        inside = span(time, BANK_HOLD + 0.5e-9, BANK_HOLD + 1.8e-9)
        rate = np.polyfit(time[inside], plate[inside], 1)[0]
        if not rate < 0:
            raise MeasureError(f"the held plate does not fall under the sink (rate {rate:.4g} V/s)")
        capacitance.append(-sink / rate)
    return {"bank_ron_ohm": ron, "bank_ron_slope_ohm_per_v": slope, "bank_ron_curvature_ohm_per_v2": curvature,
            "hold_f": float(np.mean(capacitance))}


def comparator_offset(found):
    return (measure.bisected(found, "offset_a") + measure.bisected(found, "offset_b")) / 2


NOISE_TERMS = ("onoise_n.xint.xota.", "onoise_n.xint.xnetwork.xrp.nr1", "onoise_n.xint.xnetwork.xrn.nr1")


def resistor_ota_noise(vectors, window=31e-9):
    """Held-output rms of the input resistors and every OTA device."""
    totals = noise_totals(vectors)
    chosen = [name for name in totals if name.startswith(NOISE_TERMS)]
    if not any(name.startswith(NOISE_TERMS[0]) for name in chosen) or sum(name in totals for name in NOISE_TERMS[1:]) != 2:
        raise MeasureError("the noise run lacks the OTA's or an input resistor's terms")
    if "frequency" not in vectors:
        raise MeasureError("the noise run has no frequency vector")
    density = np.sqrt(sum(totals[name] ** 2 for name in chosen))
    return weighted_noise(vectors["frequency"], density, window)
