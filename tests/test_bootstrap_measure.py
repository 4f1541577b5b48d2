import numpy as np
import pytest

from digra import measure

CELL = """.subckt toy VDD VSS CLK EN VIN GATE size=1
* a bootstrap in miniature
XMA X CLK VSS VSS sg13_lv_nmos w={2u*size} l=0.13u
+ ng=1 $ continued
XMB GATE X TOP TOP sg13_lv_pmos w=1u l=0.13u
XCB TOP X cap_cmim w=5u l=5u
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
"""

DECK = """* toy bench
.param level=0.3
xinv clk clkn vdd 0 sg13g2_inv_1
xboot vdd 0 clk vdd pin gate toy size=2
xsw drain gate pin 0 sg13_lv_nmos w=4u l=0.13u
xres drain sum 0 rppd w=1u l=15u b=0 m=1
.control
tran 1p 9n
.endc
.end
"""


def devices():
    subcircuits, _ = measure.netlist(CELL)
    own, top = measure.netlist(DECK)
    return measure.mos_devices(top, {**subcircuits, **own})


# NETLIST
def test_devices_are_flattened_with_ngspice_names():
    found = dict(devices())
    assert found["xboot.xma"] == ("xboot.x", "clk", "0", "0")
    assert found["xboot.xmb"] == ("gate", "xboot.x", "xboot.top", "xboot.top")
    assert found["xinv.xn0"] == ("clk", "clkn", "0", "0")
    assert found["xsw"] == ("drain", "gate", "pin", "0")
    assert len(found) == 5


def test_unknown_models_and_wrong_ports_fail():
    with pytest.raises(measure.MeasureError):
        measure.mos_devices(measure.netlist("xa a b mystery\n")[1], {})
    subcircuits, _ = measure.netlist(CELL)
    with pytest.raises(measure.MeasureError):
        measure.mos_devices(measure.netlist("xb vdd 0 clk toy\n")[1], subcircuits)
    with pytest.raises(measure.MeasureError):
        measure.netlist(".subckt open a b\nxm a b a a sg13_lv_nmos w=1u l=0.13u\n")


# TERMINAL PAIRS
def waves(time, **nodes):
    return {"time": time, **{f"v({name})": value for name, value in nodes.items()}}


def test_stress_finds_the_largest_pair_in_either_order():
    time = np.linspace(0, 1e-9, 11)
    ramp = np.linspace(0, 1.3, 11)
    pairs = [("m1", ("d1", "g1", "0", "0")), ("m2", ("d2", "g2", "s2", "0"))]
    first = measure.terminal_stress(pairs, waves(time, d1=ramp, g1=0 * ramp, d2=0.5 * ramp, g2=0.2 * ramp, s2=0 * ramp))
    assert first[0] == pytest.approx(1.3) and first[1] == "m1" and first[2] == "drain-gate"
    second = measure.terminal_stress(pairs, waves(time, d1=0.5 * ramp, g1=0.2 * ramp, d2=0 * ramp, g2=1.1 * ramp, s2=-0.2 * ramp))
    assert second[0] == pytest.approx(1.69) and second[1] == "m2" and second[2] == "gate-source"


def test_stress_needs_every_node():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.terminal_stress([("m1", ("d1", "g1", "s1", "0"))], waves(time, d1=time, g1=time))


# EDGES, CHARGE AND RISE
def cycle(q_on=60e-15, q_off=-20e-15, gate_on=40e-15, rise=180e-12, level=0.35, vdd=1.2, steady=50e-6):
    """Two clock cycles with current pulses of known area at the edges of the second, read from 5 and 7 ns."""
    time = np.arange(0, 9e-9, 1e-12)
    clock = vdd * (((time > 1e-9) & (time < 3e-9)) | ((time > 5e-9) & (time < 7e-9)))
    on = (time > 5e-9) & (time < 7e-9)

    def pulse(start, area, width=100e-12):
        return area / width * ((time >= start) & (time < start + width))

    pin = np.full_like(time, level)
    gate = np.where(on, np.clip((time - 5e-9) / rise, 0, 1) * (level + 0.95 * vdd), 0.0)
    gate = np.where(on & (time - 5e-9 > rise), level + 0.95 * vdd, gate)
    load = steady * on
    # the source gives the load's steady current and the pulses
    source = -(load + pulse(5.01e-9, q_on) + pulse(7.01e-9, q_off))
    gate_current = pulse(5.0e-9, gate_on) - pulse(7.0e-9, gate_on)
    return {"time": time, "v(vdd)": np.full_like(time, vdd), "v(clk_chopper)": clock, "v(pin_chopper)": pin,
            "v(gate_chopper)": gate, "i(vsource_chopper)": source, "i(vsum)": load, "i(vgate_chopper)": gate_current}


