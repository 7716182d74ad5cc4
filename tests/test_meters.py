from pathlib import Path

import numpy as np
import pytest

from mdllclock import meters, waves
from mdllclock.ngspice import run

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "metered.sp").read_text()


def metered_deck(tmp_path):
    text, found = meters.metered(NETLIST, ["top", "ring"])
    meter_list = meters.meters(found, "top", "xdut")
    deck = "\n".join(["* metered hierarchy", text,
                      "Vvcc vcc 0 pwl(0 2 1n 2 2n 3)", "Vvdd vdd 0 1", "Xdut out vcc vdd 0 top",
                      ".control", "set wr_singlescale", "set wr_vecnames",
                      meters.save_line(meter_list) + " i(vvcc) i(vvdd)", "tran 0.1n 3n",
                      *meters.let_lines(meter_list), "let ivcc = i(vvcc)", "let ivdd = i(vvdd)",
                      "wrdata meters.txt ivcc ivdd " + " ".join(meter.column for meter in meter_list),
                      ".endc", ".end"])
    run("meters", deck + "\n", tmp_path)
    return waves.read(tmp_path / "meters.txt", until=3e-9), meter_list


# METERED NETLIST

def test_every_supply_pin_gets_its_own_meter():
    text, found = meters.metered(NETLIST, ["top"])
    assert found["top"] == [("xring", "ring", ("vcc", "vdd")), ("xleaf", "leaf", ("vcc",)),
                            ("xboth", "leaf", ("vcc",)), ("xboth_logic", "logic", ("vdd",))]
    assert "xring out vcc_xring vdd_xring vss ring" in text
    assert "Vvcc_xring vcc vcc_xring 0" in text
    assert "Vvdd_xleaf" not in text
    assert "X1 a vcc vss leaf r=2k" in text


def test_parameters_stay_after_the_cell():
    text, _ = meters.metered(NETLIST, ["ring"])
    assert "x1 a vcc_x1 vss leaf r=2k" in text


def test_inline_comment_is_not_the_cell():
    text, found = meters.metered(".subckt top a vcc vss\nX1 a vcc vss leaf ; the only block\n.ends\n", ["top"])
    assert found["top"] == [("x1", "leaf", ("vcc",))]
    assert "x1 a vcc_x1 vss leaf" in text


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit pump"):
        meters.metered(NETLIST, ["top", "pump"])


def test_instance_without_supply_fails():
    with pytest.raises(ValueError, match="no supply pin"):
        meters.metered(".subckt top a b\nX1 a b leaf\n.ends\n", ["top"])


def test_leaf_blocks_only_with_their_paths():
    _, found = meters.metered(NETLIST, ["top", "ring"])
    meter_list = meters.meters(found, "top", "xdut")
    assert [(meter.block, meter.supply) for meter in meter_list] == [
        ("xring.x1", "vcc"), ("xring.x2", "vdd"), ("xleaf", "vcc"), ("xboth", "vcc"), ("xboth_logic", "vdd")]
    assert meter_list[0].vector == "i(v.xdut.xring.vvcc_x1)"
    assert meter_list[2].vector == "i(v.xdut.vvcc_xleaf)"


# TABLE FROM A SIMULATION

def test_table_gives_each_block_its_current(tmp_path):
    data, meter_list = metered_deck(tmp_path)
    rows = {row.block: row for row in meters.block_table(data, meter_list, {"vcc": 2.0, "vdd": 1.0}, 0.2e-9, 0.9e-9)}
    assert rows["xring.x1"].currents["vcc"] == pytest.approx(2.0 / 4e3, rel=1e-6)
    assert rows["xring.x2"].currents["vdd"] == pytest.approx(1.0 / 8e3, rel=1e-6)
    assert rows["xleaf"].currents["vcc"] == pytest.approx(2.0 / 2e3, rel=1e-6)
    assert rows["xboth_logic"].power == pytest.approx(1.0 / 8e3, rel=1e-6)
    assert sum(row.power for row in rows.values()) == pytest.approx(
        -meters.mean(data["time"], data["ivcc"] * 2.0 + data["ivdd"], 0.2e-9, 0.9e-9), rel=1e-6)


