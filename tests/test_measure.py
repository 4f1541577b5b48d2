import math

import numpy as np
import pytest

from digra import measure


def tone(count=32, carrier_bin=5, peak=0.3565, spurs=(), phase=0.3, dc=0.0):
    index = np.arange(count)
    signal = dc + peak * np.cos(2 * np.pi * carrier_bin * index / count + phase)
    for spur_bin, dbc, spur_phase in spurs:
        signal += peak * 10 ** (dbc / 20) * np.cos(2 * np.pi * spur_bin * index / count + spur_phase)
    return signal


# SPECTRUM AND SFDR
def test_sfdr_known_spur():
    result = measure.sfdr(tone(spurs=[(15, -50.0, 3 * 0.3 + 0.5)]), harmonic_bin=15)
    assert result["carrier_bin"] == 5
    assert result["sfdr_db"] == pytest.approx(50.0, abs=0.01)
    assert result["spur_dbc"] == pytest.approx(-50.0, abs=0.01)
    assert result["spur_phase_deg"] == pytest.approx(math.degrees(0.5), abs=0.1)
    assert result["carrier_peak"] == pytest.approx(0.3565, rel=1e-6)


def test_sfdr_takes_the_worst_spur_in_either_order():
    first = measure.sfdr(tone(spurs=[(11, -55.0, 0), (15, -50.0, 0)]))
    second = measure.sfdr(tone(spurs=[(11, -50.0, 0), (15, -55.0, 0)]))
    assert first["sfdr_db"] == pytest.approx(50.0, abs=0.01)
    assert second["sfdr_db"] == pytest.approx(50.0, abs=0.01)


def test_sfdr_ignores_dc():
    assert measure.sfdr(tone(dc=0.2, spurs=[(15, -60.0, 0)]))["sfdr_db"] == pytest.approx(60.0, abs=0.01)


def test_spectrum_rejects_garbage():
    with pytest.raises(measure.MeasureError):
        measure.spectrum([0.1, math.nan] * 8)
    with pytest.raises(measure.MeasureError):
        measure.spectrum([0.1, 0.2])


# LOG PARSING
def test_values_and_series():
    text = "held_1 = 2.0e-01\nheld_0   =  -1.5e-01 at= 3.0e-07\nt_done = 2.617e-07\n"
    found = measure.values(text)
    assert list(measure.series(found, "held")) == [-0.15, 0.2]
    assert found["t_done"] == pytest.approx(2.617e-7)


def test_values_refuses_a_failed_measure():
    with pytest.raises(measure.MeasureError):
        measure.values("held_0 = 1e-3\nt_done = failed\n")


def test_series_refuses_gaps_and_absence():
    with pytest.raises(measure.MeasureError):
        measure.series({"held_0": 1.0, "held_2": 2.0}, "held")
    with pytest.raises(measure.MeasureError):
        measure.series({"other": 1.0}, "held")


def test_cpu_seconds_needs_the_rusage_line():
    assert measure.cpu_seconds("Total analysis time (seconds) = 12.5\n") == 12.5
    assert measure.cpu_seconds("Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 12.6\n") == 12.6
    with pytest.raises(measure.MeasureError):
        measure.cpu_seconds("Total elapsed time (seconds) = 12.5\n")


# EDGES AND MARGINS
def test_crossings_direction():
    time = np.linspace(0, 4e-9, 401)
    signal = np.where((time > 1e-9) & (time < 3e-9), 1.2, 0.0)
    assert measure.crossings(time, signal, 1) == [pytest.approx(1.005e-9, abs=1e-11)]
    assert measure.crossings(time, signal, -1) == [pytest.approx(3.005e-9, abs=1e-11)]
    assert len(measure.crossings(time, signal)) == 2
    assert measure.crossings(time, np.zeros_like(time)) == []


def test_settle_margins_takes_the_last_change():
    margins = measure.settle_margins([1e-9, 5e-9, 20e-9, 40e-9], [16e-9, 48e-9, 80e-9])
    assert margins == [pytest.approx(11e-9), pytest.approx(8e-9)]


def test_columns_refuses_garbled_tables():
    with pytest.raises(measure.MeasureError):
        measure.columns("0 1 0\n", 2)
    with pytest.raises(measure.MeasureError):
        measure.columns("0 x 0 1\n", 2)
    time, (first, second) = measure.columns("0 1 0 2\n1e-9 3 1e-9 4\n", 2)
    assert list(second) == [2, 4]


# POST SCRIPTS
def write_log(folder, lines):
    (folder / "run.log").write_text("\n".join(lines + ["Total analysis time (seconds) = 30"]) + "\n")


FUNCTION_TIMES = {
    "edge_13": 418.05e-9, "hold_a": 418.70e-9, "edge_14": 450.05e-9, "hold_b": 450.72e-9,
    "clear_on": 450.90e-9, "clear_off": 451.10e-9, "track_on": 451.25e-9, "release": 451.50e-9,
    "dump_open": 451.60e-9, "chip_1": 451.95e-9,
}


