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


def test_elapsed_seconds_takes_the_end_of_the_run():
    text = "Total elapsed time (seconds) = 3.5 \nTotal analysis time (seconds) = 1.0\nTotal elapsed time (seconds) = 42.1 \n"
    assert measure.elapsed_seconds(text) == 42.1
    with pytest.raises(measure.MeasureError):
        measure.elapsed_seconds("Total analysis time (seconds) = 1.0\n")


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
    (folder / "run.log").write_text("\n".join(lines + ["Total analysis time (seconds) = 30",
                                                      "Total elapsed time (seconds) = 31"]) + "\n")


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
    lines += ["burst_start = 3.05e-08", "burst_stop = 3.95e-08", "baseline_start = 1e-08"]
    write_log(folder, [line for line in lines if line.split(" =")[0] not in drop])
    write_pin_table(folder, *burst_record())


def write_pin_table(folder, time, vectors):
    write_table(folder / "function_pins.txt", time, vectors)


def test_post_function(tmp_path):
    function_log(tmp_path)
    figures = measure.post_function(tmp_path)
    assert figures["held_vppd"] == pytest.approx(0.998)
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
    assert figures["pin_charge_fc"] == pytest.approx(60, rel=0.02)
    assert figures["non_overlap_max_ps"] == pytest.approx(30, abs=2)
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


def test_held_swing_is_twice_the_smaller_peak_in_either_order():
    assert measure.held_swing([0.45, 0.5, 0.0, -0.5, 0.5, 0.0]) == pytest.approx(0.9)
    assert measure.held_swing([0.5, 0.5, 0.0, -0.45, 0.5, 0.0]) == pytest.approx(0.9)
    assert measure.held_swing([0.5, 0.5, 0.0, -0.5, 0.4, 0.0]) == pytest.approx(0.8)
    assert measure.held_swing([-0.004, -0.007, 0.03, -1.18, -0.04, -0.01]) == pytest.approx(-0.08)
    with pytest.raises(measure.MeasureError):
        measure.held_swing([0.5, 0.5, 0.0, -0.5, 0.5])


def test_post_function_leaves_out_what_a_failed_measure_needs(tmp_path):
    function_log(tmp_path, drop=("t_done", "dump_open"))
    (tmp_path / "run.log").write_text((tmp_path / "run.log").read_text()
                                      + " meas tran t_done when done_level=0 rise=1 failed!\n"
                                      + " meas tran dump_open when dump_gate=0 fall=1 failed!\n")
    figures = measure.post_function(tmp_path)
    assert "cal_periods" not in figures
    assert "open_margin_ns" not in figures and "chip1_margin_ns" not in figures
    assert figures["unmeasured_figures"] == 3
    assert figures["held_vppd"] == pytest.approx(0.998)
    assert figures["clear_margin_ns"] == pytest.approx(0.18)


def test_post_function_counts_no_miss_in_a_whole_log(tmp_path):
    function_log(tmp_path)
    assert measure.post_function(tmp_path)["unmeasured_figures"] == 0


def test_post_function_counts_a_burst_without_chopping(tmp_path):
    function_log(tmp_path)
    time, vectors = burst_record()
    vectors[4] = np.full_like(time, 1.2)
    write_pin_table(tmp_path, time, vectors)
    figures = measure.post_function(tmp_path)
    assert "pin_charge_fc" not in figures
    assert figures["unmeasured_figures"] == 1
    assert figures["held_vppd"] == pytest.approx(0.998)


