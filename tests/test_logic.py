import shutil
import subprocess
from pathlib import Path

import pytest

from mdllclock import logic
from mdllclock.logic import LogicError

HERE = Path(__file__).parent
CASES = HERE / "cases"
FAULTS = HERE / "faults"


def patched_rtl(folder, patch):
    shutil.copytree(logic.RTL, folder / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=folder, check=True)
    return folder / "rtl"


# RESET TEST

def test_clean_rtl_has_no_unknown_output_after_reset(tmp_path):
    assert logic.reset(logic.RTL, tmp_path / "run") == (0, [])


def test_output_register_without_reset_is_counted(tmp_path):
    rtl = patched_rtl(tmp_path, "boost_on_no_reset.patch")
    assert logic.reset(rtl, tmp_path / "run") == (1, ["boost_on"])


def test_reset_command_prints_the_figure(tmp_path, capsys):
    assert logic.main(["reset", "--folder", str(tmp_path / "run")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "reset_unknowns = 0"


def test_summary_is_read_with_its_named_ports():
    text = "unknown output band\nunknown output lock\nreset_tb checked 405 cycles, 2 unknown outputs\n"
    assert logic.reset_unknowns(text) == (2, ["band", "lock"])


@pytest.mark.parametrize("case", ["reset_garbled.log", "reset_miscounted.log", "empty.txt"])
def test_garbled_simulator_output_fails(case):
    with pytest.raises(LogicError):
        logic.reset_unknowns((CASES / case).read_text())


def test_two_summaries_or_no_cycles_fail():
    line = "reset_tb checked 405 cycles, 0 unknown outputs\n"
    with pytest.raises(LogicError, match="found 2"):
        logic.reset_unknowns(line + line)
    with pytest.raises(LogicError, match="no cycles"):
        logic.reset_unknowns("reset_tb checked 0 cycles, 0 unknown outputs\n")


def test_missing_icarus_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["reset", "--folder", str(tmp_path / "run")]) == 1
    assert "iverilog is not installed" in capsys.readouterr().err


def test_compile_failure_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(CASES / "logic_syntax", rtl)
    shutil.copytree(logic.RTL / "tb", rtl / "tb")
    with pytest.raises(LogicError, match="iverilog exited"):
        logic.reset(rtl, tmp_path / "run")


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(LogicError, match="no reset testbench"):
        logic.reset(CASES / "logic_latch", tmp_path / "run")


# SYNTHESIS

def test_rtl_synthesises_without_latches(tmp_path):
    cells = logic.synthesise(logic.RTL, tmp_path / "synth")
    flops = sum(number for name, number in cells.items() if "DFF" in name)
    assert flops > 100
    assert not any("LATCH" in name.upper() for name in cells)


def test_latch_fails_synthesis_check(tmp_path):
    with pytest.raises(LogicError, match=r"\$_DLATCH_P_"):
        logic.synthesise(CASES / "logic_latch", tmp_path / "synth")


def test_yosys_log_without_statistics_fails():
    with pytest.raises(LogicError, match="no statistics"):
        logic.synthesis_cells("End of script.\n")
    with pytest.raises(LogicError, match="no cells"):
        logic.synthesis_cells("2.25. Printing statistics.\n\n=== mdll_logic ===\n")


# COCOTB RESULTS

def test_bench_results_name_each_case_with_its_outcome():
    names = ["cold_lock_n8", "band_rail", "wake_release", "trim_rail"]
    outcomes = logic.bench_results(CASES / "logic_results.xml", names)
    assert outcomes == {"cold_lock_n8": None, "band_rail": "fail never rose",
                        "wake_release": "ZeroDivisionError: division by zero", "trim_rail": "did not run"}


def test_bench_results_refuse_unknown_cases_and_garbled_files(tmp_path):
    with pytest.raises(LogicError, match="band_rail, cold_lock_n8, wake_release"):
        logic.bench_results(CASES / "logic_results.xml", ["trim_rail"])
    with pytest.raises(LogicError, match="no readable results"):
        logic.bench_results(CASES / "logic_results_truncated.xml", ["cold_lock_n8"])
    with pytest.raises(LogicError, match="no readable results"):
        logic.bench_results(tmp_path / "results.xml", ["cold_lock_n8"])
