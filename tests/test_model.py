import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from digra import model, model_bench
from digra.channel import CHIP_S, WINDOW_CHIPS

CASES = Path(__file__).resolve().parent / "cases"
FAST = 8  # grid points a chip where the figure does not depend on the grid


def typical():
    return model.Parameters.from_text((CASES / "model_parameters_tt.txt").read_text())


def ideal(**changes):
    """Linear switches, no charge, no memory, no pedestal or skew, a near-ideal OTA, no noise, no trim residual."""
    parameters = model.linear_except(typical(), None)
    zero = {name: 0.0 for name in model.Parameters.names()
            if name.startswith(("chopper_ron_q", "chopper_charge", "bank_a_pedestal", "bank_b_pedestal"))}
    settings = {**zero, "resistor_n_ohm": parameters.resistor_p_ohm, "feedback_n_f": parameters.feedback_p_f,
                "integration_s": 31e-9, "ota_gain": 1e12, "ota_gm_s": 1e9, "memory_fraction": 0.0,
                "bank_a_gain": 1.0, "bank_b_gain": 1.0, "hold_skew_s": 0.0, "bank_ron_ohm": 0.0,
                "comparator_offset_v": 0.0, "dac_step_v": 1e-15, "resistor_ota_noise_v": 0.0, "temperature_k": 0.0}
    return dataclasses.replace(parameters, **{**settings, **changes})


# LFSR
def test_lfsr_first_sixteen_states_by_hand():
    # state <- (state << 1 | bit 10 ^ bit 8) & 0x7FF from all ones; the chip is bit 0 of each state
    states = [0x7FF, 0x7FE, 0x7FC, 0x7F8, 0x7F0, 0x7E0, 0x7C0, 0x780,
              0x700, 0x600, 0x401, 0x003, 0x006, 0x00C, 0x018, 0x030]
    chips = [1 if state & 1 else -1 for state in states]
    assert chips == [1] + [-1] * 9 + [1, 1, -1, -1, -1, -1]
    assert model.path_chips()[0, 0, :16].tolist() == chips


def test_each_path_has_its_own_segment():
    chips = model.path_chips()
    sequence = model.stimulus.lfsr_chips(2047)
    for path in range(model.PATHS):
        start = path * model.SEGMENT_CHIPS
        assert chips[path].ravel().tolist() == [sequence[(start + index) % 2047] for index in range(800)]
    assert not np.array_equal(chips[0], chips[1])


# PARAMETERS
def test_parameters_round_trip():
    parameters = typical()
    assert model.Parameters.from_text(parameters.to_text()) == parameters
    assert len(model.Parameters.names()) == 43


def test_the_model_bench_measures_every_parameter():
    assert list(model_bench.CONTRACT) == model.Parameters.names()


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("ota_gm_s")], "missing"),
    (lambda lines: lines + ["ota_bandwidth_hz = 1e9"], "unknown"),
    (lambda lines: lines + ["hold_f = 1.2e-12"], "twice"),
    (lambda lines: [line.replace("= 850", "= 8x50") for line in lines], "no number"),
    (lambda lines: [line.replace("= 850", "= nan") for line in lines], "not finite"),
    (lambda lines: [line.replace("= 850", "= inf") for line in lines], "not finite"),
    (lambda lines: [line.replace("ota_gain = ", "ota_gain ") for line in lines], "unknown|not 'name"),
    (lambda lines: [line.replace("= 850", "=") for line in lines], "no number"),
])
def test_bad_parameter_lines_fail(change, message):
    lines = (CASES / "model_parameters_tt.txt").read_text().splitlines()
    with pytest.raises(ValueError, match=message):
        model.Parameters.from_text("\n".join(change(lines)))


def test_a_zero_resistor_fails():
    with pytest.raises(ValueError, match="resistor_p_ohm"):
        dataclasses.replace(typical(), resistor_p_ohm=0.0)


def test_command_refuses_a_garbled_file(tmp_path, capsys):
    broken = tmp_path / "broken.txt"
    broken.write_text((CASES / "model_parameters_tt.txt").read_text().replace("hold_f = 1.18e-12", "hold_f = ?"))
    assert model.main(["run", str(broken)]) != 0
    assert "hold_f" in capsys.readouterr().err