def test_table_follows_the_window(tmp_path):
    data, meter_list = metered_deck(tmp_path)
    rows = {row.block: row for row in meters.block_table(data, meter_list, {"vcc": 3.0, "vdd": 1.0}, 2.1e-9, 3e-9)}
    assert rows["xleaf"].currents["vcc"] == pytest.approx(3.0 / 2e3, rel=1e-6)
    assert rows["xleaf"].power == pytest.approx(3.0 * 3.0 / 2e3, rel=1e-6)


def test_table_fails_on_a_missing_column(tmp_path):
    data, meter_list = metered_deck(tmp_path)
    del data["i_vcc_xleaf"]
    with pytest.raises(waves.WaveformError, match="i_vcc_xleaf"):
        meters.block_table(data, meter_list, {"vcc": 2.0, "vdd": 1.0}, 0.2e-9, 0.9e-9)


def test_table_fails_without_a_supply_voltage(tmp_path):
    data, meter_list = metered_deck(tmp_path)
    with pytest.raises(ValueError, match="vdd"):
        meters.block_table(data, meter_list, {"vcc": 2.0}, 0.2e-9, 0.9e-9)


# MEAN

def test_mean_of_a_ramp_and_a_step():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert meters.mean(time, np.array([0.0, 1.0, 2.0, 3.0]), 1.0, 3.0) == pytest.approx(2.0)
    assert meters.mean(time, np.array([0.0, 0.0, 4.0, 4.0]), 0.5, 2.5) == pytest.approx(2.0)


def test_mean_outside_the_data_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(ValueError, match="outside"):
        meters.mean(time, time, 0.5, 2.0)
    with pytest.raises(ValueError, match="t0 < t1"):
        meters.mean(time, time, 0.8, 0.2)


def test_table_text_puts_the_largest_draw_first():
    rows = [meters.Row("xa", "bias", {"vcc": 1e-3}, 2.5e-3), meters.Row("xb", "pump", {"vcc": 2e-3}, 5e-3)]
    for order in (rows, rows[::-1]):
        lines = meters.format_table(order).splitlines()
        assert lines[1].startswith("xb") and lines[2].startswith("xa")


def test_metered_ip_meters_every_leaf_of_the_project(tmp_path):
    paths, meter_list = meters.metered_ip(tmp_path)
    assert [path.name for path in paths] == ["ring_metered.sp", "mdll_metered.sp"]
    blocks = {meter.block for meter in meter_list}
    assert {"xbias", "xpump", "xring.xbias", "xring.xmux", "xring.xd1", "xring.xd2", "xconverter"} <= blocks
    assert "xring" not in blocks
    assert "i(v.xdut.xring.vvcc_xmux)" in {meter.vector for meter in meter_list}


def test_running_mean_removes_a_ripple_and_keeps_a_step():
    time = np.linspace(0, 100e-9, 20001)
    ripple = 1e-3 * np.sign(np.sin(2 * np.pi * time / 2.5e-9))
    step = np.where(time > 50e-9, 2e-3, 1e-3)
    grid, averaged = meters.running_mean(time, step + ripple, 2.5e-9, 5e-12)
    assert grid[0] == pytest.approx(2.5e-9)
    before, after = averaged[grid < 49e-9], averaged[grid > 53e-9]
    assert np.abs(before - 1e-3).max() < 2e-5
    assert np.abs(after - 2e-3).max() < 2e-5
    assert np.interp(51.25e-9, grid, averaged) == pytest.approx(1.5e-3, rel=0.02)


def test_running_mean_needs_two_windows():
    time = np.linspace(0, 4e-9, 101)
    with pytest.raises(ValueError, match="two windows"):
        meters.running_mean(time, time, 2.5e-9, 5e-12)
