import json
from pathlib import Path

import numpy as np
import pytest

from mdllclock.bench import write_tuning
from model import fit, loop

ROOT = Path(__file__).resolve().parent.parent
VCTRLS = (0.8, 1.3, 1.8)
GAIN_VCTRLS = (0.75, 0.85, 1.75, 1.85)
GAIN_BAND = 13


def frequency(band, vctrl):
    return 1.8e9 * 1.025**band * (1 + 0.11 * (vctrl - 0.8) - 0.02 * (vctrl - 0.8) ** 2)


def write_run(folder, skip=()):
    """A whole run folder in the formats of model.fit, from the typed figures on a made-up line."""
    folder.mkdir(parents=True, exist_ok=True)
    pd, trim, wake, scalars = fit.typed_tables()
    files = {
        fit.TUNING: lambda path: write_tuning(path, {(band, v): (frequency(band, v), 0.0) for band in range(32)
                                                     for v in VCTRLS}),
        fit.GAIN: lambda path: write_tuning(path, {(GAIN_BAND, v): (frequency(GAIN_BAND, v), 0.0)
                                                   for v in GAIN_VCTRLS}),
        fit.PD_TRANSFER: lambda path: fit.write_pd_transfer(path, *pd),
        fit.TRIM: lambda path: fit.write_trim(path, trim),
        fit.WAKE: lambda path: fit.write_wake(path, np.array([0.0, 10e-9, 20e-9]), np.array([30e-12, 5e-12, 0.0])),
        fit.SCALARS: lambda path: fit.write_scalars(path, scalars),
    }
    for name, writer in files.items():
        if name not in skip:
            writer(folder / name)
    return folder


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number - 1] = text
    path.write_text("\n".join(lines) + "\n")


def test_a_whole_run_folder_gives_the_written_figures(tmp_path):
    params = fit.params_from_run(write_run(tmp_path / "run"))
    assert params.r == fit.R_TYPED
    assert params.c_total == pytest.approx(0.6e-12)
    assert params.missed_limit_s == pytest.approx(2.5e-9 / 8 / 2 - 30e-12)
    assert (params.corner, params.n) == ("run", 8)
    assert params.trim_current(63) == pytest.approx(31 * fit.TRIM_STEP)
    assert params.wake_offset(5e-9) == pytest.approx(17.5e-12)
    # The gain points join their band.
    assert len(params.line[GAIN_BAND]) == 7 and len(params.line[0]) == 3
    assert 1 / params.ring_period(GAIN_BAND, 1.75) == pytest.approx(frequency(GAIN_BAND, 1.75), rel=1e-5)
    assert params.detector_charge(-100e-12, True) == pytest.approx(-fit.I_CP * 100e-12 - 4 * fit.I_CP * 80e-12)


def test_json_round_trip_keeps_every_figure(tmp_path):
    params = fit.params_from_run(write_run(tmp_path / "run"))
    params.to_json(tmp_path / "p.json", {"command": "test"})
    assert next(iter(json.loads((tmp_path / "p.json").read_text()))) == "generated"
    again = loop.Params.from_json(tmp_path / "p.json")
    assert again.to_dict() == params.to_dict()
    params.to_json(tmp_path / "q.json")
    assert loop.Params.from_json(tmp_path / "q.json").to_dict() == params.to_dict()


@pytest.mark.parametrize("name", [fit.TUNING, fit.GAIN, fit.PD_TRANSFER, fit.TRIM, fit.WAKE, fit.SCALARS])
def test_a_missing_file_fails(tmp_path, name):
    with pytest.raises(fit.FitError, match="missing"):
        fit.params_from_run(write_run(tmp_path / "run", skip=(name,)))


@pytest.mark.parametrize("name, number, text, message", [
    (fit.TUNING, 5, "3,abc,2.0", "not a number"),
    (fit.TUNING, 5, "3,1.3", "2 fields"),
    (fit.TUNING, 5, "40,1.3,2.0", "outside"),
    (fit.TUNING, 1, "band,vctrl,f_hz", "header"),
    (fit.GAIN, 2, "13,1.3,3.0", "also in"),
    (fit.PD_TRANSFER, 3, "-900,nan,1,0", "not finite"),
    (fit.PD_TRANSFER, 3, "-2000,1,1,0", "increase"),
    (fit.PD_TRANSFER, 4, "-300,1,1,2", "outside"),
    (fit.TRIM, 10, "7,1.0", "twice"),
    (fit.WAKE, 3, "0,1.0", "increase"),
])
def test_a_garbled_line_fails(tmp_path, name, number, text, message):
    folder = write_run(tmp_path / "run")
    replace_line(folder / name, number, text)
    with pytest.raises(fit.FitError, match=message):
        fit.params_from_run(folder)


def test_a_missing_key_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    path = folder / fit.SCALARS
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("pole_s")))
    with pytest.raises(fit.FitError, match="missing keys pole_s"):
        fit.params_from_run(folder)


@pytest.mark.parametrize("text, message", [("r = 0.1", "twice"), ("rr = 0.1", "known key"),
                                           ("pole_s 3e-9", "known key"), ("vmid_v = high", "not a number")])
