import importlib.util
from pathlib import Path

import pytest

from digra.trim_search import search

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_cases", ROOT / "benches" / "logic" / "cases.py")
cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cases)

STEP = cases.STEP


def fields(line):
    return line.split()


# TRIAL CODES
def test_trial_codes_known_search():
    result = search(-20.6 * STEP, STEP)
    assert result.decisions == (0, 0, 1, 0, 1, 1)
    assert cases.trial_codes(result.decisions) == [32, 48, 56, 52, 54, 53]


def test_trial_codes_opposite_decisions():
    assert cases.trial_codes((1, 1, 0, 1, 0, 0)) == [32, 16, 8, 12, 10, 11]


@pytest.mark.parametrize("steps", [-40.2, -20.6, -0.3, 0.2, 13.3, 31.4])
def test_last_trial_and_decision_give_the_code(steps):
    result = search(steps * STEP, STEP)
    last = cases.trial_codes(result.decisions)[-1]
    assert (last & ~1 if result.decisions[-1] else last) == result.code


# CASE LINES
def test_case_line_carries_the_reference_result():
    line = fields(cases.case("probe", 10.2 * STEP))
    assert len(line) == 31
    assert line[0] == "probe"
    assert float(line[1]) == 10.2 * STEP
    assert line[13] == "21"  # code 21, as the reference model gives
    assert line[14] == "".join(map(str, search(10.2 * STEP, STEP).decisions))
    assert line[22] == "21"


def test_pulse_case_carries_both_results():
    line = fields(cases.case("pulse", -20.6 * STEP, pulse=3, after=13.3 * STEP))
    assert line[12] == "3"
    assert line[13] == "52"
    assert line[22] == "18"


@pytest.mark.parametrize("phase", [0.0, 32.0, -1.0, 40.0])
def test_release_on_or_outside_a_dump_edge_fails(phase):
    with pytest.raises(ValueError):
        cases.case("edge", 0.0, phase=phase)


def test_bad_offset_fails():
    with pytest.raises(ValueError):
        cases.case("garbled", "0.001")


# CASE SETS
def test_rtl_set_covers_the_sweeps():
    lines = [fields(line) for line in cases.all_cases()]
    assert len(lines) == 394
    assert len({line[0] for line in lines}) == len(lines)
    phases = {float(line[11]) for line in lines}
    assert {0.125 + 0.25 * index for index in range(128)} <= phases
    assert {int(line[12]) for line in lines} == {-1, *range(8)}
    assert any(float(line[4]) > 0 for line in lines) and any(float(line[4]) < 0 for line in lines)
    assert any(float(line[5]) != 0 for line in lines)
    assert {"0", "63"} <= {line[13] for line in lines}
    on_code = [line for line in lines if line[0].startswith("offset_") and float(line[21]) == 0.0]
    between = [line for line in lines if line[0].startswith("offset_") and abs(float(line[21])) > 0.45 * STEP]
    assert on_code and between


def test_gate_set_keeps_clear_of_dump_edges():
    lines = [fields(line) for line in cases.gate_cases()]
    phases = [float(line[11]) for line in lines]
    assert all(1.0 <= phase <= 31.0 for phase in phases)
    assert len({line[0] for line in lines}) == len(lines)


def test_main_writes_and_counts(tmp_path, capsys):
    path = tmp_path / "cases.txt"
    cases.main(["--set", "gate", "--out", str(path)])
    written = path.read_text().splitlines()
    assert capsys.readouterr().out.strip() == str(len(written))
    assert all(len(fields(line)) == 31 for line in written)
