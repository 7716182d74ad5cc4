import subprocess
from pathlib import Path

import pytest

from mdllclock import stress

CASES = Path(__file__).parent / "cases"


def test_npns_follow_ports_down_the_hierarchy():
    devices = stress.npns((CASES / "stress_hierarchy.sp").read_text())
    assert [(npn.path, npn.collector, npn.base, npn.emitter) for npn in devices] == [
        ("xtop.xpair.xq1", "out", "in", "xtop.mid"),
        ("xtop.xq2", "xtop.mid", "vcc", "0"),
        ("xbare", "vcc", "in", "emit"),
    ]


def test_ports_and_nodes_must_agree():
    text = ".subckt cell a b\nXq a b 0 0 npn13G2\n.ends cell\nX1 n1 cell\n"
    with pytest.raises(ValueError, match="ports"):
        stress.npns(text)


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="never closed"):
        stress.npns(".subckt cell a\nXq a a 0 0 npn13G2\n")


def test_known_peaks_from_ngspice(tmp_path):
    deck = (CASES / "stress_known.sp").read_text()
    devices = stress.npns(deck)
    lines = deck.splitlines()
    at = lines.index(".control")
    (tmp_path / "deck.sp").write_text("\n".join(lines[:at] + stress.measures(devices) + lines[at:]) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    (npn, vce, vbc), = stress.peaks(done.stdout + done.stderr, devices)
    assert vce == pytest.approx(1.3, abs=1e-3)
    assert vbc == pytest.approx(0.9, abs=1e-3)


def test_peaks_keep_the_largest_of_every_run():
    devices = [stress.Npn("xa", "c1", "b1", "e1"), stress.Npn("xb", "c2", "b2", "e2")]
    peaks = stress.peaks((CASES / "stress_log.txt").read_text(), devices)
    assert [(vce, vbc) for _, vce, vbc in peaks] == [(1.3, 0.2), (1.6, -0.3)]


def test_a_device_without_a_peak_fails():
    devices = [stress.Npn("xa", "c1", "b1", "e1"), stress.Npn("xb", "c2", "b2", "e2"),
               stress.Npn("xc", "c3", "b3", "e3")]
    with pytest.raises(ValueError, match="xc"):
        stress.peaks((CASES / "stress_log.txt").read_text(), devices)


def test_a_failed_or_garbled_measure_fails():
    devices = [stress.Npn("xa", "c1", "b1", "e1")]
    with pytest.raises(ValueError, match="failed"):
        stress.peaks(" .meas tran vce_0000 max v(stress_vce_0000) failed!\n", devices)
    with pytest.raises(ValueError):
        stress.peaks("vce_0000 = 1.2x\nvbc_0000 = 0.1\n", devices)


def test_include_through_an_environment_variable(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("KIT_FOR_TEST", str(tmp_path))
    assert stress.resolve("$KIT_FOR_TEST/cells.spice", tmp_path, tmp_path) == (tmp_path / "cells.spice").resolve()
    monkeypatch.delenv("KIT_FOR_TEST")
    with pytest.raises(FileNotFoundError, match="unset"):
        stress.resolve("$KIT_FOR_TEST/cells.spice", tmp_path, tmp_path)
