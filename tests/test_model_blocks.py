import math
from pathlib import Path

import numpy as np
import pytest

from digra import measure, model_blocks
from digra.measure import MeasureError

CASES = Path(__file__).parent / "cases"
R = 4000.0


# RON FIT
def ron_curve(level, ron=40.0, slope=25.0, curvature=120.0):
    return ron + slope * level + curvature * level ** 2


def test_ron_fit_recovers_a_known_curve():
    level = np.array([-0.2, -0.1, -0.05, 0.05, 0.1, 0.2])
    current = level / R + 1e-6
    drop = current * ron_curve(level)
    assert model_blocks.fit_ron(level, drop, current) == pytest.approx((40.0, 25.0, 120.0), rel=1e-9)


def test_ron_fit_keeps_the_sign_of_the_slope():
    level = np.array([-0.2, -0.1, -0.05, 0.05, 0.1, 0.2])
    current = level / R
    drop = current * ron_curve(level, slope=-25.0)
    ron, slope, curvature = model_blocks.fit_ron(level, drop, current)
    assert slope == pytest.approx(-25.0, rel=1e-9)
    assert ron == pytest.approx(40.0, rel=1e-9)


def test_ron_of_an_open_switch_is_large_and_finite():
    level = np.array([-0.2, -0.1, -0.05, 0.05, 0.1, 0.2])
    drop = level
    current = np.array([1e-12, -2e-12, 0.0, 3e-13, -1e-12, 2e-12])
    assert model_blocks.fit_ron(level, drop, current) == (model_blocks.RON_CEILING, 0.0, 0.0)


def test_ron_of_a_switch_open_at_some_levels_reads_open():
    level = np.array([0.2, -0.2, 0.1, -0.1, 0.05, -0.05])
    drop = np.array([0.21, -0.31, 0.074, -0.088, 0.070, -0.032])
    current = np.array([-1.3e-6, -6.2e-8, 1.06e-6, 5.4e-8, 8.8e-8, -7.8e-8])
    assert model_blocks.fit_ron(level, drop, current) == (model_blocks.RON_CEILING, 0.0, 0.0)


def test_ron_fit_rejects_too_few_levels_and_nan():
    with pytest.raises(MeasureError):
        model_blocks.fit_ron([0.1, 0.1, 0.1, 0.1], [1e-3] * 4, [1e-5] * 4)
    with pytest.raises(MeasureError):
        model_blocks.fit_ron([-0.2, -0.1, 0.1, 0.2], [1e-3, math.nan, 1e-3, 1e-3], [1e-5] * 4)


# CHARGE
def test_charge_of_a_known_pulse_between_grid_points():
    time = np.linspace(0, 10e-9, 1001)
    current = 2e-6 + 50e-6 * np.exp(-0.5 * ((time - 4e-9) / 0.2e-9) ** 2)
    area = 50e-6 * 0.2e-9 * math.sqrt(2 * math.pi)
    assert model_blocks.charge(time, current, 2.0037e-9, 7.0011e-9) == pytest.approx(area + 2e-6 * 4.9974e-9, rel=1e-4)


RISE = (3e-15, 2e-15, -4e-15, 6e-15)  # q0 C, q1 C/V, q2 C/V^2, q3 C/V^3
FALL = (-1e-15, -2.5e-15, 1e-15, -3e-15)
HOLD_DELAY = 0.155e-9  # midway between samples, where the trapezoids put a step that falls between them


def total_resistance(side, phase, level):
    """Rt of a side through its closed switch and R, which follows the level"""
    plus, minus = {"p": (30.0, 33.0), "n": (31.0, 32.0)}[side]
    return R + np.where(phase > 0, plus, minus) + 8.0 * level


def bank_gate(time, delay):
    """Bank A's gate, falling through 0.5 V at the window's end and the delay"""
    boundary = model_blocks.T0 + 3 * model_blocks.WINDOW + delay
    return np.clip(0.5 - (time - boundary) * 1.2 / 20e-12, 0.0, 1.2)


