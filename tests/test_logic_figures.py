import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("logic_figures", ROOT / "benches" / "logic" / "figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)

STA_SLOW = (CASES / "logic_sta_slow.log").read_text()
STA_FAST = (CASES / "logic_sta_fast.log").read_text()
ROUTE = (CASES / "logic_route.json").read_text()


def sta_log(corner, setup, hold):
    return (f"corner {corner}\nsetup_slack_ns {setup}\nhold_slack_ns {hold}\n"
            f"dec_setup_slack_ns {setup}\ntrim_setup_slack_ns 3.1\n")


# TESTBENCH FIGURES
def test_fault_log_figures():
    text = (CASES / "logic_rtl_fault.log").read_text()
    read = figures.read_figures(text, ["cases", "failures", "unknown_outputs", "done_periods_min"])
    assert read == {"cases": 394, "failures": 5472, "unknown_outputs": 0, "done_periods_min": 6.132}


def test_failure_lines_are_not_figures():
    text = "failure: offset_+1.60mV at 136.100 ns: code 40 after bit 5, expected 48\nfailures = 1\n"
    assert figures.read_figures(text, ["failures"]) == {"failures": 1}


@pytest.mark.parametrize("text", ["cases = 3\n", "failures = 0\nfailures = 0\n", "failures = many\n",
                                  "failures = nan\n", ""])
def test_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        figures.read_figures(text, ["failures"])


def test_case_count_must_match(tmp_path):
    log = tmp_path / "rtl.log"
    log.write_text("cases = 393\nfailures = 0\n")
    with pytest.raises(ValueError):
        figures.main(["log", str(log), "--need", "cases", "failures", "--cases", "394"])


def test_above_bound(tmp_path, capsys):
    log = tmp_path / "gate.log"
    log.write_text("output_delay_ns = 0.853\n")
    figures.main(["log", str(log), "--need", "output_delay_ns", "--above", "output_delay_ns=0.1", "--prefix", "gate_"])
    assert capsys.readouterr().out == "gate_output_delay_ns = 0.853\n"
    log.write_text("output_delay_ns = 0.000\n")
    with pytest.raises(ValueError):
        figures.main(["log", str(log), "--need", "output_delay_ns", "--above", "output_delay_ns=0.1"])


# OPENSTA
def test_sta_logs_of_the_routed_design():
    slow = figures.read_sta(STA_SLOW, "slow")
    fast = figures.read_sta(STA_FAST, "fast")
    assert slow["setup_slack_ns"] == 0.3222 and slow["hold_slack_ns"] == 0.4291
    assert fast["setup_slack_ns"] == 0.6114 and fast["hold_slack_ns"] == 0.1811


def test_worst_of_the_corners_in_both_orders():
    forward = figures.flow_figures(ROUTE, {"slow": sta_log("slow", 0.3, 0.5), "fast": sta_log("fast", 0.6, -0.2)})
    backward = figures.flow_figures(ROUTE, {"slow": sta_log("slow", 0.6, -0.2), "fast": sta_log("fast", 0.3, 0.5)})
    for read in (forward, backward):
        assert read["setup_slack_ns"] == 0.3
        assert read["hold_slack_ns"] == -0.2
    assert forward["fast_hold_slack_ns"] == -0.2 and backward["slow_hold_slack_ns"] == -0.2


def test_negative_slack_keeps_its_sign():
    read = figures.flow_figures(ROUTE, {"slow": sta_log("slow", -0.05, 0.4), "fast": sta_log("fast", 0.6, 0.2)})
    assert read["setup_slack_ns"] == -0.05


@pytest.mark.parametrize("text", [
    STA_SLOW.replace("dec_setup_slack_ns 0.3222", "dec_setup_slack_ns missing"),
    STA_SLOW.replace("hold_slack_ns 0.4291\n", ""),
    "Error: trim_sar.sdc, 26 STA-0110\n" + STA_SLOW,
    STA_SLOW.replace("corner slow", "corner fast"),
    "",
])
def test_bad_sta_log_fails(text):
    with pytest.raises(ValueError):
        figures.read_sta(text, "slow")


# ROUTER
def test_route_violations_of_the_routed_design():
    assert figures.read_route_violations(ROUTE) == 0
    metrics = json.loads(ROUTE)
    metrics["detailedroute__route__drc_errors"] = 15
    assert figures.read_route_violations(json.dumps(metrics)) == 15


@pytest.mark.parametrize("value", [None, -1, 1.5, True, "0"])
def test_bad_route_count_fails(value):
    metrics = json.loads(ROUTE)
    if value is None:
        del metrics["detailedroute__route__drc_errors"]
    else:
        metrics["detailedroute__route__drc_errors"] = value
    with pytest.raises(ValueError):
        figures.read_route_violations(json.dumps(metrics))


def test_garbled_route_metrics_fail():
    with pytest.raises(ValueError):
        figures.read_route_violations(ROUTE[: len(ROUTE) // 2])
