import math
from pathlib import Path

import numpy as np
import pytest

from mdllclock import tables, waves

CASES = Path(__file__).parent / "cases"
PS = 1e-12
TAU = 40 * PS
LAG = 15 * PS
EDGE = 1e-9


def step_response(direction, tau=TAU, swing=0.3, stop=2e-9):
    """A tanh input edge at EDGE and a first-order output that starts LAG later, on a 0.5 ps grid."""
    time = np.arange(round(stop / (0.5 * PS))) * 0.5 * PS
    sign = 1 if direction == "rise" else -1
    vin = sign * swing * np.tanh((time - EDGE) / (10 * PS))
    start = EDGE + LAG
    moved = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    vout = sign * swing * (2 * moved - 1)
    return time, vin, vout


# ONE TRANSITION

@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_first_order_step(direction):
    time, vin, vout = step_response(direction)
    result = tables.transition(time, vin, vout, 0.5e-9, 1.9e-9, direction)
    assert result["delay"] == pytest.approx(LAG + TAU * math.log(2), abs=0.2 * PS)
    assert result["edge"] == pytest.approx(TAU * math.log(9), abs=0.2 * PS)
    assert result["settle"] == pytest.approx(LAG + TAU * math.log(20), abs=0.2 * PS)
    assert result["step"] == pytest.approx(0.6 if direction == "rise" else -0.6, rel=1e-3)


def test_slower_output_takes_longer():
    time, vin, fast = step_response("rise")
    _, _, slow = step_response("rise", tau=2 * TAU)
    quick = tables.transition(time, vin, fast, 0.5e-9, 1.9e-9, "rise")
    late = tables.transition(time, vin, slow, 0.5e-9, 1.9e-9, "rise")
    assert late["edge"] == pytest.approx(2 * quick["edge"], rel=0.01)
    assert late["settle"] - LAG == pytest.approx(2 * (quick["settle"] - LAG), rel=0.01)


def test_inverted_output_fails():
    time, vin, vout = step_response("rise")
    with pytest.raises(ValueError, match="steps"):
        tables.transition(time, vin, -vout, 0.5e-9, 1.9e-9, "rise")


def test_wrong_direction_fails():
    time, vin, vout = step_response("rise")
    with pytest.raises(ValueError, match="input crossings"):
        tables.transition(time, vin, vout, 0.5e-9, 1.9e-9, "fall")


def test_unsettled_output_fails():
    time, vin, vout = step_response("rise", tau=400 * PS)
    with pytest.raises(ValueError, match="not settled"):
        tables.transition(time, vin, vout, 0.5e-9, 1.9e-9, "rise")


def test_window_outside_data_fails():
    time, vin, vout = step_response("rise")
    with pytest.raises(ValueError, match="outside"):
        tables.transition(time, vin, vout, 0.5e-9, 2.5e-9, "rise")