def quad_case(rise=RISE, fall=FALL, offset=0.4e-6):
    """quad.txt as the deck would write it: known switches, steady resistances, summing nodes that wander with the
    integrator, and edge charges that follow known cubics of the level."""
    time = np.arange(0, 130e-9, 10e-12)
    step, first, window = model_blocks.QUAD_STEP, model_blocks.QUAD_FIRST, model_blocks.WINDOW
    levels = (0.4, -0.4, 0.2, -0.2, 0.1, -0.1)
    vdiff = np.zeros_like(time)
    for number in (0, 1, 3):
        for index, value in enumerate(levels):
            start = model_blocks.T0 + number * window + first + index * step
            vdiff[(time >= start) & (time < start + step)] = value
    common = 0.35
    inp, inn = common + vdiff / 2, common - vdiff / 2

    # CHIPS, SWITCHING AT THE BOUNDARY OF THE MODEL'S FRAME
    edges = [(model_blocks.T0 + 2 * window + edge, index % 2 == 0) for index, edge in enumerate(model_blocks.QUAD_ZERO_EDGES)]
    for index in range(len(levels)):
        start = model_blocks.T0 + 3 * window + first + index * step
        edges += [(start + model_blocks.QUAD_LEVEL_EDGES[0], True), (start + model_blocks.QUAD_LEVEL_EDGES[1], False)]
    phase = np.where(time < model_blocks.T0 + window, 1, -1)
    for logic, rising in edges:
        phase = np.where(time >= logic + HOLD_DELAY, 1 if rising else -1, phase)

    # a common-mode and differential wander of the summing nodes, as the integrator's state moves them
    sp = 0.35 + 0.05 * np.sin(time / 7e-9) + 0.01 * np.sin(time / 3e-9)
    sn = 0.35 + 0.05 * np.sin(time / 7e-9) - 0.01 * np.sin(time / 3e-9)
    source_p, source_n = np.where(phase > 0, inp, inn), np.where(phase > 0, inn, inp)
    current_p = (source_p - sp) / total_resistance("p", phase, vdiff)
    current_n = (source_n - sn) / total_resistance("n", phase, vdiff)
    curves = {1: (30.0, 7.0, 2.0), 2: (31.0, -6.0, 1.0), 3: (32.0, 5.0, -3.0), 4: (33.0, 4.0, 0.5)}
    xp = np.where(phase > 0, inp - current_p * ron_curve(inp - common, *curves[1]), inn - current_p * ron_curve(inn - common, *curves[4]))
    xn = np.where(phase > 0, inn - current_n * ron_curve(inn - common, *curves[2]), inp - current_n * ron_curve(inp - common, *curves[3]))
    # an offset current in windows 2 and 3 alone, which the summing nodes' conduction does not carry
    current_n = current_n - offset * (time >= model_blocks.T0 + 2 * window)
    for logic, rising in edges:
        level = float(np.interp(logic, time, vdiff))
        area = np.polyval((rise if rising else fall)[::-1], level)
        middle = logic + 0.7e-9
        current_p = current_p + area / (0.15e-9 * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((time - middle) / 0.15e-9) ** 2)
    gate = bank_gate(time, HOLD_DELAY)
    return time, [vdiff, phase, inp, inn, xp, xn, current_p, current_n, sp, sn, gate], curves


def test_quad_switches_follow_their_curves():
    time, columns, curves = quad_case(offset=0.0)
    found = model_blocks.quad_parameters(time, columns)
    for number, (ron, slope, curvature) in curves.items():
        assert found[f"chopper_ron_q{number}_ohm"] == pytest.approx(ron, rel=1e-6)
        assert found[f"chopper_ron_slope_q{number}_ohm_per_v"] == pytest.approx(slope, rel=1e-5)
        assert found[f"chopper_ron_curvature_q{number}_ohm_per_v2"] == pytest.approx(curvature, rel=1e-4)


@pytest.mark.parametrize("rise, fall", [(RISE, FALL), (FALL, RISE)])
def test_quad_charges_follow_the_level(rise, fall):
    time, columns, _ = quad_case(rise, fall, offset=0.0)
    found = model_blocks.quad_parameters(time, columns)
    for kind, terms in (("rise", rise), ("fall", fall)):
        names = ("c", "slope_c_per_v", "curvature_c_per_v2", "cubic_c_per_v3")
        for name, value in zip(names, terms):
            assert found[f"chopper_charge_{kind}_{name}"] == pytest.approx(value, rel=0.01, abs=0.02e-15)
        assert found[f"chopper_charge_{kind}_residual_c"] < 0.01e-15