# QUAD
def test_quad_wiring_follows_the_core():
    assert model.side_switches("p") == ("q1", "q4")
    assert model.side_switches("n") == ("q2", "q3")


def test_each_switch_has_its_own_resistance():
    # only q4 (INN to XP, chip -1) is slowed, so only the P side of a -1 chip loses current
    parameters = dataclasses.replace(ideal(), chopper_ron_q4_ohm=4000.0)
    chip = np.array([1.0, -1.0])
    _, plus_p = model.chopper_side(parameters, "p", chip, np.array([0.1, 0.1]))
    _, plus_n = model.chopper_side(parameters, "n", chip, np.array([0.1, 0.1]))
    resistor = parameters.resistor_p_ohm
    assert plus_p == pytest.approx([1 / resistor, 1 / (2 * resistor)])
    assert plus_n == pytest.approx([1 / resistor, 1 / resistor])


def test_chopper_sources_follow_the_chip():
    chip = np.array([1.0, -1.0])
    source_p, _ = model.chopper_side(ideal(), "p", chip, np.array([0.2, 0.2]))
    source_n, _ = model.chopper_side(ideal(), "n", chip, np.array([0.2, 0.2]))
    assert source_p.tolist() == [0.1, -0.1]
    assert source_n.tolist() == [-0.1, 0.1]


# GAIN
def test_ideal_gain_is_t_over_rc_and_doubling_r_halves_it():
    parameters = ideal()
    expected = 31e-9 / (parameters.resistor_p_ohm * parameters.feedback_p_f)
    assert model.held_gain(parameters, 0.0, FAST) == pytest.approx(expected, rel=1e-6)
    doubled = dataclasses.replace(parameters, resistor_p_ohm=2 * parameters.resistor_p_ohm,
                                  resistor_n_ohm=2 * parameters.resistor_n_ohm)
    assert model.held_gain(doubled, 0.0, FAST) == pytest.approx(expected / 2, rel=1e-6)


def test_gain_with_the_virtual_ground_error():
    # vs = 2I/gm with I into Cf and the bank, e = (1 + Ch/Cf) / (R' gm), R' = R + Ron: the Cf voltage ramps at
    # vd / (R' Cf (1 + e)) and the output stands vs = vd e / (1 + e) below it
    parameters = ideal(ota_gm_s=3e-3, chopper_ron_q1_ohm=28.0, chopper_ron_q2_ohm=28.0)
    resistor = parameters.resistor_p_ohm + 28.0
    load = (1 + parameters.hold_f / parameters.feedback_p_f) / (resistor * parameters.ota_gm_s)
    expected = 31e-9 / (resistor * parameters.feedback_p_f * (1 + load)) - load / (1 + load)
    assert model.held_gain(parameters, 0.0, FAST) == pytest.approx(expected, rel=2e-3)
    assert expected < 0.93 * 31e-9 / (parameters.resistor_p_ohm * parameters.feedback_p_f)


def test_bank_gain_scales_its_own_windows():
    parameters = ideal(bank_b_gain=0.5)
    held = model.held_values(parameters, model.steady_windows(2, 0.05), (2,), points_per_chip=FAST)
    assert held[1] == pytest.approx(0.5 * held[0], rel=1e-9)
    assert held[0] > 0


# CHARGE, PEDESTALS, MEMORY AND TRIM
def test_doubling_the_rise_charge_moves_the_offset_by_its_rises():
    # chips -1 +1 -1 ...: edges 1 to 31, the rises are the edges into odd chips, 16 of them
    chips = np.array([[(-1) ** (index + 1) for index in range(WINDOW_CHIPS)]], dtype=float)
    windows = model.Windows(chips=chips, start=np.zeros(1), bank=np.zeros(1, dtype=int),
                            frequency=np.zeros((1, 1)), cosine=np.zeros((1, 1)), sine=np.zeros((1, 1)))
    charge = 0.1e-15
    single = model.integrate(ideal(chopper_charge_rise_c=charge), windows, FAST)[0]
    double = model.integrate(ideal(chopper_charge_rise_c=2 * charge), windows, FAST)[0]
    expected = 16 * charge / ideal().feedback_p_f
    assert single == pytest.approx(expected, rel=1e-6)
    assert double - single == pytest.approx(expected, rel=1e-6)
    falls = model.integrate(ideal(chopper_charge_fall_c=-charge), windows, FAST)[0]
    assert falls == pytest.approx(-15 * charge / ideal().feedback_p_f, rel=1e-6)