def test_garbled_samples_fail():
    time, vin, vout = step_response("rise")
    vout[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        tables.transition(time, vin, vout, 0.5e-9, 1.9e-9, "rise")


# ONE GATE

def two_edges(rise_tau, fall_tau):
    """A rising edge at 1 ns and a falling one at 3 ns, with the given output time constants."""
    time, vin_rise, vout_rise = step_response("rise", tau=rise_tau, stop=2e-9)
    _, vin_fall, vout_fall = step_response("fall", tau=fall_tau, stop=2e-9)
    time = np.concatenate([time, time + 2e-9])
    vin = np.concatenate([vin_rise, vin_fall])
    vout = np.concatenate([vout_rise, vout_fall])
    windows = (("rise", 0.5e-9, 1.9e-9), ("fall", 2.5e-9, 3.9e-9))
    return time, vin, vout, windows


@pytest.mark.parametrize("rise_tau, fall_tau", [(TAU, 1.5 * TAU), (1.5 * TAU, TAU)])
def test_gate_takes_the_worse_edge(rise_tau, fall_tau):
    time, vin, vout, windows = two_edges(rise_tau, fall_tau)
    out_p = 2.2 + vout / 2
    out_n = 2.2 - vout / 3
    figures = tables.gate_figures(time, vin, vout, out_p, out_n, windows)
    slower = 1.5 * TAU
    assert figures["edge"] == pytest.approx(slower * math.log(9), abs=0.3 * PS)
    assert figures["settle"] == pytest.approx(LAG + slower * math.log(20), abs=0.3 * PS)
    assert figures["delay"] == pytest.approx(LAG + 1.25 * TAU * math.log(2), abs=0.3 * PS)
    assert figures["swing"] == pytest.approx(0.2, rel=1e-3)


def test_gate_needs_both_edges():
    time, vin, vout, windows = two_edges(TAU, TAU)
    with pytest.raises(ValueError, match="rising and a falling"):
        tables.gate_figures(time, vin, vout, vout, -vout, windows[:1])


# LOAD SETTING

def test_load_setting_on_a_known_line():
    drive = np.linspace(0, 2.5, 251)
    assert tables.load_setting(drive, 0.1 + 0.2 * drive, 0.3) == pytest.approx(1.0, abs=1e-9)
    assert tables.load_setting(drive, 0.1 + 0.2 * drive, 0.4) == pytest.approx(1.5, abs=1e-9)
    assert tables.load_setting(drive, 0.6 - 0.2 * drive, 0.3) == pytest.approx(1.5, abs=1e-9)


def test_load_setting_out_of_reach_fails():
    drive = np.linspace(0, 2.5, 251)
    with pytest.raises(ValueError, match="never passes"):
        tables.load_setting(drive, 0.35 + 0.1 * drive, 0.3)
    with pytest.raises(ValueError, match="never passes"):
        tables.load_setting(drive, 0.25 - 0.1 * drive, 0.3)


def test_sweep_file():
    vload, columns = tables.read_sweep(CASES / "tables_sweep.txt", ["drop", "load"])
    np.testing.assert_allclose(vload, [0.0, 0.5, 1.0, 1.5])
    assert tables.load_setting(vload, columns["drop"]) == pytest.approx(1.25)
    assert columns["load"][0] == pytest.approx(1e-4)


@pytest.mark.parametrize("case, message", [
    ("tables_sweep_garbled.txt", "not a number"),
    ("tables_sweep_short_row.txt", "does not match"),
    ("empty.txt", "fewer than two"),
])
def test_bad_sweep_file_fails(case, message):
    with pytest.raises(waves.WaveformError, match=message):
        tables.read_sweep(CASES / case, ["drop", "load"])


def test_missing_sweep_file_fails():
    with pytest.raises(FileNotFoundError):
        tables.read_sweep(CASES / "no_such_sweep.txt", ["drop"])


def test_missing_sweep_column_fails():
    with pytest.raises(waves.WaveformError, match="no vector"):
        tables.read_sweep(CASES / "tables_sweep.txt", ["tail"])


# GM/ID

def square_law(vgs, vds, threshold=0.5, k=1e-3, lam=0.1, slope=1.4):
    """A smooth square law that turns exponential below threshold (an EKV-like interpolation)."""
    thermal = 0.02585
    inversion = np.log1p(np.exp((vgs - threshold) / (2 * slope * thermal))) ** 2
    return k * (2 * slope * thermal) ** 2 * inversion * (1 + lam * vds)


def test_gm_id_of_a_square_law():
    vgs = np.arange(0.0, 2.5, 0.002)
    step = 0.01
    rows = tables.mos_table(vgs, square_law(vgs, 1.0 - step), square_law(vgs, 1.0 + step), step, gm_id=(4, 5))
    # In strong inversion gm/ID = 2 / (VGS - VT) and gds/ID = lambda / (1 + lambda VDS)
    assert rows[0]["vgs"] == pytest.approx(0.5 + 0.5, abs=0.01)
    assert rows[1]["vgs"] == pytest.approx(0.5 + 0.4, abs=0.01)
    assert rows[0]["gds_id"] == pytest.approx(0.1 / 1.1, rel=0.01)
    assert rows[0]["gain"] == pytest.approx(4 * 1.1 / 0.1, rel=0.02)
    assert rows[0]["id"] == pytest.approx(1e-3 * 0.25 * 1.1, rel=0.05)


def test_gm_id_out_of_reach_is_blank():
    vgs = np.arange(0.0, 2.5, 0.002)
    rows = tables.mos_table(vgs, square_law(vgs, 0.99), square_law(vgs, 1.01), 0.01, gm_id=(1, 10, 40))
    assert rows[0] is None and rows[2] is None
    assert rows[1] is not None


def test_gm_id_needs_positive_current():
    vgs = np.arange(0.0, 2.5, 0.002)
    with pytest.raises(ValueError, match="positive"):
        tables.mos_table(vgs, -square_law(vgs, 0.99), -square_law(vgs, 1.01), 0.01)


def test_gm_id_needs_rising_gate_voltage():
    vgs = np.arange(0.0, 2.5, 0.002)[::-1]
    with pytest.raises(ValueError, match="does not increase"):
        tables.mos_table(vgs, square_law(vgs, 0.99), square_law(vgs, 1.01), 0.01)


# DECKS

def test_chain_sizes_follow_the_current():
    assert tables.scale_of(0.1e-3) == 1
    assert tables.scale_of(1.2e-3) == 12
    with pytest.raises(ValueError):
        tables.scale_of(0.15e-3)
    latch = "\n".join(tables.gate_subckt(30))
    assert "w={12u*scale*0.7}" in latch and "w={12u*scale*0.3}" in latch
    assert "Xq3" not in "\n".join(tables.gate_subckt(0))


def test_gm_id_takes_the_first_crossing_past_a_kink():
    vgs = np.arange(0.0, 2.5, 0.002)
    kink = 1 + 0.002 * (vgs > 0.8)
    rows = tables.mos_table(vgs, square_law(vgs, 0.99) * kink, square_law(vgs, 1.01) * kink, 0.01, gm_id=(4,))
    assert rows[0]["vgs"] == pytest.approx(1.0, abs=0.01)


# STORED CML FIGURES

def write_cml(folder, corner="tt_27C", skip=0, garble=False):
    (folder / corner).mkdir(parents=True)
    with open(folder / corner / "cml.csv", "w") as stream:
        stream.write("corner,current,share,fanout,drive,load,delay,edge,settle,swing,failure\n")
        grid = [(c, s, f) for c in tables.CURRENTS for s in tables.LATCH_SHARES for f in tables.FANOUTS]
        for current, share, fanout in grid[skip:]:
            delay = "2.5e-11x" if garble and fanout == 3 else "2.5e-11"
            if share == 30 and fanout == 5:
                stream.write(f"{corner},{current},{share},{fanout},1.05,{current},,,,,not settled\n")
            else:
                stream.write(f"{corner},{current},{share},{fanout},1.05,{current},{delay},8e-11,1.2e-10,0.3,\n")


def test_stored_cml_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "FOLDER", tmp_path)
    write_cml(tmp_path)
    rows = tables.read_cml("tt_27C")
    assert len(rows) == len(tables.CURRENTS) * len(tables.LATCH_SHARES) * len(tables.FANOUTS)
    assert rows[0]["delay"] == pytest.approx(25e-12)
    assert sum("failure" in row for row in rows) == len(tables.CURRENTS)


@pytest.mark.parametrize("skip, garble", [(1, False), (0, True)])
def test_incomplete_or_garbled_cml_figures_fail(tmp_path, monkeypatch, skip, garble):
    monkeypatch.setattr(tables, "FOLDER", tmp_path)
    write_cml(tmp_path, skip=skip, garble=garble)
    with pytest.raises(ValueError):
        tables.read_cml("tt_27C")


def test_missing_cml_figures_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "FOLDER", tmp_path)
    with pytest.raises(FileNotFoundError):
        tables.read_cml("tt_27C")


def test_falling_sweep_is_turned_round():
    vload, columns = tables.read_sweep(CASES / "tables_sweep_falling.txt", ["drop"])
    np.testing.assert_allclose(vload, [0.0, 0.5, 1.0, 1.5])
    assert tables.load_setting(vload, columns["drop"]) == pytest.approx(1.25)


def test_unsorted_sweep_fails():
    with pytest.raises(waves.WaveformError, match="steadily"):
        tables.read_sweep(CASES / "tables_sweep_unsorted.txt", ["drop"])