def test_quad_charge_of_a_doubled_or_swapped_cubic():
    doubled = (*RISE[:3], 2 * RISE[3])
    swapped = (*FALL[:3], -FALL[3])
    time, columns, _ = quad_case(doubled, swapped, offset=0.0)
    found = model_blocks.quad_parameters(time, columns)
    assert found["chopper_charge_rise_cubic_c_per_v3"] == pytest.approx(2 * RISE[3], rel=0.01)
    assert found["chopper_charge_fall_cubic_c_per_v3"] == pytest.approx(-FALL[3], rel=0.01)


def test_quad_charge_of_an_offset_current_is_per_edge_span():
    # 0.4 uA that no conduction carries, over each 2 ns span, adds -0.8 fC to every edge's SP minus SN
    time, columns, _ = quad_case(offset=0.4e-6)
    found = model_blocks.quad_parameters(time, columns)
    span = model_blocks.QUAD_EDGE_BEFORE + model_blocks.QUAD_EDGE_AFTER
    assert found["chopper_charge_rise_c"] == pytest.approx(RISE[0] + 0.4e-6 * span, rel=0.01)
    assert found["chopper_charge_fall_c"] == pytest.approx(FALL[0] + 0.4e-6 * span, rel=0.01)


def test_late_switching_reads_as_a_slope_of_opposite_sign():
    # switches 20 ps beyond the hold's delay hold the old phase that much longer: -2 I 20 ps at a rise, where
    # I = v / Rt is the differential conduction, and +2 I 20 ps at a fall
    time, columns, _ = quad_case((0, 0, 0, 0), (0, 0, 0, 0), offset=0.0)
    late = columns[:]
    late[10] = bank_gate(time, HOLD_DELAY - 20e-12)
    found = model_blocks.quad_parameters(time, late)
    expected = 2 * 20e-12 / (R + 31.5)
    assert found["chopper_charge_rise_slope_c_per_v"] == pytest.approx(-expected, rel=0.03)
    assert found["chopper_charge_fall_slope_c_per_v"] == pytest.approx(expected, rel=0.03)


def test_quad_table_with_a_missing_vector_or_nan_fails():
    time, columns, _ = quad_case()
    with pytest.raises(MeasureError):
        model_blocks.quad_parameters(time, columns[:10])
    broken = columns[:]
    broken[8] = np.where(np.arange(len(time)) == 9000, np.nan, columns[8])
    with pytest.raises(MeasureError):
        model_blocks.quad_parameters(time, broken)


def test_quad_run_without_a_hold_fails():
    time, columns, _ = quad_case()
    columns[10] = np.full(len(time), 1.2)
    with pytest.raises(MeasureError):
        model_blocks.quad_parameters(time, columns)


def test_charge_fit_needs_five_levels():
    level = np.array([-0.4, -0.2, 0.2, 0.4, 0.4])
    with pytest.raises(MeasureError):
        model_blocks.fit_charge(level, np.polyval([1e-15, 0, 0, 1e-16], level))
    with pytest.raises(MeasureError):
        model_blocks.fit_charge([-0.4, -0.2, 0, 0.2, 0.4], [1e-16, 2e-16, math.nan, 0, 0])


# MEMORY AND BANKS
def test_memory_fraction_in_both_orders():
    assert model_blocks.memory_fraction(0.402e-3, -0.398e-3, 0.4, -0.4) == pytest.approx(1e-3, rel=1e-9)
    assert model_blocks.memory_fraction(-0.398e-3, 0.402e-3, -0.4, 0.4) == pytest.approx(1e-3, rel=1e-9)
    assert model_blocks.memory_fraction(-0.398e-3, 0.402e-3, 0.4, -0.4) == pytest.approx(-1e-3, rel=1e-9)
    with pytest.raises(MeasureError):
        model_blocks.memory_fraction(1e-3, 0, 0.2, 0.2)


def window_sequence(memory_full_scale, memory_zero, gains=(1.0, 1.003), pedestals=(0.4e-3, -0.3e-3)):
    """Held windows 0 -FS +FS 0 -FS 0 code +FS +FS through bank gains and pedestals, with a memory that depends on
    the window's own level."""
    raw = [0.0, -0.36, 0.36, 0.0, -0.36, 0.0, 0.03, 0.36, 0.36]
    held = {}
    previous = 0.0
    for window, value in enumerate(raw):
        bank = window % 2
        fraction = memory_full_scale if abs(value) > 0.1 else memory_zero
        held[window] = gains[bank] * value + pedestals[bank] + fraction * previous
        previous = held[window]
    return held