def alternating_window(level):
    chips = np.array([[(-1) ** (index + 1) for index in range(WINDOW_CHIPS)]], dtype=float)
    return model.Windows(chips=chips, start=np.zeros(1), bank=np.zeros(1, dtype=int), frequency=np.zeros((1, 1)),
                         cosine=np.full((1, 1), level), sine=np.zeros((1, 1)))


@pytest.mark.parametrize("level", [0.3, -0.3])
def test_charge_follows_the_input_at_each_edge(level):
    # 16 rises and 15 falls at a DC level; with the conduction taken out, only the edges' charge is left
    cubic = 2e-15
    terms = {"chopper_charge_rise_cubic_c_per_v3": cubic, "chopper_charge_fall_curvature_c_per_v2": -1e-15}
    windows = alternating_window(level)
    conduction = model.integrate(ideal(), windows, FAST)[0]
    held = model.integrate(ideal(**terms), windows, FAST)[0] - conduction
    expected = (16 * cubic * level ** 3 - 15 * 1e-15 * level ** 2) / ideal().feedback_p_f
    assert held == pytest.approx(expected, rel=1e-6)
    doubled = model.integrate(ideal(**{**terms, "chopper_charge_rise_cubic_c_per_v3": 2 * cubic}), windows, FAST)[0]
    assert doubled - conduction - held == pytest.approx(16 * cubic * level ** 3 / ideal().feedback_p_f, rel=1e-6)


def test_charge_slope_is_kept_in_every_group():
    parameters = dataclasses.replace(typical(), chopper_charge_rise_slope_c_per_v=1e-15,
                                     chopper_charge_rise_cubic_c_per_v3=3e-15)
    for keep in (None, "chopper", "hold"):
        linear = model.linear_except(parameters, keep)
        assert linear.chopper_charge_rise_slope_c_per_v == 1e-15
        assert linear.chopper_charge_rise_cubic_c_per_v3 == 0
    assert model.linear_except(parameters, "charge").chopper_charge_rise_cubic_c_per_v3 == 3e-15


def test_charge_cubic_alone_raises_the_third_harmonic_by_6_db_when_doubled():
    parameters = dataclasses.replace(model.linear_except(typical(), "charge"), chopper_charge_rise_cubic_c_per_v3=5e-15,
                                     chopper_charge_fall_cubic_c_per_v3=-5e-15)
    amplitude = model.tone_amplitude(parameters, 0.0, FAST)
    once = model.sfdr_figures(parameters, amplitude, 0.0, FAST)
    doubled = dataclasses.replace(parameters, chopper_charge_rise_cubic_c_per_v3=10e-15,
                                  chopper_charge_fall_cubic_c_per_v3=-10e-15)
    twice = model.sfdr_figures(doubled, amplitude, 0.0, FAST)
    assert twice["h3_charge_dbc"] - once["h3_charge_dbc"] == pytest.approx(20 * math.log10(2), abs=0.1)
    assert once["h3_chopper_dbc"] < -200 and once["h3_ota_dbc"] < -200
    swapped = dataclasses.replace(parameters, chopper_charge_rise_cubic_c_per_v3=-5e-15,
                                  chopper_charge_fall_cubic_c_per_v3=5e-15)
    turn = (once["h3_charge_deg"] - model.sfdr_figures(swapped, amplitude, 0.0, FAST)["h3_charge_deg"]) % 360
    assert turn == pytest.approx(180, abs=5)


