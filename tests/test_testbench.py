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