def test_post_function_needs_its_pin_table(tmp_path):
    function_log(tmp_path)
    (tmp_path / "function_pins.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.post_function(tmp_path)


def test_post_function_without_a_held_window(tmp_path):
    function_log(tmp_path, drop=("held_3",))
    (tmp_path / "run.log").write_text((tmp_path / "run.log").read_text() + " meas tran held_3 find v(held_b) at=542n failed!\n")
    figures = measure.post_function(tmp_path)
    assert "held_vppd" not in figures and "memory_mv" not in figures
    assert figures["unmeasured_figures"] == 2


def test_post_function_missing_without_a_failure_is_an_error(tmp_path):
    function_log(tmp_path, drop=("t_done",))
    with pytest.raises(KeyError):
        measure.post_function(tmp_path)


SEARCH = [(0.0123, 1), (-0.0081, 0), (0.0042, 1), (-0.0019, 0), (0.0011, 1), (-0.0004, 0)]
TRIM_LOG = ["held_0 = -0.0123", "held_1 = 0.0008", "held_2 = -0.0011"]
CHIPS_LOG = TRIM_LOG + ["steady_b = 0.0004", "steady_a = -0.0002", "pattern_b = 0.0001", "pattern_a = -0.0015"]


def trim_table(search=SEARCH, window=32e-9):
    """Logic waveforms of a search: decision k strobes at the start of window k + 1, READY 2 ns later, DONE after the last."""
    time = np.arange(0, (len(search) + 3) * window, 0.05e-9)
    phase = time % window
    code_bit = np.where(time > 40.2e-9, 1.2, 0.0)
    reset_bit = np.where(time > 15.5e-9, 1.2, 0.0)  # set by RST_N low, 0.5 ns before a GATE edge
    quiet = np.zeros_like(time)
    gate = np.where(phase > 16e-9, 1.2, 0.0)
    strobe = np.where((phase > 0.3e-9) & (phase < 16e-9) & (time > window), 1.2, 0.0)
    ready = np.where((phase > 2.3e-9) & (phase < 16e-9) | (time < 0.5e-9), 1.2, 0.0)
    decision, comparator_in = np.zeros_like(time), np.zeros_like(time)
    for index, (value, high) in enumerate(search):
        start = (index + 1) * window
        comparator_in[(time >= start - 16e-9) & (time < start + window - 16e-9)] = value
        decision[time >= start + 1.3e-9] = 1.2 * high
    done = np.where(time > (len(search) * window + 10e-9), 1.2, 0.0)
    return time, [code_bit, quiet, quiet, quiet, quiet, reset_bit, gate, decision, ready, strobe, comparator_in, done]


def write_table(path, time, vectors):
    rows = [" ".join(f"{moment:.6e} {vector[index]:.6e}" for vector in vectors) for index, moment in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def write_trim_table(folder, search=SEARCH):
    write_table(folder / "trim_logic.txt", *trim_table(search))
    write_table(folder / "trim_nodes.txt", *node_table())


def node_table(done_window=7, windows=15, x_levels=None, slopes=None, held=None, release=33.5e-9, window=32e-9):
    """DUMP high for the first chip of each window, BANK high in even windows, RST_N released at release, DONE
    rising 4 ns into done_window, each window's sample held on its bank through the next window (held maps window
    to value; by default window 8 holds 0.8 mV and window 9 -1.1 mV), and XP-XN and a ramp of the integrator output
    of a given level and slope in each window (calibration: -0.36 mV and 0.62 mV/ns; later windows: +1.2 mV and
    0.76 mV/ns)."""
    x_levels, slopes = x_levels or {}, slopes or {}
    held = held if held is not None else {8: 0.8e-3, 9: -1.1e-3}
    time = np.arange(0, windows * window + 5e-9, 0.1e-9)
    index = np.floor(time / window).astype(int)
    phase = time - index * window
    dump = np.where(phase < 1e-9, 1.2, 0.0)
    bank = np.where(index % 2 == 0, 1.2, 0.0)
    rst_n = np.where(time > release, 1.2, 0.0)
    done = np.where(time > done_window * window + 4e-9, 1.2, 0.0)
    sample = np.array([held.get(k - 1, 0.05) for k in index])
    held_a = np.where(index % 2 == 1, sample, 0.2)
    held_b = np.where(index % 2 == 0, sample, -0.2)
    x_diff = np.array([x_levels.get(k, -0.36e-3 if k <= done_window - 1 else 1.2e-3) for k in index])
    slope = np.array([slopes.get(k, 0.62e6 if k <= done_window - 1 else 0.76e6) for k in index])
    out_diff = slope * np.maximum(phase - 1e-9, 0)
    return time, [dump, done, bank, rst_n, held_a, held_b, x_diff, out_diff]


def nodes_of(vectors):
    return dict(zip(measure.NODE_VECTORS, vectors))


def test_post_trim(tmp_path):
    write_log(tmp_path, TRIM_LOG)
    write_trim_table(tmp_path)
    figures = measure.post_trim(tmp_path)
    assert figures["offset_mv"] == pytest.approx(1.1)
    assert figures["offset_untrimmed_mv"] == pytest.approx(12.3)
    assert figures["trim_margin_ns"] == pytest.approx(48.0 - 40.2, abs=0.06)
    assert figures["dec_ready_lead_ns"] == pytest.approx(37.0 - 36.0, abs=0.06)
    assert figures["trim_code"] == 33
    assert figures["bank_difference_mv"] == pytest.approx(1.9)
    assert figures["xdiff_cal_mv"] == pytest.approx(-0.36, rel=0.01)
    assert figures["xdiff_clean_mv"] == pytest.approx(1.2, rel=0.01)
    assert figures["slope_cal_mv_ns"] == pytest.approx(0.62, rel=0.01)
    assert figures["slope_clean_mv_ns"] == pytest.approx(0.76, rel=0.01)
    assert figures["cal_clean_mv"] == pytest.approx(0.14 * 31, rel=0.01)


def test_window_slope_weights_time_not_points():
    # A ramp of 0.5 mV/ns with a 1 ns wide, 3 mV bump at chip 4 that carries a thousand of the simulator's points: a
    # fit on the points alone reads 0.29 mV/ns, the even grid the ramp plus the bump's small share.
    window, chip = 32e-9, 1e-9
    crowd = np.linspace(3.6 * chip, 4.4 * chip, 1000)
    time = np.unique(np.concatenate([np.arange(0, window, 0.1e-9), crowd]))

    def bump(moment):
        return 3e-3 * np.clip(1 - abs(moment - 4 * chip) / (0.5 * chip), 0, None)

    assert measure.window_slope(time, 0.5e6 * time, 0, window) == pytest.approx(0.5e6, rel=1e-3)
    assert measure.window_slope(time, -0.5e6 * time, 0, window) == pytest.approx(-0.5e6, rel=1e-3)
    grid = np.linspace(2 * chip, 16 * chip, 281)
    expected = np.polyfit(grid, 0.5e6 * grid + bump(grid), 1)[0]
    assert expected == pytest.approx(0.4675e6, rel=0.01)
    assert measure.window_slope(time, 0.5e6 * time + bump(time), 0, window) == pytest.approx(expected, rel=0.01)


def test_post_trim_needs_the_release(tmp_path):
    write_log(tmp_path, TRIM_LOG)
    write_table(tmp_path / "trim_logic.txt", *trim_table())
    write_table(tmp_path / "trim_nodes.txt", *node_table(release=1.0))
    with pytest.raises(measure.MeasureError, match="RST_N"):
        measure.post_trim(tmp_path)


def test_calibration_terms_pick_the_windows_around_done():
    time, vectors = node_table(x_levels={5: 9e-3, 6: -0.5e-3, 7: 9e-3, 8: 0.2e-3, 9: 0.4e-3, 10: 9e-3},
                               slopes={6: 0.9e6, 8: 0.5e6, 9: 0.3e6})
    calibration, later = measure.calibration_terms(time, nodes_of(vectors))
    assert calibration == (pytest.approx(-0.5e-3, rel=0.01), pytest.approx(0.9e6, rel=0.01))
    assert later[0] == (pytest.approx(0.2e-3, rel=0.02), pytest.approx(0.5e6, rel=0.01))
    assert later[1] == (pytest.approx(0.4e-3, rel=0.02), pytest.approx(0.3e6, rel=0.01))
    figures = measure.calibration_figures(calibration, later)
    assert figures["xdiff_clean_mv"] == pytest.approx(0.3, rel=0.02)
    assert figures["cal_clean_mv"] == pytest.approx((0.4 - 0.9) * 31, rel=0.01)
    time, vectors = node_table(done_window=9)
    calibration, later = measure.calibration_terms(time, nodes_of(vectors))
    assert calibration[0] == pytest.approx(-0.36e-3, rel=0.01) and len(later) == 2


def test_held_after_done_follows_the_bank():
    time, vectors = node_table()
    assert measure.held_after_done(time, nodes_of(vectors)) == [pytest.approx(0.8e-3), pytest.approx(-1.1e-3)]
    time, vectors = node_table(done_window=8, held={9: 2.5e-3, 10: -0.3e-3})
    assert measure.held_after_done(time, nodes_of(vectors)) == [pytest.approx(2.5e-3), pytest.approx(-0.3e-3)]
    short = time < 11 * 32e-9 + 20e-9
    with pytest.raises(measure.MeasureError):
        measure.held_after_done(time[short], {name: vector[short] for name, vector in nodes_of(vectors).items()})


def test_calibration_terms_refuse_a_record_without_room():
    time, vectors = node_table()
    nodes = nodes_of(vectors)
    with pytest.raises(measure.MeasureError):
        measure.calibration_terms(time, dict(nodes, done=np.zeros_like(time)))
    with pytest.raises(measure.MeasureError):
        measure.calibration_terms(time, dict(nodes, dump=np.zeros_like(time)))
    for late in (0, 13):
        late_time, vectors = node_table(done_window=late)
        with pytest.raises(measure.MeasureError):
            measure.calibration_terms(late_time, nodes_of(vectors))


def test_post_trim_refuses_a_deck_out_of_step(tmp_path):
    write_log(tmp_path, TRIM_LOG)
    write_trim_table(tmp_path)
    write_table(tmp_path / "trim_nodes.txt", *node_table(done_window=8, held={9: 0.8e-3, 10: -1.1e-3}))
    assert measure.post_trim(tmp_path)["offset_mv"] == pytest.approx(1.1)
    write_table(tmp_path / "trim_nodes.txt", *node_table(done_window=8))
    with pytest.raises(measure.MeasureError):
        measure.post_trim(tmp_path)


def test_post_trim_case(tmp_path):
    write_log(tmp_path, [])
    write_trim_table(tmp_path)
    write_table(tmp_path / "trim_nodes.txt", *node_table(done_window=8, held={9: -2.5e-3, 10: 0.3e-3}, release=50e-9))
    figures = measure.post_trim_case(tmp_path)
    assert figures["offset_mv"] == pytest.approx(2.5)
    assert figures["offset_first_mv"] == pytest.approx(-2.5)
    assert figures["cal_periods"] == pytest.approx((8 * 32 + 4 - 50) / 32, abs=0.01)
    assert figures["xdiff_cal_mv"] == pytest.approx(-0.36, rel=0.01)
    write_table(tmp_path / "trim_nodes.txt", *node_table(done_window=8, release=270e-9))
    with pytest.raises(measure.MeasureError):
        measure.post_trim_case(tmp_path)


def test_post_trim_needs_its_node_table(tmp_path):
    write_log(tmp_path, TRIM_LOG)
    write_trim_table(tmp_path)
    (tmp_path / "trim_nodes.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.post_trim(tmp_path)


def test_post_trim_chip_terms(tmp_path):
    write_log(tmp_path, CHIPS_LOG)
    write_trim_table(tmp_path)
    figures = measure.post_trim_chips(tmp_path)
    assert figures["offset_mv"] == pytest.approx(1.1)
    assert figures["offset_a_mv"] == pytest.approx(0.8)
    assert figures["offset_b_mv"] == pytest.approx(-1.1)
    assert figures["bank_difference_mv"] == pytest.approx(1.9)
    assert figures["offset_steady_mv"] == pytest.approx(0.4)
    assert figures["offset_pattern_mv"] == pytest.approx(1.5)
    assert figures["lfsr_steady_mv"] == pytest.approx(-0.15 - 0.1)
    assert figures["pattern_steady_mv"] == pytest.approx(-0.7 - 0.1)
    assert figures["xdiff_steady_mv"] == pytest.approx(1.2, rel=0.01)
    assert figures["cal_steady_mv"] == pytest.approx(0.14 * 31, rel=0.01)
    assert "offset_steady_mv" not in measure.post_trim(tmp_path)
    write_log(tmp_path, [line for line in CHIPS_LOG if not line.startswith("pattern_a")])
    with pytest.raises(KeyError):
        measure.post_trim_chips(tmp_path)


def test_search_decisions_and_bounds_in_either_order(tmp_path):
    time, vectors = trim_table()
    decisions = measure.search_decisions(time, vectors[9], vectors[8], vectors[7], vectors[10], vectors[11])
    assert [high for _, high in decisions] == [high for _, high in SEARCH]
    assert [value for value, _ in decisions] == pytest.approx([value for value, _ in SEARCH])
    assert measure.threshold_bounds(decisions) == (pytest.approx(-0.0004), pytest.approx(0.0011))
    assert measure.threshold_bounds(decisions[::-1]) == (pytest.approx(-0.0004), pytest.approx(0.0011))
    write_log(tmp_path, TRIM_LOG)
    write_trim_table(tmp_path)
    figures = measure.post_trim(tmp_path)
    assert figures["search_threshold_mv"] == pytest.approx(0.35)
    assert figures["search_bracket_mv"] == pytest.approx(1.5)


def test_search_one_sided_and_short():
    assert measure.threshold_bounds([(0.01, 1), (0.004, 1)]) == (None, 0.004)
    assert measure.threshold_bounds([(-0.01, 0), (-0.004, 0)]) == (-0.004, None)
    time, vectors = trim_table(SEARCH[:5])
    with pytest.raises(measure.MeasureError):
        measure.search_decisions(time, vectors[9], vectors[8], vectors[7], vectors[10], vectors[11])
    vectors[11][:] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.search_decisions(time, vectors[9], vectors[8], vectors[7], vectors[10], vectors[11], count=5)


def test_final_code_reads_bit_zero_first():
    high, low = np.array([0.0, 1.2]), np.array([1.2, 0.0])
    assert measure.final_code([high, low, low, low, low, high], 1.2) == 33
    assert measure.final_code([low, high, high, high, high, low], 1.2) == 30
    with pytest.raises(measure.MeasureError):
        measure.final_code([high, low, low, low, low, np.array([0.0, 0.6])], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.final_code([high] * 5, 1.2)


def test_post_trim_needs_its_table(tmp_path):
    write_log(tmp_path, TRIM_LOG)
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
    assert figures["h3_dbc"] == pytest.approx(-52.0, abs=0.01)
    assert figures["image_dbc"] == pytest.approx(-58.0, abs=0.01)
    assert figures["h2_dbc"] == pytest.approx(-61.0, abs=0.01)
    assert figures["summing_ramp_mv"] == pytest.approx(8.0)


def test_post_sfdr_names_spurs_from_the_carrier_bin(tmp_path):
    # a carrier at bin 3: second harmonic at 6, third at 9, image at 13
    held = tone(carrier_bin=3, spurs=[(9, -55.0, 0.0), (13, -60.0, 0.0), (6, -65.0, 0.0)])
    write_log(tmp_path, [f"held_{index} = {value:.9e}" for index, value in enumerate(held)] + RAMPS)
    figures = measure.post_sfdr(tmp_path)
    assert figures["carrier_bin"] == 3
    assert figures["h3_dbc"] == pytest.approx(-55.0, abs=0.01)
    assert figures["image_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["h2_dbc"] == pytest.approx(-65.0, abs=0.01)


def test_folded_bins():
    assert measure.spur_bins(5) == {"h2_dbc": 10, "h3_dbc": 15, "image_dbc": 11}
    assert measure.spur_bins(11) == {"h2_dbc": 10, "h3_dbc": 1, "image_dbc": 5}
    assert measure.folded(27) == 5 and measure.folded(16) == 16 and measure.folded(-3) == 3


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


def test_post_cpu(tmp_path):
    write_log(tmp_path, ["cm_error_mv = 7.0"])
    assert measure.post_cpu(tmp_path) == {"cpu_s": 30}
    (tmp_path / "run.log").write_text("cm_error_mv = 7.0\n")
    with pytest.raises(measure.MeasureError):
        measure.post_cpu(tmp_path)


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


# COMPARATOR
def comparator_waves(levels, delays, lead=1.0e-9, window=12e-9, first=1e-9):
    """STB, DEC and READY of a run of decisions, DEC starting low and moving to each level after its delay."""
    time = np.arange(0, first + len(levels) * window, 2e-12)
    strobe, decision, ready = (np.zeros_like(time) for _ in range(3))
    state = 0
    for index, (level, delay) in enumerate(zip(levels, delays)):
        start = first + index * window + 0.3e-9
        on = (time >= start) & (time < start + 6.7e-9)
        strobe[on] = 1.2
        if level != state:
            decision[time >= start + delay] = 1.2 * level
            state = level
        ready[(time >= start + delay + lead) & on] = 1.2
    return time, strobe, decision, ready


def test_comparator_sequence_known_answer():
    delays = [1.0e-9, 2.5e-9, 1.0e-9, 1.5e-9]
    time, strobe, decision, ready = comparator_waves(measure.COMPARATOR_EXPECTED, delays)
    wrong, slowest, lead = measure.comparator_sequence(time, strobe, decision, ready)
    assert wrong == 0
    assert slowest == pytest.approx(2.5e-9, abs=5e-12)
    assert lead == pytest.approx(1.0e-9, abs=5e-12)
    delays[1], delays[3] = delays[3], delays[1]
    time, strobe, decision, ready = comparator_waves(measure.COMPARATOR_EXPECTED, delays, lead=0.9e-9)
    assert measure.comparator_sequence(time, strobe, decision, ready)[1:] == (
        pytest.approx(2.5e-9, abs=5e-12), pytest.approx(0.9e-9, abs=5e-12))
    assert measure.comparator_sequence(*comparator_waves(measure.COMPARATOR_EXPECTED, [1e-9, 1.5e-9, 1e-9, 2.5e-9]))[1] == (
        pytest.approx(2.5e-9, abs=5e-12))


def test_comparator_sequence_counts_wrong_decisions():
    levels = list(measure.COMPARATOR_EXPECTED)
    levels[3] = 1  # 10 uV down after 0.4 V up, kept high
    time, strobe, decision, ready = comparator_waves(levels, [1e-9] * 4)
    assert measure.comparator_sequence(time, strobe, decision, ready)[0] == 1
    levels[2] = 0
    time, strobe, decision, ready = comparator_waves(levels, [1e-9] * 4)
    assert measure.comparator_sequence(time, strobe, decision, ready)[0] == 2


def test_comparator_sequence_refuses_a_missing_strobe():
    time, strobe, decision, ready = comparator_waves(measure.COMPARATOR_EXPECTED[:3], [1e-9] * 3)
    with pytest.raises(measure.MeasureError):
        measure.comparator_sequence(time, strobe, decision, ready)


def test_bisected_refuses_the_end_of_the_range():
    assert measure.bisected({"offset_a": -1.2e-3, "offset_range": 8e-3}, "offset_a") == -1.2e-3
    with pytest.raises(measure.MeasureError):
        measure.bisected({"offset_a": 7.998e-3, "offset_range": 8e-3}, "offset_a")
    with pytest.raises(KeyError):
        measure.bisected({"offset_a": 1e-3}, "offset_a")


def test_post_comparator(tmp_path):
    write_log(tmp_path, ["offset_a = 4.0e-04", "offset_b = -1.0e-03", "offset_range = 8e-3"])
    time, strobe, decision, ready = comparator_waves(measure.COMPARATOR_EXPECTED, [2e-9] * 4)
    rows = [f"{moment:.6e} {strobe[index]:.4e} {moment:.6e} {decision[index]:.4e} {moment:.6e} {ready[index]:.4e}"
            for index, moment in enumerate(time)]
    (tmp_path / "comparator_sequence.txt").write_text("\n".join(rows) + "\n")
    figures = measure.post_comparator(tmp_path)
    assert figures["offset_mv"] == pytest.approx(-0.3)
    assert figures["offset_magnitude_mv"] == pytest.approx(1.0)
    assert figures["decision_ns"] == pytest.approx(2.0, abs=0.01)
    (tmp_path / "comparator_sequence.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.post_comparator(tmp_path)


# DAC
def dac_currents(step=200e-9, common=300e-9, bump=None):
    codes = np.arange(64)
    difference = step * (codes - 32.0)
    if bump:
        code, share = bump
        difference[code:] += share * step
    return codes, common / 2 + difference / 2, common / 2 - difference / 2


def test_dac_linearity_known_step():
    linearity = measure.dac_linearity(*dac_currents(bump=(32, 0.2)))
    assert linearity["dnl"] == pytest.approx(1.2 / (1 + 0.2 / 63) - 1, rel=1e-6)
    assert linearity["step"] == pytest.approx(200e-9 * (1 + 0.2 / 63))
    assert linearity["common_mode"] == pytest.approx(300e-9)
    assert measure.dac_linearity(*dac_currents(bump=(5, -0.3)))["dnl"] == pytest.approx(1 - 0.7 / (1 - 0.3 / 63), rel=1e-6)


def test_dac_linearity_refuses_swapped_or_short_sweeps():
    codes, positive, negative = dac_currents()
    with pytest.raises(measure.MeasureError):
        measure.dac_linearity(codes, negative, positive)
    with pytest.raises(measure.MeasureError):
        measure.dac_linearity(codes[:63], positive[:63], negative[:63])


def gate_pulses(taus, final=6e-6, window=16e-9):
    time = np.arange(0, len(taus) * window + 1e-9, 5e-12)
    gate, current = np.zeros_like(time), np.zeros_like(time)
    for index, tau in enumerate(taus):
        rise = index * window + window / 2
        on = (time >= rise) & (time < rise + window / 2)
        gate[on] = 1.2
        current[on] = final * (1 - np.exp(-(time[on] - rise) / tau))
    return time, gate, current


def test_settling_times_known_answer_in_either_order():
    band = 50e-9
    time, gate, current = gate_pulses([0.1e-9, 0.2e-9])
    times = measure.settling_times(time, gate, current, band)
    assert times[1] == pytest.approx(0.2e-9 * math.log(6e-6 / band), abs=10e-12)
    assert times[0] == pytest.approx(0.1e-9 * math.log(6e-6 / band), abs=10e-12)
    time, gate, current = gate_pulses([0.2e-9, 0.1e-9])
    assert max(measure.settling_times(time, gate, current, band)) == pytest.approx(0.2e-9 * math.log(6e-6 / band), abs=10e-12)


def test_settling_times_refuses_an_open_pulse():
    time, gate, current = gate_pulses([0.1e-9])
    gate[-10:] = 1.2
    gate[time > 15e-9] = 1.2
    with pytest.raises(measure.MeasureError):
        measure.settling_times(time, gate, current, 50e-9)


# CHOPPING BURST
def burst_record(inp_charge=60e-15, inn_charge=40e-15, plus_gap=30e-12, minus_gap=20e-12, gate_lead=0.0):
    """Pins behind 50 ohm with 10 uA of steady current and a 100 ps triangle of known charge at each of 8 chip edges
    from 31 to 38 ns; PHP falls at odd ns and PHM rises plus_gap later, PHM falls at even ns and PHP rises minus_gap
    later. The PHM-side gates rise gate_lead early."""
    time = np.arange(0, 45e-9, 1e-12)
    edges = [31e-9 + index * 1e-9 for index in range(8)]
    plus = np.where(time < 31e-9, 1.2, 0.0)
    minus = np.zeros_like(time)
    for index, edge in enumerate(edges):
        if index % 2 == 0:
            minus[time >= edge + plus_gap] = 1.2
            plus[time >= edge] = 0.0
        else:
            plus[time >= edge + minus_gap] = 1.2
            minus[time >= edge] = 0.0
    def pulses(charge):
        current = np.full_like(time, 10e-6)
        for edge in edges:
            shape = np.clip(1 - np.abs(time - edge - 50e-12) / 50e-12, 0, None)
            current += shape * charge / 50e-12
        return current
    drive = np.full_like(time, 0.35)
    inp, inn = drive - 50 * pulses(inp_charge), drive - 50 * pulses(inn_charge)
    shifted = np.interp(time + gate_lead, time, minus)
    gates = [inp + plus, inn + plus, inp + shifted, inn + shifted]
    return time, [drive, inp, drive, inn, plus, minus, *gates]


def test_chopping_burst_known_answer():
    time, vectors = burst_record()
    figures = measure.chopping_burst(time, vectors, 30.5e-9, 39.5e-9, 10e-9)
    assert figures["chip_edges"] == 8
    assert figures["pin_charge_inp_fc"] == pytest.approx(60, rel=0.01)
    assert figures["pin_charge_inn_fc"] == pytest.approx(40, rel=0.01)
    assert figures["pin_charge_fc"] == pytest.approx(60, rel=0.01)
    assert figures["pin_dip_mv"] == pytest.approx(60, rel=0.02)
    assert figures["non_overlap_min_ps"] == pytest.approx(20, abs=1)
    assert figures["non_overlap_max_ps"] == pytest.approx(30, abs=1)
    assert figures["gate_overlap_ps"] == pytest.approx(0, abs=0.5)


def test_chopping_burst_worst_pin_in_either_order():
    time, vectors = burst_record(inp_charge=40e-15, inn_charge=-70e-15)
    figures = measure.chopping_burst(time, vectors, 30.5e-9, 39.5e-9, 10e-9)
    assert figures["pin_charge_fc"] == pytest.approx(70, rel=0.01)
    assert figures["pin_charge_inn_fc"] == pytest.approx(-70, rel=0.01)
    assert figures["pin_dip_mv"] == pytest.approx(70, rel=0.02)
    time, vectors = burst_record(plus_gap=45e-12, minus_gap=25e-12)
    figures = measure.chopping_burst(time, vectors, 30.5e-9, 39.5e-9, 10e-9)
    assert figures["non_overlap_min_ps"] == pytest.approx(25, abs=1)
    assert figures["non_overlap_max_ps"] == pytest.approx(45, abs=1)


def test_chopping_burst_gate_overlap():
    # PHM-side gates rising 80 ps early overlap the PHP-side gates by 80 ps less the phase gap at the PHP falls
    time, vectors = burst_record(gate_lead=80e-12)
    figures = measure.chopping_burst(time, vectors, 30.5e-9, 39.5e-9, 10e-9)
    assert figures["gate_overlap_ps"] == pytest.approx((80 - 30) / 2, abs=2)


def test_chopping_burst_refuses_bad_input():
    time, vectors = burst_record()
    with pytest.raises(measure.MeasureError):
        measure.chopping_burst(time, vectors[:9], 30.5e-9, 39.5e-9, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.chopping_burst(time, vectors, 30.5e-9, 39.5e-9, 25e-9)
    with pytest.raises(measure.MeasureError):
        measure.chopping_burst(time, vectors, 40.5e-9, 44.5e-9, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.chopping_burst(time, vectors, 30.5e-9, 50e-9, 10e-9)