def test_swapped_bank_pedestal_moves_the_bank_difference():
    parameters = typical()
    untrimmed, _, _ = model.trim(parameters, FAST)
    swapped, _, _ = model.trim(dataclasses.replace(parameters, bank_b_pedestal_v=-parameters.bank_b_pedestal_v), FAST)
    move = (swapped[0] - swapped[1]) - (untrimmed[0] - untrimmed[1])
    assert move == pytest.approx(2 * parameters.bank_b_pedestal_v, rel=0.02)


@pytest.mark.parametrize("first, second", [(0.5, -0.5), (-0.5, 0.5)])
def test_memory_carries_the_previous_window(first, second):
    parameters = ideal(memory_fraction=4e-3)
    held = model.window_memory(parameters, np.array([first, second, 0.0, 0.0]))
    assert held[2] == pytest.approx(4e-3 * (second + 4e-3 * first), rel=1e-9)
    assert held[0] == pytest.approx(first + 4e-3 * held[3], rel=1e-12)


def test_trim_leaves_at_most_half_a_step_and_the_comparator_offset():
    step = 1.6e-3
    for pedestal in (-12e-3, -0.3e-3, 0.7e-3, 9.1e-3):
        parameters = ideal(bank_a_pedestal_v=pedestal, bank_b_pedestal_v=pedestal, dac_step_v=step,
                           comparator_offset_v=0.2e-3)
        untrimmed, result, shift = model.trim(parameters, FAST)
        assert np.mean(untrimmed) == pytest.approx(pedestal, rel=1e-9)
        assert abs(pedestal + shift) <= 0.5 * step + 0.2e-3 + 1e-12
        assert result.residual == pytest.approx(pedestal + shift, abs=1e-15)


# OTA AND VIRTUAL GROUND
def test_ota_gain_is_the_ratio_of_the_incremental_gain():
    # vin(vo) = vo / A(vo), so dvo/dvin must come back as A0 (1 - k vo^2), not A0 (1 - 3 k vo^2)
    parameters = ideal(ota_gain=600.0, ota_gain_compression_per_v2=0.1)
    output = np.array([0.4 - 1e-5, 0.4 + 1e-5])
    vin = output / model.ota_gain(parameters, output)
    incremental = (output[1] - output[0]) / (vin[1] - vin[0])
    assert incremental == pytest.approx(600.0 * (1 - 0.1 * 0.16), rel=5e-4)


def test_pair_compression_is_a_third_of_the_gm_drop():
    parameters = ideal(ota_gm_compression_per_v2=90.0)
    assert model.pair_compression(parameters, np.array([0.02, -0.02])) == pytest.approx([0.988, 0.988], rel=1e-12)


def summing_node(parameters, differential=0.1):
    chip = np.array([1.0])
    source_p, conductance_p = model.chopper_side(parameters, "p", chip, np.array([differential]))
    source_n, conductance_n = model.chopper_side(parameters, "n", chip, np.array([differential]))
    return model.virtual_ground(parameters, np.zeros(1), parameters.ota_gain, source_p, conductance_p, source_n,
                                conductance_n)[0]


@pytest.mark.parametrize("compression", [80.0, -80.0])
def test_virtual_ground_solves_the_compressed_pair(compression):
    # no bank load and no OTA gain term: vs (1 + 1/(R gm) - k vs^2 / 3) = vd / (R gm)
    parameters = ideal(ota_gm_s=1.5e-3, hold_f=1e-21, ota_gm_compression_per_v2=compression)
    load = 1 / (parameters.resistor_p_ohm * parameters.ota_gm_s)
    roots = np.roots([-compression / 3, 0.0, 1 + load, -0.1 * load])
    exact = min(roots.real[np.abs(roots.imag) < 1e-12], key=abs)
    linear = summing_node(dataclasses.replace(parameters, ota_gm_compression_per_v2=0.0))
    assert linear == pytest.approx(0.1 * load / (1 + load), rel=1e-9)
    assert abs(exact - linear) > 1e-3 * abs(linear)
    assert summing_node(parameters) == pytest.approx(exact, abs=0.05 * abs(exact - linear))