@pytest.mark.parametrize("full_scale, zero", [(3.6e-3, 0.16e-3), (0.16e-3, 3.6e-3)])
def test_memory_readings_keep_the_banks_apart(full_scale, zero):
    readings = model_blocks.memory_readings(window_sequence(full_scale, zero))
    assert readings["memory_fraction"] == pytest.approx(full_scale, rel=1e-9)
    assert readings["memory_fraction_zero_windows"] == pytest.approx(zero, rel=1e-9)
    # read across the banks, as the function bench does, the 0.3 % gain difference would dominate
    held = window_sequence(full_scale, zero)
    across = (held[8] - held[1]) / (held[7] - held[2] + 1e-30)
    assert abs(across) > 0.1


def test_memory_readings_need_every_window():
    held = window_sequence(1e-3, 1e-3)
    del held[7]
    with pytest.raises(KeyError):
        model_blocks.memory_readings(held)
    held = window_sequence(1e-3, 1e-3)
    held[7] = held[1]
    with pytest.raises(MeasureError):
        model_blocks.memory_readings(held)


def test_bank_gain_and_pedestal_in_both_orders():
    output = [0.41, -0.39, 0.012]
    held = [0.985 * value - 2.5e-3 for value in output]
    assert model_blocks.line(output, held) == pytest.approx((0.985, -2.5e-3), rel=1e-9)
    assert model_blocks.line(output[::-1], held[::-1]) == pytest.approx((0.985, -2.5e-3), rel=1e-9)
    with pytest.raises(MeasureError):
        model_blocks.line([0.1, 0.1], [0.2, 0.3])


@pytest.mark.parametrize("rate", [25e3, -25e3])
def test_held_value_before_the_next_ramp(rate):
    # 18.46 mV held, drifting at 25 uV/ns in either sense once the next window's dump opens 1.5 ns after the end
    time = np.arange(0, 40e-9, 50e-12)
    end, opening = 5e-9, 6.5e-9
    held = 18.46e-3 + rate * np.maximum(time - opening, 0)
    assert model_blocks.held_before_ramp(time, held, end, opening) == pytest.approx(18.46e-3, abs=1e-9)
    assert abs(model_blocks.mean(time, held, end + 20e-9, end + 26e-9) - 18.46e-3) > 0.4e-3
    with pytest.raises(MeasureError):
        model_blocks.held_before_ramp(time[:200], held[:200], end, opening)


def test_crossing_takes_the_asked_direction():
    time = np.linspace(0, 4e-9, 401)
    signal = np.sin(2 * np.pi * time / 2e-9)
    assert model_blocks.crossing(time, signal, 0.5, 1, 0, 4e-9) == pytest.approx(2e-9 / 12, rel=1e-3)
    assert model_blocks.crossing(time, signal, 0.5, -1, 0, 4e-9) == pytest.approx(5 * 2e-9 / 12, rel=1e-3)
    with pytest.raises(MeasureError):
        model_blocks.crossing(time, signal, 2.0, 1, 0, 4e-9)


# OTA GAIN
def test_gain_compression_of_a_tanh_output():
    gain, compression = 600.0, 0.8
    vin = np.linspace(-4e-3, 4e-3, 1601)
    vout = np.tanh(gain * math.sqrt(compression) * vin) / math.sqrt(compression)
    assert model_blocks.gain_compression(vin, vout, 0.5) == pytest.approx((gain, compression), rel=2e-3)


def test_gain_compression_needs_the_output_span():
    vin = np.linspace(-4e-3, 4e-3, 801)
    with pytest.raises(MeasureError):
        model_blocks.gain_compression(vin, 20 * vin, 0.5)


# OTA TRANSCONDUCTANCE
def pair_current(vin, gm=-12.5e-3, compression=74.0, asymmetry=0.4):
    """I with dI/dv = gm (1 + asymmetry v - compression v^2) and an offset current"""
    return 2e-6 + gm * (vin + asymmetry * vin ** 2 / 2 - compression * vin ** 3 / 3)


def test_transconductance_compression_of_a_known_curve():
    vin = np.linspace(-40e-3, 40e-3, 161)
    gm, compression = model_blocks.transconductance_compression(vin, pair_current(vin), 20e-3)
    assert gm == pytest.approx(-12.5e-3, rel=1e-4)
    assert compression == pytest.approx(74.0, rel=1e-3)


