import pytest

from mdllclock import testbench
from mdllclock.ngspice import ROOT, SimulationError

BODY = "* title\n.include build/corners/tt_27C.spice\n.include circuits/pump.sp\nV1 a 0 1\n.end\n"


def test_corner_header_is_replaced_and_includes_made_absolute():
    lines = [line for line in testbench.deck(BODY, "/corners/ss.spice").splitlines() if line]
    assert lines[:3] == ["* title", ".include /corners/ss.spice", f".include {ROOT / 'circuits/pump.sp'}"]
    assert not any("tt_27C" in line for line in lines)


def test_testbench_without_its_own_corner_gets_the_header():
    text = BODY.replace(".include build/corners/tt_27C.spice\n", "")
    assert testbench.deck(text, "/corners/ff.spice").splitlines()[1] == ".include /corners/ff.spice"


def test_two_corner_headers_fail():
    text = BODY.replace("* title\n", "* title\n.include build/corners/ff_m40C.spice\n")
    with pytest.raises(SimulationError, match="more than one"):
        testbench.deck(text, "/corners/ss.spice")


def test_missing_include_fails():
    with pytest.raises(FileNotFoundError):
        testbench.deck(BODY.replace("circuits/pump.sp", "circuits/none.sp"), "/corners/ss.spice")


def test_supplies_of_each_corner_come_from_the_limits():
    assert testbench.supplies("tt_27C") == (1.2, 2.5, 27)
    assert testbench.supplies("ss_125C") == (1.14, 2.375, 125)
    assert testbench.supplies("ff_m40C") == (1.26, 2.625, -40)


def test_supplies_of_an_unknown_corner_fail():
    with pytest.raises(SimulationError, match="unknown corner"):
        testbench.supplies("nokit_27C")


def test_cells_netlist_includes_each_cell_once(tmp_path):
    path = testbench.cells_netlist(tmp_path, ("mux", "gate"), stdcells=True)
    lines = path.read_text().splitlines()
    assert lines[0] == f".include {testbench.STDCELLS}"
    assert [line.rsplit("/", 1)[-1] for line in lines[1:]] == ["mux.sp", "gate.sp"]
    assert testbench.cells_netlist(tmp_path, ("mux",)).read_text().count(".include") == 1