def test_virtual_ground_alone_raises_the_third_harmonic_by_6_db_when_doubled():
    # small enough that the fifth-order term of the pair stays below 0.1 dB at the 34 mV that vs reaches here
    parameters = dataclasses.replace(model.linear_except(typical(), "virtual_ground"), ota_gm_compression_per_v2=5.0)
    amplitude = model.tone_amplitude(parameters, 0.0, FAST)
    once = model.sfdr_figures(parameters, amplitude, 0.0, FAST)
    doubled = dataclasses.replace(parameters, ota_gm_compression_per_v2=2 * parameters.ota_gm_compression_per_v2)
    twice = model.sfdr_figures(doubled, amplitude, 0.0, FAST)
    assert twice["h3_virtual_ground_dbc"] - once["h3_virtual_ground_dbc"] == pytest.approx(20 * math.log10(2), abs=0.1)
    assert once["h3_ota_dbc"] < -200 and once["h3_chopper_dbc"] < -200
    swapped = dataclasses.replace(parameters, ota_gm_compression_per_v2=-parameters.ota_gm_compression_per_v2)
    turn = (once["h3_virtual_ground_deg"] - model.sfdr_figures(swapped, amplitude, 0.0, FAST)["h3_virtual_ground_deg"]) % 360
    assert turn == pytest.approx(180, abs=5)


def test_linear_parameters_leave_the_pair_linear():
    assert model.linear_except(typical(), None).ota_gm_compression_per_v2 == 0
    assert model.linear_except(typical(), "virtual_ground").ota_gm_compression_per_v2 == 74


# SFDR TEST
def test_ota_compression_alone_raises_the_third_harmonic_by_6_db_when_doubled():
    # small enough that the vo^5 term of 1 / (1 - k vo^2 / 3) stays below 0.1 dB
    parameters = dataclasses.replace(model.linear_except(typical(), "ota"), ota_gain_compression_per_v2=0.02)
    amplitude = model.tone_amplitude(parameters, 0.0, FAST)
    once = model.sfdr_figures(parameters, amplitude, 0.0, FAST)["h3_ota_dbc"]
    doubled = dataclasses.replace(parameters, ota_gain_compression_per_v2=2 * parameters.ota_gain_compression_per_v2)
    twice = model.sfdr_figures(doubled, amplitude, 0.0, FAST)["h3_ota_dbc"]
    assert twice - once == pytest.approx(20 * math.log10(2), abs=0.1)


def test_hold_curvature_sign_turns_the_third_harmonic_phase():
    parameters = model.linear_except(typical(), "hold")
    amplitude = model.tone_amplitude(parameters, 0.0, FAST)
    plus = model.sfdr_figures(parameters, amplitude, 0.0, FAST)
    minus = model.sfdr_figures(dataclasses.replace(parameters, bank_ron_curvature_ohm_per_v2=-120.0,
                                                   bank_ron_slope_ohm_per_v=0.0), amplitude, 0.0, FAST)
    turn = (plus["h3_hold_deg"] - minus["h3_hold_deg"]) % 360
    assert turn == pytest.approx(180, abs=5)


def test_sfdr_record_holds_the_tone_at_minus_1_dbfs_in_bin_5():
    parameters = typical()
    amplitude = model.tone_amplitude(parameters, 0.0, FAST)
    figures = model.sfdr_figures(parameters, amplitude, 0.0, FAST)
    assert figures["carrier_bin"] == 5
    assert figures["carrier_dbfs"] == pytest.approx(-1.0, abs=0.01)
    linear = model.sfdr_figures(ideal(), model.tone_amplitude(ideal(), 0.0, FAST), 0.0, FAST)
    assert linear["sfdr_db"] > 200