def test_a_garbled_scalar_fails(tmp_path, text, message):
    folder = write_run(tmp_path / "run")
    path = folder / fit.SCALARS
    kept = [line for line in path.read_text().splitlines() if not line.startswith(text.split()[0] + " ")]
    kept = kept if text.startswith("vmid_v") else path.read_text().splitlines()
    path.write_text("".join(line + "\n" for line in kept + [text]))
    with pytest.raises(fit.FitError, match=message):
        fit.params_from_run(folder)


def test_comments_and_blank_lines_in_the_scalars_are_read_past(tmp_path):
    folder = write_run(tmp_path / "run")
    path = folder / fit.SCALARS
    path.write_text("# from the filter bench\n\n" + path.read_text())
    assert fit.params_from_run(folder).r == fit.R_TYPED


def test_a_table_without_the_missed_case_or_short_of_one_ns_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    path = folder / fit.PD_TRANSFER
    text = path.read_text()
    path.write_text(text.replace(",1\n", ",0\n"))
    with pytest.raises(fit.FitError, match="missed"):
        fit.params_from_run(folder)
    path.write_text("\n".join(text.splitlines()[:-1]) + "\n")
    with pytest.raises(fit.FitError, match="span"):
        fit.params_from_run(folder)


def test_a_band_with_one_point_or_a_trim_code_missing_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    path = folder / fit.TUNING
    lines = path.read_text().splitlines()
    band_31 = [line for line in lines if line.startswith("31,")]
    path.write_text("".join(line + "\n" for line in lines if line not in band_31[1:]))
    with pytest.raises(fit.FitError, match="band 31: a band needs at least two"):
        fit.params_from_run(folder)
    with pytest.raises(fit.FitError, match=r"bands \[31\]"):
        fit.line_from_points({key: f for key, f in fit.read_line_points(path).items() if key[0] != 31}, path)
    folder = write_run(tmp_path / "other")
    path = folder / fit.TRIM
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("63,")))
    with pytest.raises(fit.FitError, match=r"codes \[63\]"):
        fit.params_from_run(folder)


def test_the_typical_command_takes_the_line_and_the_logged_gain_points(tmp_path):
    folder = write_run(tmp_path / "tt_27C", skip=(fit.GAIN, fit.PD_TRANSFER, fit.TRIM, fit.WAKE, fit.SCALARS))
    (folder / "command.log").write_text("target_band = 13\n" + "".join(
        f"band {GAIN_BAND} at {v:.2f} V: {frequency(GAIN_BAND, v) / 1e9:.5f} GHz\n" for v in GAIN_VCTRLS))
    out = tmp_path / "typical.json"
    assert fit.main(["fit", "typical", str(folder), str(out)]) == 0
    data = json.loads(out.read_text())
    assert next(iter(data)) == "generated"
    assert "typical" in data["generated"]["command"] and data["generated"]["typed_in"]
    params = fit.load(out)
    assert len(params.line[GAIN_BAND]) == 7
    assert fit.main(["fit", "typical", str(folder), str(out), "--n", "6"]) == 0
    assert fit.load(out).n == 6
    assert fit.load(out).missed_limit_s > params.missed_limit_s
    (folder / "command.log").write_text("target_band = 13\n")
    assert fit.main(["fit", "typical", str(folder), str(out)]) == 1


def test_the_typical_command_wants_a_typical_run(tmp_path):
    folder = write_run(tmp_path / "ss_125C")
    with pytest.raises(fit.FitError, match="tt_27C"):
        fit.typical(folder, tmp_path / "typical.json")


def test_a_garbled_json_file_fails(tmp_path):
    params = fit.params_from_run(write_run(tmp_path / "run"))
    params.to_json(tmp_path / "p.json", {"command": "test"})
    data = json.loads((tmp_path / "p.json").read_text())
    del data["r"]
    (tmp_path / "q.json").write_text(json.dumps(data))
    with pytest.raises(fit.FitError, match="lack \\['r'\\]"):
        fit.load(tmp_path / "q.json")
    (tmp_path / "q.json").write_text(json.dumps(data | {"r": "high"}))
    with pytest.raises(fit.FitError, match="not a number"):
        fit.load(tmp_path / "q.json")
    (tmp_path / "q.json").write_text((tmp_path / "p.json").read_text()[:-20])
    with pytest.raises(fit.FitError):
        fit.load(tmp_path / "q.json")
    with pytest.raises(fit.FitError, match="missing"):
        fit.load(tmp_path / "none.json")


@pytest.mark.parametrize("name, n", [("typical.json", 8), ("typical_n6.json", 6)])
def test_the_committed_typical_sets_load_and_say_where_they_come_from(name, n):
    path = ROOT / "model" / name
    data = json.loads(path.read_text())
    assert next(iter(data)) == "generated"
    assert data["generated"]["command"].startswith("python3 -m model.fit typical ")
    assert data["generated"]["typed_in"] == fit.TYPED
    params = fit.load(path)
    assert (params.corner, params.n) == ("tt_27C", n)
    # The logic's band search on the model's EARLY ends where the blocks bench's search on the line does.
    model = loop.Loop(params, 0, 32, params.vmid_v)
    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        controls = loop.Controls(trial, pump_on=False, cal_on=True, preset_mid=True)
        decisions = [model.step(controls).early for _ in range(16)][8:]
        if sum(decisions) < 4:
            band = trial
    target = n * 400e6
    expected = 0
    for bit in reversed(range(5)):
        trial = expected | (1 << bit)
        if 1 / params.ring_period(trial, params.vmid_v) <= target:
            expected = trial
    assert band == expected
