import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_plots  # noqa: E402
from digra.measure import MeasureError  # noqa: E402


def ammeters(integrator=2e-3):
    found = {f"current_{name}": 1e-4 for name in datasheet_plots.AMMETERS}
    found["current_integrator"] = integrator
    found["supply_current"] = -(integrator + 9e-4 + datasheet_plots.REFERENCE_W)
    return found


def test_block_power_in_milliwatts():
    power, total = datasheet_plots.block_power(ammeters(), 1.2)
    assert power["integrator"] == pytest.approx(2.4)
    assert power["dac"] == pytest.approx(0.12)
    assert total == pytest.approx(1.2 * (2e-3 + 9e-4 + 10e-6) * 1e3)


def test_block_power_catches_a_block_counted_twice_or_with_its_sign_swapped():
    found = ammeters()
    found["current_integrator"] *= 2
    with pytest.raises(MeasureError):
        datasheet_plots.block_power(found, 1.2)
    found = ammeters()
    found["current_integrator"] *= -1
    with pytest.raises(MeasureError):
        datasheet_plots.block_power(found, 1.2)


def test_block_power_needs_every_ammeter():
    found = ammeters()
    del found["current_clocking"]
    with pytest.raises(KeyError):
        datasheet_plots.block_power(found, 1.2)


def test_values_table_must_have_its_columns(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("name,corner\nsfdr,tt\n")
    with pytest.raises(MeasureError):
        datasheet_plots.rows(table)
    table.write_text("row,where,value,unit,netlist\nsfdr,tt,65.3,dB,layout\nsfdr,tt,60.1,dB,layout\n")
    with pytest.raises(MeasureError):
        datasheet_plots.figure(datasheet_plots.rows(table), "sfdr", "tt")


def test_sweep_table_reads_the_model_sweep():
    text = "Case          SNDR dB\ncarriers 2    46.48\ncarriers 1    63.80\ntone 100 MHz  59.44\ntone 50 MHz   59.24\n"
    carriers, tones = datasheet_plots.sweep_table(text)
    assert carriers == [(1, 63.8), (2, 46.48)]
    assert tones == [(50.0, 59.24), (100.0, 59.44)]


def test_sweep_table_fails_on_a_failed_point_or_an_empty_table():
    with pytest.raises(ValueError):
        datasheet_plots.sweep_table("carriers 1    failed: no solution\ntone 50 MHz   59.24\n")
    with pytest.raises(MeasureError):
        datasheet_plots.sweep_table("Case  SNDR dB\n")