def test_edge_charges_net_of_the_steady_current():
    edge = measure.bootstrap_edges(cycle(), "chopper", "vsum")
    assert edge["q_on"] == pytest.approx(60e-15, rel=0.02)
    assert edge["q_off"] == pytest.approx(-20e-15, rel=0.02)
    assert edge["qg_on"] == pytest.approx(40e-15, rel=0.02)
    assert edge["ratio_on"] == pytest.approx(1.5, rel=0.03)
    assert edge["ratio_off"] == pytest.approx(0.5, rel=0.03)


def test_rise_to_input_plus_nine_tenths_of_the_supply():
    # the ramp reaches level + 0.9 vdd at 0.9 / 0.95 of the rise
    edge = measure.bootstrap_edges(cycle(rise=200e-12), "chopper", "vsum")
    assert edge["rise"] == pytest.approx(200e-12 * (0.35 + 1.08) / (0.35 + 1.14), abs=3e-12)
    slower = measure.bootstrap_edges(cycle(rise=400e-12), "chopper", "vsum")
    assert slower["rise"] > 1.9 * edge["rise"]


def test_rise_fails_when_gate_never_arrives():
    with pytest.raises(measure.MeasureError):
        measure.rise_time(np.linspace(0, 2e-9, 201), np.full(201, 1.0), 1.5, 0.1e-9, 1.9e-9)


def test_clock_edges_need_a_full_cycle():
    time = np.linspace(0, 9e-9, 901)
    with pytest.raises(measure.MeasureError):
        measure.clock_edges(time, np.zeros_like(time), np.full_like(time, 1.2))
    with pytest.raises(measure.MeasureError):
        measure.clock_edges(time, 1.2 * (time > 5e-9), np.full_like(time, 1.2))


# TABLES
def test_named_columns_refuse_garbage():
    assert list(measure.named_columns("time v(a)\n0 1\n1 2\n2 3\n")["v(a)"]) == [1, 2, 3]
    with pytest.raises(measure.MeasureError):
        measure.named_columns("time v(a)\n0 1\n1 x\n2 3\n")
    with pytest.raises(measure.MeasureError):
        measure.named_columns("time v(a)\n0 1 2\n1 2 3\n")
    with pytest.raises(measure.MeasureError):
        measure.named_columns("")


def test_post_fails_without_its_tables(tmp_path):
    (tmp_path / "run.log").write_text("chopper_level_0 = 0.05\nTotal elapsed time (seconds) = 3.1\n")
    with pytest.raises(measure.MeasureError):
        measure.post_bootstrap(tmp_path)


# WHOLE POST
def write_run(folder, chopper_on, bank_on):
    """Five runs whose chopper and bank turn-on charges are given per run; one MOS across nodes a and b."""
    lines = [f"{prefix}_level_{run} = 0.35" for run in range(5) for prefix in ("chopper", "bank")]
    (folder / "run.log").write_text("\n".join(lines) + "\nTotal elapsed time (seconds) = 30.5\n")
    (folder / "run.sp").write_text("* toy\nxm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.end\n")
    (folder / "cells.spice").write_text("")
    for run in range(5):
        chopper = cycle(q_on=chopper_on[run])
        bank = cycle(q_on=bank_on[run])
        table = {**chopper, **{key.replace("chopper", "bank").replace("vsum", "vhold"): value
                               for key, value in bank.items() if "chopper" in key or key == "i(vsum)"}}
        table["v(a)"] = np.full_like(chopper["time"], 0.2 + 0.1 * run)
        table["v(b)"] = np.zeros_like(chopper["time"])
        names = list(table)
        rows = np.column_stack([table[name] for name in names])[::20]
        text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
        (folder / f"bootstrap_{run}.txt").write_text(text + "\n")


def test_post_takes_the_worst_level_in_either_order(tmp_path):
    write_run(tmp_path, [40e-15, 120e-15, 60e-15, 50e-15, 30e-15], [20e-15, 20e-15, 20e-15, 20e-15, 80e-15])
    first = measure.post_bootstrap(tmp_path)
    assert first["charge_ratio"] == pytest.approx(3.0, rel=0.05)
    assert first["bank_charge_ratio"] == pytest.approx(2.0, rel=0.05)
    assert first["chopper_q_on_fc_1"] == pytest.approx(120, rel=0.05)
    assert first["stress_v"] == pytest.approx(0.6, rel=1e-6)
    assert first["cpu_s"] == pytest.approx(30.5)
    write_run(tmp_path, [30e-15, 50e-15, 60e-15, 40e-15, 120e-15], [80e-15, 20e-15, 20e-15, 20e-15, 20e-15])
    second = measure.post_bootstrap(tmp_path)
    assert second["charge_ratio"] == pytest.approx(3.0, rel=0.05)
    assert second["bank_charge_ratio"] == pytest.approx(2.0, rel=0.05)


def test_post_refuses_a_run_at_the_wrong_level(tmp_path):
    write_run(tmp_path, [40e-15] * 5, [40e-15] * 5)
    log = (tmp_path / "run.log").read_text().replace("chopper_level_2 = 0.35", "chopper_level_2 = 0.5")
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(measure.MeasureError):
        measure.post_bootstrap(tmp_path)