def function_log(folder, held=(0.5, 0.5004, 0.001, -0.499, 0.5001, 0.0012), times=FUNCTION_TIMES, drop=()):
    lines = [f"held_{index} = {value}" for index, value in enumerate(held)]
    lines += ["t_done = 2.617e-07", "t_release = 3.45e-08", "probe_level = 0.05", "probe_held_plus = 0.198",
              "probe_held_minus = -0.192", "residual_after_fs = 3.0e-4", "residual_after_zero = 1.0e-4",
              "bank_at_open = -2e-5"]
    lines += [f"ramp_max_{index} = {0.002 * (index + 1)}" for index in range(4)]
    lines += [f"ramp_min_{index} = {-0.001 * (index + 1)}" for index in range(4)]
    lines += [f"{name} = {value:.6e}" for name, value in times.items()]
    write_log(folder, [line for line in lines if line.split(" =")[0] not in drop])


def test_post_function(tmp_path):
    function_log(tmp_path)
    figures = measure.post_function(tmp_path)
    assert figures["held_vppd"] == pytest.approx(0.9994)
    assert figures["cal_periods"] == pytest.approx((261.7 - 34.5) / 32)
    assert figures["held_gain"] == pytest.approx(3.9)
    assert figures["memory_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["dump_residual_mv"] == pytest.approx(0.2)
    assert figures["bank_at_open_mv"] == pytest.approx(0.02)
    assert figures["summing_ramp_mv"] == pytest.approx(8.0)
    assert figures["clear_margin_ns"] == pytest.approx(0.18)
    assert figures["join_margin_ns"] == pytest.approx(0.15)
    assert figures["release_margin_ns"] == pytest.approx(0.25)
    assert figures["open_margin_ns"] == pytest.approx(0.10)
    assert figures["chip1_margin_ns"] == pytest.approx(0.35)
    assert figures["hold_skew_ps"] == pytest.approx(20.0)
    assert figures["cpu_s"] == 30


def test_post_function_margins_keep_their_sign(tmp_path):
    late_clear = dict(FUNCTION_TIMES, clear_on=450.60e-9, dump_open=452.00e-9)
    function_log(tmp_path, times=late_clear)
    figures = measure.post_function(tmp_path)
    assert figures["clear_margin_ns"] == pytest.approx(-0.12)
    assert figures["chip1_margin_ns"] == pytest.approx(-0.05)


def test_post_function_hold_skew_either_bank_late(tmp_path):
    function_log(tmp_path, times=dict(FUNCTION_TIMES, hold_a=418.74e-9))
    assert measure.post_function(tmp_path)["hold_skew_ps"] == pytest.approx(20.0)
    function_log(tmp_path, times=dict(FUNCTION_TIMES, hold_a=418.70e-9))
    assert measure.post_function(tmp_path)["hold_skew_ps"] == pytest.approx(20.0)


def test_post_function_summing_error_in_either_direction(tmp_path):
    function_log(tmp_path)
    (tmp_path / "run.log").write_text((tmp_path / "run.log").read_text().replace("ramp_min_2 = -0.003", "ramp_min_2 = -0.011"))
    assert measure.post_function(tmp_path)["summing_ramp_mv"] == pytest.approx(11.0)


def test_post_function_needs_every_figure(tmp_path):
    function_log(tmp_path, drop=("chip_1",))
    with pytest.raises(KeyError):
        measure.post_function(tmp_path)
    function_log(tmp_path, held=(0.1,) * 5)
    with pytest.raises(measure.MeasureError):
        measure.post_function(tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.post_function(tmp_path / "absent")


def test_post_trim(tmp_path):
    write_log(tmp_path, ["held_0 = -0.0123", "held_1 = 0.0008", "held_2 = -0.0011"])
    time = np.arange(0, 100e-9, 0.05e-9)
    code_bit = np.where(time > 40.2e-9, 1.2, 0.0)
    quiet = np.zeros_like(time)
    gate = np.where((time % 32e-9) > 16e-9, 1.2, 0.0)
    decision = np.where(time > 36.0e-9, 1.2, 0.0)
    ready = np.where((time % 32e-9 > 5e-9) & (time % 32e-9 < 16e-9), 1.2, 0.0)
    vectors = [code_bit, quiet, quiet, quiet, quiet, quiet, gate, decision, ready]
    rows = [" ".join(f"{moment:.6e} {vector[index]:.6e}" for vector in vectors) for index, moment in enumerate(time)]
    (tmp_path / "trim_logic.txt").write_text("\n".join(rows) + "\n")
    figures = measure.post_trim(tmp_path)
    assert figures["offset_mv"] == pytest.approx(1.1)
    assert figures["offset_untrimmed_mv"] == pytest.approx(12.3)
    assert figures["trim_margin_ns"] == pytest.approx(48.0 - 40.2, abs=0.06)
    assert figures["dec_ready_lead_ns"] == pytest.approx(37.0 - 36.0, abs=0.06)


def test_post_trim_needs_its_table(tmp_path):
    write_log(tmp_path, ["held_0 = -0.0123", "held_1 = 0.0008", "held_2 = -0.0011"])
    with pytest.raises(measure.MeasureError):
        measure.post_trim(tmp_path)


RAMPS = [f"ramp_max_{index} = {0.002 * (index + 1)}" for index in range(4)] + [
    f"ramp_min_{index} = {-0.0015 * (index + 1)}" for index in range(4)]


def test_post_sfdr(tmp_path):
    held = tone(spurs=[(15, -52.0, 0.0), (11, -58.0, 0.0), (10, -61.0, 0.0)])
    write_log(tmp_path, [f"held_{index} = {value:.9e}" for index, value in enumerate(held)] + RAMPS)
    figures = measure.post_sfdr(tmp_path)
    assert figures["sfdr_db"] == pytest.approx(52.0, abs=0.01)
    assert figures["carrier_dbfs"] == pytest.approx(-1.0, abs=0.01)
    assert figures["bin15_dbc"] == pytest.approx(-52.0, abs=0.01)
    assert figures["bin11_dbc"] == pytest.approx(-58.0, abs=0.01)
    assert figures["bin10_dbc"] == pytest.approx(-61.0, abs=0.01)
    assert figures["summing_ramp_mv"] == pytest.approx(8.0)


def test_post_sfdr_refuses_a_carrier_off_level(tmp_path):
    for level_db in (-1.3, -0.7):
        held = tone(peak=0.4 * 10 ** (level_db / 20), spurs=[(15, -52.0, 0.0)])
        write_log(tmp_path, [f"held_{index} = {value:.9e}" for index, value in enumerate(held)] + RAMPS)
        with pytest.raises(measure.MeasureError):
            measure.post_sfdr(tmp_path)
    held = tone(peak=0.4 * 10 ** (-1.15 / 20), spurs=[(15, -52.0, 0.0)])
    write_log(tmp_path, [f"held_{index} = {value:.9e}" for index, value in enumerate(held)] + RAMPS)
    assert measure.post_sfdr(tmp_path)["carrier_dbfs"] == pytest.approx(-1.15, abs=0.01)


def test_post_sfdr_needs_the_summing_figures(tmp_path):
    write_log(tmp_path, [f"held_{index} = {value:.9e}" for index, value in enumerate(tone())])
    with pytest.raises(KeyError):
        measure.post_sfdr(tmp_path)


def test_post_power_sign_and_scale(tmp_path):
    write_log(tmp_path, ["supply_current = -2.5e-03", "supply_voltage = 1.2"])
    assert measure.post_power(tmp_path)["power_mw"] == pytest.approx(3.0)
    write_log(tmp_path, ["supply_current = -2.5e-03"])
    with pytest.raises(KeyError):
        measure.post_power(tmp_path)


def test_trim_code_bit_order():
    # 0b100101 = 37: bit 0 is the least significant
    found = {f"trim_bit_{index}": 1.08 * bit for index, bit in enumerate([1, 0, 1, 0, 0, 1])}
    found["supply_voltage"] = 1.08
    assert measure.trim_code(found) == 37
    found.update({f"trim_bit_{index}": 1.08 * bit for index, bit in enumerate([0, 1, 0, 1, 1, 0])})
    assert measure.trim_code(found) == 26


def test_trim_code_refuses_mid_levels_and_missing_bits():
    found = {f"trim_bit_{index}": 0.0 for index in range(6)}
    found["supply_voltage"] = 1.2
    found["trim_bit_3"] = 0.55
    with pytest.raises(measure.MeasureError):
        measure.trim_code(found)
    del found["trim_bit_5"]
    found["trim_bit_3"] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.trim_code(found)


def test_post_startup_cal(tmp_path):
    bits = [f"trim_bit_{index} = {1.2 * bit}" for index, bit in enumerate([0, 0, 0, 0, 0, 1])]
    write_log(tmp_path, ["held_0 = 0.0142", "held_1 = -0.0031", "held_2 = 0.0012", "t_release = 2.0185e-06",
                         "t_done = 2.2518e-06", "supply_voltage = 1.2"] + bits)
    figures = measure.post_startup_cal(tmp_path)
    assert figures["offset_mv"] == pytest.approx(3.1)
    assert figures["offset_untrimmed_mv"] == pytest.approx(14.2)
    assert figures["cal_periods"] == pytest.approx((2251.8 - 2018.5) / 32)
    assert figures["trim_code"] == 32
    write_log(tmp_path, ["held_0 = 0.0142", "held_1 = -0.0031", "t_release = 2.0185e-06", "t_done = 2.2518e-06"])
    with pytest.raises(measure.MeasureError):
        measure.post_startup_cal(tmp_path)
