import shutil
import subprocess
from pathlib import Path

import pytest

from mdllclock import logic
from mdllclock.logic import LogicError
from mdllclock.logic_bench import CASES

FAULTS = Path(__file__).parent / "faults"
COLD_LOCKS = ["cold_lock_n8", "cold_lock_n6", "band_search_from_16"]


def test_clean_rtl_passes_every_case(tmp_path):
    outcomes = logic.bench(logic.MODEL_PARAMS, tmp_path / "bench")
    assert list(outcomes) == list(CASES)
    assert len(outcomes) >= 8
    assert {name: message for name, message in outcomes.items() if message is not None} == {}


def patched_bench(tmp_path, patch, cases):
    shutil.copytree(logic.RTL, tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=tmp_path, check=True)
    return logic.bench(logic.MODEL_PARAMS, tmp_path / "bench", tmp_path / "rtl", cases)


def test_band_search_without_cal_on_fails_the_cold_locks(tmp_path):
    outcomes = patched_bench(tmp_path, "cal_on_trim_only.patch", COLD_LOCKS)
    for name in COLD_LOCKS:
        assert outcomes[name] is not None and outcomes[name].startswith("cal_on low during a search at cycle")


@pytest.mark.parametrize("patch, case, message", [
    ("trim_first_pass_only.patch", "sampler_offset", "no lock with the period error within 5 ps"),
    ("trim_decision_inverted.patch", "pump_offset", "no lock with the period error within 5 ps"),
    ("lock_kept_in_standby.patch", "wake_release", "lock and pump_on did not fall together"),
    ("lock_after_twelve.patch", "cold_lock_n8", "lock rose without 16 samples in a row"),
])
def test_planted_logic_bug_fails_its_case(tmp_path, patch, case, message):
    outcomes = patched_bench(tmp_path, patch, [case, "band_rail"])
    assert outcomes[case] is not None and message in outcomes[case]
    assert outcomes["band_rail"] is None


def test_missing_parameters_or_unknown_case_fail(tmp_path):
    with pytest.raises(LogicError, match="no model parameters at .*missing.json"):
        logic.bench({8: logic.MODEL_PARAMS[8], 6: tmp_path / "missing.json"}, tmp_path / "bench")
    with pytest.raises(LogicError, match="N = 8 and N = 6"):
        logic.bench({8: logic.MODEL_PARAMS[8]}, tmp_path / "bench")
    with pytest.raises(LogicError, match="no such case: nocase"):
        logic.bench(logic.MODEL_PARAMS, tmp_path / "bench", cases=["nocase"])