def test_halving_the_step_moves_the_figures_far_less_than_their_margins():
    parameters = model.Parameters.from_text((CASES / "model_parameters_ss_cold.txt").read_text())
    coarse, fine = 32, 64
    amplitude = model.tone_amplitude(parameters, 0.0, coarse)
    sfdr = [model.sfdr_figures(parameters, amplitude, 0.0, points) for points in (coarse, fine)]
    assert abs(sfdr[0]["sfdr_db"] - sfdr[1]["sfdr_db"]) < 0.05
    assert abs(sfdr[0]["h3_all_dbc"] - sfdr[1]["h3_all_dbc"]) < 0.05
    assert abs(model.held_gain(parameters, 0.0, coarse) / model.held_gain(parameters, 0.0, fine) - 1) < 1e-4
    frequency, cosine, sine, _ = model.frame_carriers(4, amplitude / 4, frames=1)
    held = [model.frame_held(parameters, frequency, cosine, sine, 0.0, points_per_chip=points)
            for points in (coarse, fine)]
    assert np.max(np.abs(held[0] - held[1])) < 0.01 * model.ktc_noise(parameters)


# HALF-CHIP-LATE PATHS
def test_late_paths_see_a_500_mhz_cosine_that_the_on_time_paths_do_not():
    frequency = np.array([[500e6]])
    held = model.frame_held(ideal(), frequency, np.array([[0.1]]), np.zeros((1, 1)), 0.0,
                            points_per_chip=FAST).reshape(model.PATHS, model.FRAME_WINDOWS)
    late = np.isin(np.arange(model.PATHS), model.LATE_PATHS)
    typical_held = 0.1 * 2 / math.pi * CHIP_S / (ideal().resistor_p_ohm * ideal().feedback_p_f)
    assert np.max(np.abs(held[~late])) < 1e-9 * typical_held
    assert np.sqrt(np.mean(held[late] ** 2)) > 2 * typical_held


def test_frames_carry_500_mhz_in_each_quadrature():
    _, cosine, sine, truth = model.frame_carriers(4, 0.05)
    assert np.all(np.abs(truth[0::2, 99]) == pytest.approx(0.05)) and np.all(truth[0::2, 199] == 0)
    assert np.all(np.abs(truth[1::2, 199]) == pytest.approx(0.05)) and np.all(np.abs(truth[1::2, 99]) < 1e-15)
    assert np.count_nonzero(truth[0]) >= 4


# RECOVERY
def test_linprog_recovers_a_known_sparse_vector():
    generator = np.random.default_rng(7)
    matrix = generator.normal(size=(60, 200))
    truth = np.zeros(200)
    truth[[3, 77, 150, 199]] = [0.8, -0.5, 0.3, -1.1]
    assert np.max(np.abs(model.recover(matrix, matrix @ truth, 0.0) - truth)) < 1e-8
    noise = 1e-3
    noisy = matrix @ truth + generator.uniform(-noise, noise, size=60)
    recovered = model.recover(matrix, noisy, noise)
    assert np.flatnonzero(np.abs(recovered) > 0.05).tolist() == [3, 77, 150, 199]
    assert np.max(np.abs(recovered - truth)) < 20 * noise


def test_ideal_single_carrier_is_recovered_to_numerical_precision():
    parameters = ideal()
    amplitude = 0.05
    matrix = model.training_matrix(parameters, amplitude, 0.0, FAST)
    frequency, cosine, sine, truth = model.frame_carriers(1, amplitude, frames=2, tone_hz=245e6)
    held = model.frame_held(parameters, frequency, cosine, sine, 0.0, points_per_chip=FAST)
    for row, expected in zip(held, truth):
        recovered = model.recover(matrix, row, 0.0)
        assert np.max(np.abs(recovered - expected)) < 1e-6 * amplitude


def test_evaluate_returns_floats_and_a_usable_sndr():
    figures = model.evaluate(typical(), frames=2, points_per_chip=FAST)
    for name in ("sndr_db", "sfdr_db", "held_gain", "h3_all_dbc", "h3_all_deg", "h3_chopper_dbc", "h3_ota_dbc",
                 "h3_virtual_ground_dbc", "h3_hold_dbc", "h3_charge_dbc", "h3_charge_deg"):
        assert isinstance(figures[name], float), name
    assert 30 < figures["sndr_db"] < 80
    assert 3.0 < figures["held_gain"] < 3.6