@pytest.mark.parametrize("compression", [148.0, -74.0])
def test_transconductance_compression_follows_a_doubled_or_swapped_term(compression):
    vin = np.linspace(-40e-3, 40e-3, 161)
    _, found = model_blocks.transconductance_compression(vin, pair_current(vin, compression=compression), 20e-3)
    assert found == pytest.approx(compression, rel=1e-3)


def test_transconductance_compression_of_a_tanh_pair():
    # tanh(v / V) has gm (1 - v^2 / V^2 + 2 v^4 / 3 V^4), and the quartic term lowers the fit by about 2 %
    scale = 0.1
    vin = np.linspace(-40e-3, 40e-3, 321)
    _, compression = model_blocks.transconductance_compression(vin, 0.36e-3 * np.tanh(vin / scale), 20e-3)
    assert compression == pytest.approx(0.98 / scale ** 2, rel=0.01)


@pytest.mark.parametrize("vin, current", [
    (np.linspace(-40e-3, 40e-3, 161), np.where(np.arange(161) == 80, np.nan, pair_current(np.linspace(-40e-3, 40e-3, 161)))),
    (np.linspace(40e-3, -40e-3, 161), pair_current(np.linspace(40e-3, -40e-3, 161))),
    (np.linspace(-8e-3, 8e-3, 161), pair_current(np.linspace(-8e-3, 8e-3, 161))),
    (np.linspace(-40e-3, 40e-3, 161), pair_current(np.linspace(-40e-3, 40e-3, 160))),
    (np.linspace(-40e-3, 40e-3, 161), np.zeros(161)),
])
def test_transconductance_compression_refuses_a_broken_sweep(vin, current):
    with pytest.raises(MeasureError):
        model_blocks.transconductance_compression(vin, current, 20e-3)


def test_garbled_transconductance_table_fails():
    with pytest.raises(MeasureError):
        model_blocks.table(CASES, "model_blocks_transconductance_garbled.txt", 2)


# NOISE
def test_weighted_noise_of_a_white_density():
    frequency = np.linspace(1e3, 1e9, 400001)
    window = 31e-9
    density = 10e-9
    low = 2 * 300e6 - math.sin(2 * math.pi * 300e6 * window) / (math.pi * window) - (2 * 1e3 - math.sin(2 * math.pi * 1e3 * window) / (math.pi * window))
    expected = density * math.sqrt(low + 2 * (1e9 - 300e6))
    assert model_blocks.weighted_noise(frequency, np.full(frequency.shape, density), window) == pytest.approx(expected, rel=2e-3)


def test_raw_file_and_device_totals():
    vectors = model_blocks.raw_ascii((CASES / "model_blocks_noise_raw.txt").read_text())
    assert list(vectors["frequency"]) == [1e4, 2e4]
    assert list(model_blocks.noise_totals(vectors)) == ["onoise_n.xint.xnetwork.xrp.nr1"]


def test_noise_without_the_ota_fails():
    vectors = model_blocks.raw_ascii((CASES / "model_blocks_noise_raw.txt").read_text())
    with pytest.raises(MeasureError):
        model_blocks.resistor_ota_noise(vectors)


# MISSING OR GARBLED OUTPUT
def test_truncated_raw_file_fails():
    with pytest.raises(MeasureError):
        model_blocks.raw_ascii((CASES / "model_blocks_truncated_raw.txt").read_text())


@pytest.mark.parametrize("name", ["model_blocks_garbled.txt", "model_blocks_short_row.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(MeasureError):
        model_blocks.table(CASES, name, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_blocks.table(tmp_path, "quad.txt", model_blocks.QUAD_COLUMNS)


def test_failed_or_missing_comparator_offset_fails():
    with pytest.raises(KeyError):
        model_blocks.comparator_offset({"offset_a": 1e-4, "offset_range": 8e-3})
    with pytest.raises(MeasureError):
        model_blocks.comparator_offset({"offset_a": 7.999e-3, "offset_b": 1e-4, "offset_range": 8e-3})
    with pytest.raises(MeasureError):
        measure.values("offset_a = 1e-4\noffset_b = failed\n")


def test_missing_kit_or_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError):
        model_blocks.write_spiceinit(tmp_path)
    with pytest.raises(MeasureError):
        model_blocks.run_deck("bank", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
