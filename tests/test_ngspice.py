import re
from pathlib import Path

import pytest

from mdllclock.ngspice import FAILURE, TRAP, Corner, SimulationError, deck, paused_run, run

ENVIRONMENT = {"SIGNOFF_CORNER": "tt_27C", "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "2.5", "SIGNOFF_TEMP": "27",
               "SIGNOFF_HEADER": "/models/header.spice", "SIGNOFF_NETLIST": "/cells/cells.spice",
               "SIGNOFF_DIR": "/runs/tt_27C"}

RC = """* rc divider
V1 in 0 2
R1 in out 1k
R2 out 0 3k
.control
op
print v(out)
.endc
.end
"""


def test_corner_reads_the_environment():
    corner = Corner.from_environment(ENVIRONMENT)
    assert (corner.name, corner.vdd, corner.vcc, corner.temp) == ("tt_27C", 1.2, 2.5, 27.0)
    assert corner.folder == Path("/runs/tt_27C")


def test_corner_fails_outside_the_signoff_command():
    partial = dict(ENVIRONMENT)
    del partial["SIGNOFF_NETLIST"]
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        Corner.from_environment(partial)


def test_deck_orders_models_cells_and_body():
    corner = Corner.from_environment(ENVIRONMENT)
    text = deck("* title", corner, ["benches/line.cir"], {"vctrl": 1.3}, ["tran 1p 1n"], pseudo_transient="600n")
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines.index(".include /models/header.spice") < lines.index(".include /cells/cells.spice")
    assert ".param vctrl=1.3" in lines
    assert lines.index("optran 0 0 0 1n 600n 0") < lines.index(TRAP) < lines.index("tran 1p 1n")
    careful = deck("* title", corner, [], {}, ["tran 1p 1n"], pseudo_transient="600n", careful=True).splitlines()
    assert "optran 0 0 0 50p 600n 0" in careful
    assert ".options abstol=1e-13 chgtol=1e-16" in careful
    assert lines[-1] == ".end"
    assert "optran" not in deck("* title", corner, [], {}, [])


def test_deck_with_its_own_transient_changes_to_trap_at_a_pause():
    corner = Corner.from_environment(ENVIRONMENT)
    control = ["save v(out)", "run", "wrdata out.txt v(out)"]
    lines = deck("* title", corner, [], {}, control, pseudo_transient="600n", careful=True,
                 transient="2p 10n 0 5p").splitlines()
    assert lines.index(".tran 2p 10n 0 5p") < lines.index(".control")
    start = lines.index("save v(out)") + 1
    assert lines[start:start + len(paused_run(True))] == paused_run(True)
    assert lines.index("option chgtol=1e-15") < lines.index(TRAP) < lines.index("resume")
    assert any(line.startswith(".options method=gear") for line in lines)
    plain = deck("* title", corner, [], {}, control, pseudo_transient="600n", transient="2p 10n 0 5p").splitlines()
    assert "resume" in plain and TRAP in plain and "option chgtol=1e-15" not in plain
    with pytest.raises(ValueError):
        deck("* title", corner, [], {}, control, careful=True)


def test_pause_is_no_failure_but_an_aborted_analysis_is():
    assert not FAILURE.search("doAnalyses: pause requested\nrun simulation interrupted")
    assert FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-09")
    assert FAILURE.search("doAnalyses: iteration limit reached")


def test_run_returns_the_log(tmp_path):
    log = run("rc", RC, tmp_path)
    assert "v(out) = 1.5" in log
    assert (tmp_path / "rc.log").read_text() == log


def test_run_passes_a_paused_and_resumed_transient(tmp_path):
    paused = RC.replace("V1 in 0 2", "V1 in 0 pulse(0 2 1n 1n 1n 50n 100n)\nC1 out 0 1p\n.tran 10p 10n")
    paused = paused.replace("op\nprint v(out)", "\n".join(paused_run(True)) + "\nprint v(out)[length(v(out)) - 1]")
    log = run("paused", paused, tmp_path)
    assert "pause requested" in log
    final = re.search(r"\] = (\S+)", log)
    assert final and float(final.group(1)) == pytest.approx(1.5, abs=1e-3)


def test_run_fails_on_an_error_in_the_log(tmp_path):
    broken = RC.replace("R2 out 0 3k", "X2 out 0 missing_cell")
    with pytest.raises(SimulationError):
        run("broken", broken, tmp_path)


def test_run_fails_on_a_missing_include(tmp_path):
    missing = RC.replace("V1 in 0 2", ".include /no/such/file.sp\nV1 in 0 2")
    with pytest.raises(SimulationError):
        run("missing", missing, tmp_path)
