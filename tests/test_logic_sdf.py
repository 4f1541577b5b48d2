import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("icarus_sdf", ROOT / "benches" / "logic" / "icarus_sdf.py")
icarus_sdf = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(icarus_sdf)

SAMPLE = (ROOT / "tests" / "cases" / "logic_sample.sdf").read_text()


def test_conditional_paths_dropped_and_plain_paths_kept():
    edited = icarus_sdf.for_icarus(SAMPLE)
    assert SAMPLE.count("(COND") == 5
    assert "(COND" not in edited
    assert edited.count("(IOPATH") == SAMPLE.count("(IOPATH") - 5
    assert "(IOPATH A1 X (0.1561:0.1561:0.1561) (0.1626:0.1626:0.1626))" in edited
    assert "(IOPATH CLK Q" in edited
    assert edited.count("(TIMINGCHECK") == 1


def test_operating_conditions_dropped():
    edited = icarus_sdf.for_icarus(SAMPLE)
    for key in ("VOLTAGE", "PROCESS", "TEMPERATURE"):
        assert f"({key} " in SAMPLE
        assert f"({key} " not in edited
    assert "(TIMESCALE 1ns)" in edited
    assert edited.count("(") == edited.count(")")


def test_not_an_sdf_fails():
    with pytest.raises(ValueError):
        icarus_sdf.for_icarus("corner slow\n")


def test_cond_on_one_line_dropped_alone():
    squeezed = SAMPLE.replace("(COND B1 == 1'b0\n     (IOPATH", "(COND B1 == 1'b0 (IOPATH", 1)
    edited = icarus_sdf.for_icarus(squeezed)
    assert "(COND" not in edited
    assert edited.count("(IOPATH") == SAMPLE.count("(IOPATH") - 5
    assert edited == icarus_sdf.for_icarus(SAMPLE)


def test_truncated_file_fails():
    with pytest.raises(ValueError):
        icarus_sdf.for_icarus(SAMPLE[: len(SAMPLE) - 20])
