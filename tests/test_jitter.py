import json
import math
from pathlib import Path

import numpy as np
import pytest

from mdllclock import jitter

CASES = Path(__file__).parent / "cases"
PERIOD = 312.5e-12
CHARGE = 2e-15


# IMPULSE SENSITIVITY

def shifts_for(sensitivity, phases):
    """Crossing shifts that a ring with the given sensitivity (rad/C over the cycle) shows after each kick."""
    return -sensitivity(phases) * CHARGE * PERIOD / (2 * math.pi)


def known(phase):
    return 3e12 + 40e12 * np.cos(2 * math.pi * phase) - 25e12 * np.sin(4 * math.pi * phase)


def test_sensitivity_of_a_known_table():
    phases = (np.arange(16) / 16 + 0.013 * np.sin(np.arange(16))) % 1
    fit = jitter.fit_sensitivity(phases, shifts_for(known, phases), CHARGE, PERIOD)
    assert fit.mean == pytest.approx(3e12, rel=1e-9)
    assert fit.rms == pytest.approx(math.sqrt(3e12 ** 2 + (40e12 ** 2 + 25e12 ** 2) / 2), rel=1e-9)
    grid = np.linspace(0, 1, 50, endpoint=False)
    np.testing.assert_allclose(fit.at(grid), known(grid), rtol=0, atol=1e3)


def test_the_fit_residual_holds_what_the_series_leaves_out():
    phases = np.arange(16) / 16
    exact = jitter.fit_sensitivity(phases, shifts_for(known, phases), CHARGE, PERIOD, harmonics=3)
    assert exact.residual < 1e-6 * exact.rms
    fifth = 10e12 * np.cos(10 * math.pi * phases)
    rough = jitter.fit_sensitivity(phases, shifts_for(lambda phase: known(phase) + fifth, phases), CHARGE, PERIOD,
                                   harmonics=3)
    assert rough.residual == pytest.approx(10e12 / math.sqrt(2), rel=1e-9)
    assert rough.rms == pytest.approx(exact.rms, rel=1e-9)


def test_a_later_crossing_is_a_negative_sensitivity():
    phases = np.arange(16) / 16
    later = jitter.fit_sensitivity(phases, np.full(16, 0.5e-12), CHARGE, PERIOD)
    earlier = jitter.fit_sensitivity(phases, np.full(16, -0.5e-12), CHARGE, PERIOD)
    assert later.mean == pytest.approx(-2 * math.pi * 0.5e-12 / PERIOD / CHARGE, rel=1e-9)
    assert earlier.mean == pytest.approx(-later.mean, rel=1e-9)


def test_sensitivity_takes_the_period_and_charge_at_face_value():
    phases = np.arange(16) / 16
    shifts = shifts_for(known, phases)
    single = jitter.fit_sensitivity(phases, shifts, CHARGE, PERIOD)
    double = jitter.fit_sensitivity(phases, shifts, 2 * CHARGE, PERIOD)
    assert double.rms == pytest.approx(single.rms / 2, rel=1e-9)


@pytest.mark.parametrize("phases, shifts, message", [
    (np.arange(16) / 16, np.zeros(15), "one length"),
    (np.arange(6) / 6, np.zeros(6), "too few"),
    (np.arange(16) / 32, np.zeros(16), "quarter of the cycle"),
    (np.arange(16) / 16 + 0.5, np.zeros(16), r"\[0, 1\)"),
    (np.arange(16) / 16, np.full(16, math.nan), "non-finite"),
])
def test_a_garbled_kick_table_fails(phases, shifts, message):
    with pytest.raises(ValueError, match=message):
        jitter.fit_sensitivity(phases, shifts, CHARGE, PERIOD)


# KICK SHIFTS FROM THE CROSSINGS

def rings(steps, stop=30e-9, step=0.05e-12):
    """A quiet sine ring and a kicked one whose lag steps by each (time, shift) pair, with a decaying wobble
    in the first period after each step."""
    time = np.arange(0, stop, step)
    lag = np.zeros_like(time)
    for start, shift in steps:
        after = time >= start
        lag[after] += shift * (1 + 2 * np.exp(-(time[after] - start) / (0.2 * PERIOD)))
    return time, np.sin(2 * math.pi * (time - lag) / PERIOD), np.sin(2 * math.pi * time / PERIOD)


def test_shifts_of_known_kicks():
    kicks = [5e-9, 6e-9, 7.1e-9, 8.05e-9]
    sizes = [0.4e-12, -0.3e-12, 0.25e-12, 0.0]
    time, kicked, quiet = rings(list(zip(kicks, sizes)))
    times, offsets = jitter.crossing_offsets(time, kicked, quiet, PERIOD)
    shifts = jitter.kick_shifts(times, offsets, kicks, PERIOD)
    np.testing.assert_allclose(shifts, sizes, rtol=0, atol=2e-15)


def test_a_later_kicked_ring_has_a_positive_offset():
    time, kicked, quiet = rings([(5e-9, 1e-12)])
    times, offsets = jitter.crossing_offsets(time, kicked, quiet, PERIOD)
    assert np.all(offsets[times > 6e-9] > 0.99e-12)
    assert np.all(np.abs(offsets[times < 5e-9]) < 1e-16)


def test_shifts_need_crossings_in_every_window():
    time, kicked, quiet = rings([(5e-9, 0.1e-12)])
    times, offsets = jitter.crossing_offsets(time, kicked, quiet, PERIOD)
    with pytest.raises(ValueError, match="fewer than two crossings"):
        jitter.kick_shifts(times, offsets, [5e-9, 40e-9], PERIOD, spacing=3)
    with pytest.raises(ValueError, match="before the next kick"):
        jitter.kick_shifts(times, offsets, [5e-9, 5.2e-9], PERIOD)
    with pytest.raises(ValueError, match="rising"):
        jitter.kick_shifts(times, offsets, [6e-9, 5e-9], PERIOD)


def test_a_slipped_ring_fails():
    time, kicked, quiet = rings([(5e-9, 0.4 * PERIOD)])
    with pytest.raises(ValueError, match="quarter period"):
        jitter.crossing_offsets(time, kicked, quiet, PERIOD)


def test_kick_phases():
    rises = np.array([1e-9, 1.3e-9, 1.6e-9, 1.9e-9])
    np.testing.assert_allclose(jitter.kick_phases([1.075e-9, 1.6e-9, 1.82e-9], rises), [0.25, 0.0, 0.7333333333])
    with pytest.raises(ValueError, match="no full cycle"):
        jitter.kick_phases([0.9e-9], rises)
    with pytest.raises(ValueError, match="no full cycle"):
        jitter.kick_phases([2e-9], rises)


def test_kick_schedule_walks_the_cycle():
    schedule = jitter.kick_schedule(gates=2, per_gate=4, spacing=3, period=PERIOD, start=1e-9)
    assert [gate for gate, _ in schedule] == [0] * 4 + [1] * 4
    times = np.array([time for _, time in schedule])
    np.testing.assert_allclose(np.diff(times), 3.25 * PERIOD, rtol=1e-12)
    np.testing.assert_allclose(times[4], 1e-9 + 13 * PERIOD, rtol=1e-12)


def test_the_default_schedule_covers_the_cycle_once_a_gate():
    schedule = jitter.kick_schedule(period=PERIOD, start=0.0)
    assert 20 <= len(schedule) <= 50
    for gate in range(len(jitter.GATES)):
        phases = sorted(round(time / PERIOD % 1 * jitter.KICKS_PER_GATE, 6) % jitter.KICKS_PER_GATE
                        for owner, time in schedule if owner == gate)
        assert phases == list(range(jitter.KICKS_PER_GATE))
    assert jitter.KICKS_PER_GATE >= 2 * jitter.HARMONICS + 2


# GATE DELAYS

def test_crossings_of_a_cycle_profile():
    grid = np.arange(256) / 256
    profile = np.cos(2 * math.pi * (grid - 0.3))
    assert jitter.cycle_crossing(profile, "rise") == pytest.approx(0.05, abs=1e-5)
    assert jitter.cycle_crossing(profile, "fall") == pytest.approx(0.55, abs=1e-5)
    with pytest.raises(ValueError, match="2 times"):
        jitter.cycle_crossing(np.cos(4 * math.pi * grid), "rise")


def two_gate_ring(delay_a, delay_b):
    """Profiles of a ring of two gates: a follows b after delay_a, and b is a inverted after delay_b."""
    grid = np.arange(256) / 256
    b = np.sin(2 * math.pi * grid)
    a = np.sin(2 * math.pi * (grid - delay_a))
    assert delay_a + delay_b == pytest.approx(0.5)
    return {"a_p": a / 2, "a_n": -a / 2, "b_p": b / 2, "b_n": -b / 2}


GATE_A = jitter.Gate("a", "a_p", "a_n", ("b_n", "b_p"), ("xa.",))
GATE_B = jitter.Gate("b", "b_p", "b_n", ("a_p", "a_n"), ("xb.",))


def test_delays_of_a_known_ring():
    delays = jitter.gate_delays(two_gate_ring(0.1, 0.4), PERIOD, (GATE_A, GATE_B))
    assert delays["a"] == pytest.approx(0.1 * PERIOD, rel=1e-4)
    assert delays["b"] == pytest.approx(0.4 * PERIOD, rel=1e-4)
    other = jitter.gate_delays(two_gate_ring(0.35, 0.15), PERIOD, (GATE_B, GATE_A))
    assert (other["a"], other["b"]) == (pytest.approx(0.35 * PERIOD, rel=1e-4), pytest.approx(0.15 * PERIOD, rel=1e-4))


def test_a_swapped_pull_fails_the_half_period():
    swapped = jitter.Gate("a", "a_p", "a_n", ("b_p", "b_n"), ("xa.",))
    with pytest.raises(ValueError, match="not a half"):
        jitter.gate_delays(two_gate_ring(0.1, 0.4), PERIOD, (swapped, GATE_B))


def gate_instances():
    """Instance paths of every gate of the ring, read from the circuits."""
    circuits = Path(__file__).parent.parent / "circuits"

    def instances(cell, subcircuit):
        found = []
        for line in (circuits / f"{cell}.sp").read_text().splitlines():
            words = [word for word in line.split() if "=" not in word]
            if words and words[0].lower().startswith("x") and words[-1] == subcircuit:
                found.append(words[0].lower())
        return found

    gates = [f"xring.{mux}." for mux in instances("ring", "mux")]
    for delay in instances("ring", "delay"):
        gates += [f"xring.{delay}.{gate}." for gate in instances("delay", "gate")]
    return gates


def test_the_table_holds_every_gate_of_the_ring():
    expected = gate_instances()
    assert len(expected) == 5
    assert sorted(gate.devices[0] for gate in jitter.GATES) == sorted(expected)
    assert set(jitter.DUMMY_PATH) <= {gate.name for gate in jitter.GATES}
    assert set(jitter.DETECTOR_PATH) <= {gate.name for gate in jitter.GATES}


# LINE SENSITIVITY

def probed_rings(tail, load, stop=12e-9, step=0.05e-12):
    """A quiet ring and a kicked one whose period follows the two line voltages as T (1 - tail v1 - load v2)."""
    time = np.arange(0, stop, step)
    first = 1e-3 * (time > 3e-9) * (1 + 0.5 * np.sin(time / 0.7e-9))
    second = -2e-3 * (time > 7e-9) * (1 + 0.3 * np.cos(time / 0.5e-9))
    period = PERIOD * (1 - tail * first - load * second)
    phase = np.concatenate(([0], np.cumsum(np.diff(time) / period[:-1])))
    return time, np.sin(2 * math.pi * phase), np.sin(2 * math.pi * time / PERIOD), first, second


def test_line_sensitivity_of_a_known_ring():
    time, kicked, quiet, first, second = probed_rings(4.0, -1.5)
    found, residual = jitter.line_sensitivity(time, quiet, kicked, {"itail": first, "vload": second}, 2e-9, 12e-9)
    assert found["itail"] == pytest.approx(4.0, rel=0.02)
    assert found["vload"] == pytest.approx(-1.5, rel=0.02)
    swapped, _ = jitter.line_sensitivity(time, quiet, kicked, {"vload": second, "itail": first}, 2e-9, 12e-9)
    assert swapped["itail"] == pytest.approx(found["itail"], rel=1e-9)


def test_lines_that_move_together_fail():
    time, kicked, quiet, first, _ = probed_rings(4.0, 0.0)
    with pytest.raises(ValueError, match="independently"):
        jitter.line_sensitivity(time, quiet, kicked, {"itail": first, "vload": 2 * first}, 2e-9, 12e-9)


# VCTRL

def test_secant_reaches_the_target():
    curve = lambda vctrl: 2.9e9 + 0.35e9 * vctrl - 0.02e9 * vctrl ** 2
    calls = []
    vctrl, frequency, slope = jitter.secant_vctrl(lambda v: calls.append(v) or curve(v),
                                                  {0.8: curve(0.8), 1.3: curve(1.3), 1.8: curve(1.8)}, 3.2e9)
    assert abs(frequency - 3.2e9) <= 1e-3 * 3.2e9
    assert curve(vctrl) == frequency
    assert slope == pytest.approx(0.35e9 - 0.04e9 * vctrl, rel=0.02)
    assert len(calls) <= jitter.TUNE_STEPS


def test_line_points_of_the_band_in_either_form():
    sweep = {(13, 0.8): (3.0e9, 40e-12), (13, 1.3): (3.2e9, 40e-12), (13, 1.8): (3.4e9, 40e-12),
             (14, 1.3): (3.5e9, 40e-12)}
    expected = {0.8: 3.0e9, 1.3: 3.2e9, 1.8: 3.4e9}
    assert jitter.line_points(sweep, 13) == expected
    assert jitter.line_points({point: result[0] for point, result in sweep.items()}, 13) == expected
    with pytest.raises(ValueError, match="1 points in band 14"):
        jitter.line_points(sweep, 14)
    with pytest.raises(ValueError):
        jitter.line_points({(13, 0.8): "fast", (13, 1.3): 3.2e9}, 13)


def test_secant_fails_outside_the_range_or_on_a_falling_curve():
    with pytest.raises(ValueError, match="outside"):
        jitter.secant_vctrl(lambda v: 3e9, {0.8: 3.0e9, 1.8: 3.1e9}, 3.2e9)
    with pytest.raises(ValueError, match="no faster"):
        jitter.secant_vctrl(lambda v: 3e9, {0.8: 3.3e9, 1.8: 3.1e9}, 3.2e9)
    with pytest.raises(ValueError, match="finite"):
        jitter.secant_vctrl(lambda v: 3e9, {0.8: math.nan, 1.8: 3.3e9}, 3.2e9)


# DEVICE NOISE AT A GATE

GRID = np.arange(64) / 64
S0, S1 = 2e12, 30e12


def amplitudes(p, n, states=3):
    """Amplitudes (states by one generator by one frequency) that are the same in every state."""
    return np.full((states, 1, 1), p), np.full((states, 1, 1), n)


def test_a_generator_on_one_node():
    sensitivity = S0 + S1 * np.cos(2 * math.pi * GRID)
    rate = jitter.gate_phase_noise(sensitivity, np.zeros(64), *amplitudes(1e-11, 0.0), 0)
    assert rate[0] == pytest.approx((S0 ** 2 + S1 ** 2 / 2) * 1e-22, rel=1e-9)


def test_a_generator_on_both_nodes_in_phase_and_in_antiphase():
    sensitivity = S0 + S1 * np.cos(2 * math.pi * GRID)
    common = jitter.gate_phase_noise(sensitivity, np.zeros(64), *amplitudes(1e-11, 1e-11), 0)
    differential = jitter.gate_phase_noise(sensitivity, np.zeros(64), *amplitudes(1e-11, -1e-11), 0)
    assert common[0] == pytest.approx(4 * S0 ** 2 * 1e-22, rel=1e-9)
    assert differential[0] == pytest.approx(2 * S1 ** 2 * 1e-22, rel=1e-9)


def test_states_follow_the_pull():
    sensitivity = S0 + S1 * np.sin(2 * math.pi * GRID)
    pull = np.where(GRID < 0.5, 1.0, -1.0)
    on_when_pulled = np.array([1e-11, 0, 0]).reshape(3, 1, 1), np.zeros((3, 1, 1))
    on_when_released = np.array([0, 0, 1e-11]).reshape(3, 1, 1), np.zeros((3, 1, 1))
    pulled = jitter.gate_phase_noise(sensitivity, pull, *on_when_pulled, 0)
    released = jitter.gate_phase_noise(sensitivity, pull, *on_when_released, 0)
    for found, half in ((pulled, GRID < 0.5), (released, GRID >= 0.5)):
        response = np.where(half, sensitivity, 0) * 1e-11
        assert found[0] == pytest.approx(np.mean(response) ** 2 + np.var(response), rel=1e-9)
    assert pulled[0] > 1.3 * released[0]


def test_signs_from_the_difference_output():
    p = np.full((3, 2, 1), 1.0)
    n = np.full((3, 2, 1), 1.0)
    dm = np.array([0.0, 4.0]).reshape(1, 2, 1).repeat(3, axis=0)
    amplitude_p, amplitude_n = jitter.signed_amplitudes(p, n, dm)
    np.testing.assert_allclose(amplitude_p[:, :, 0], 1.0)
    np.testing.assert_allclose(amplitude_n[:, :, 0], [[1.0, -1.0]] * 3)


def test_a_gate_with_a_bad_grid_fails():
    with pytest.raises(ValueError, match="even-length"):
        jitter.gate_phase_noise(np.zeros(63), np.zeros(63), *amplitudes(1.0, 0.0), 0)
    with pytest.raises(ValueError, match="within -1 and 1"):
        jitter.gate_phase_noise(np.zeros(64), np.full(64, 1.5), *amplitudes(1.0, 0.0), 0)


# SPECTRA

def test_white_and_flicker_of_a_known_spectrum():
    frequency = np.geomspace(1e3, 1e9, 31)
    white, flicker = jitter.white_and_flicker(frequency, 4e-22 + 3e-16 / frequency)
    assert white == pytest.approx(4e-22, rel=1e-6)
    assert flicker == pytest.approx(3e-16, rel=1e-6)
    white, flicker = jitter.white_and_flicker(frequency, np.full(31, 4e-22))
    assert (white, flicker) == (pytest.approx(4e-22, rel=1e-9), 0.0)


def test_gated_pump_noise():
    frequency = np.geomspace(1e3, 1e9, 31)
    on, off = np.full(31, 1e-22), np.full(31, 1e-26)
    density = jitter.gated_charge_noise(frequency, on, off, pulse=65e-12, period=2.5e-9, current=400e-6)
    duty = 65e-12 / 2.5e-9
    expected = (2.5e-9 / 400e-6) ** 2 * (duty * 1e-22 + (1 - duty) * 1e-26) / 2
    np.testing.assert_allclose(density, expected, rtol=1e-6)
    flicker = jitter.gated_charge_noise(frequency, 1e-22 + 1e-16 / frequency, off)
    assert flicker[0] == pytest.approx(expected + (2.5e-9 / 400e-6) ** 2 * duty ** 2 * 1e-16 / 1e3 / 2, rel=1e-3)


# DETECTOR

def line_spectra(shared, other):
    frequency = np.array([1e3, 1e6, 1e9])
    names = ["onoise_n.xline.xring.xbias.xrepn.nsg13_hv_nmos_idid", "onoise_n.xline.xbias.xq1.q_ic",
             "onoise_n.xline.xmux_in.xt.nsg13_hv_nmos_idid"]
    output = np.array([np.full(3, shared), np.full(3, 2 * shared), np.full(3, other)])
    return jitter.Spectra(frequency, names, output, None)


def test_line_noise_on_the_dummy_path():
    source = jitter.dummy_line_source(line_spectra(1e-16, 5e-15), {"mux": 40e-12, "d1_g1": 25e-12, "d2_g2": 1e-9})
    assert source.kind == "sampled"
    np.testing.assert_allclose(source.density, (65e-12) ** 2 * 3e-16 / 2, rtol=1e-12)
    with pytest.raises(ValueError, match="no noise generator"):
        jitter.dummy_line_source(jitter.Spectra(np.array([1e3]), ["onoise_r1"], np.ones((1, 1)), None),
                                 {"mux": 40e-12, "d1_g1": 25e-12})


def test_line_bias_by_generator():
    lines = line_spectra(1e-16, 5e-15)
    lines.output[0] = 0.0
    parts = jitter.line_parts(lines, 3.2e9)
    assert list(parts) == ["xbias.xq1.q_ic"]
    lines = line_spectra(4e-16, 5e-15)
    parts = jitter.line_parts(lines, 3.2e9)
    assert sorted(parts) == ["xbias.xq1.q_ic", "xring.xbias.xrepn.nsg13_hv_nmos_idid"]
    np.testing.assert_allclose(parts["xbias.xq1.q_ic"], (2 * math.pi * 3.2e9) ** 2 * 8e-16, rtol=1e-12)
    facts = {"f_ring": 3.2e9, "line_parts": {"frequency": lines.frequency.tolist(), "rates": parts}}
    shares = jitter.line_shares(facts, jitter.Loop())
    assert [name for name, _ in shares] == ["xbias.xq1.q_ic", "xring.xbias.xrepn.nsg13_hv_nmos_idid"]
    assert shares[0][1] == pytest.approx(math.sqrt(2) * shares[1][1], rel=1e-9)
    assert jitter.line_shares({"f_ring": 3.2e9}, jitter.Loop()) == []


def test_detector_edges_take_the_mux_and_the_first_gate():
    variance = {"mux": 4e-26, "d1_g1": 1e-26, "d1_g2": 1e-24, "d2_g1": 1e-24, "d2_g2": 1e-24}
    injected, detector = jitter.edge_sources(variance, [1e3, 1e9])
    np.testing.assert_allclose(injected.density, 4e-26 * 2.5e-9, rtol=1e-12)
    np.testing.assert_allclose(detector.density, 2 * (4e-26 + 2 * 1e-26) * 2.5e-9, rtol=1e-12)


def test_a_sampled_source_folds_its_aliases():
    loop = jitter.Loop()
    wide = jitter.integrate([jitter.Source("wide", "sampled", [1e3, 1.2e9], [1e-30, 1e-30])], loop)
    same = jitter.integrate([flat("plain", "detector", 1e-30)], loop)
    # |f - k 400 MHz| stays within 1.2 GHz for k = -2 to 3 at the lowest offset
    assert wide.output["wide"][0] == pytest.approx(6 * same.output["plain"][0], rel=1e-9)
    narrow = jitter.integrate([jitter.Source("narrow", "sampled", [1e3, 1e8], [1e-30, 1e-30])], loop)
    below = same.frequency <= 0.99e8
    np.testing.assert_allclose(narrow.output["narrow"][below], same.output["plain"][below], rtol=1e-9)
    assert np.all(narrow.output["narrow"][same.frequency > 1.01e8] == 0)


def pump_spectra(on, off):
    frequency = np.array([1e3, 1e6, 1e9])
    names = ["onoise_n.xpump.xsource.nsg13_hv_pmos_idid", "onoise_n.xfilter.xr1.nr1_body"]

    def spectra(level):
        return jitter.Spectra(frequency, names, np.array([np.full(3, level), np.full(3, 1e-18)]), None)

    return {"on": spectra(on), "off": spectra(off), "filter": spectra(0.0)}


def test_pump_noise_by_state():
    pump, filtered = jitter.loop_sources(pump_spectra(1e-22, 1e-24), 0.35e9, 3.2e9)
    assert pump.name == "pump" and pump.kind == "detector"
    duty = 65e-12 / 2.5e-9
    expected = (2.5e-9 / 400e-6) ** 2 * (duty * 1e-22 + (1 - duty) * 1e-24) / 2
    np.testing.assert_allclose(pump.density, expected, rtol=1e-6)
    np.testing.assert_allclose(filtered.density, (2 * math.pi * 0.35e9) ** 2 * 1e-18, rtol=1e-12)


def test_a_pump_noisier_in_the_dump_fails():
    with pytest.raises(ValueError, match="more noise with UP and DN1 in the dump"):
        jitter.loop_sources(pump_spectra(1e-24, 1e-22), 0.35e9, 3.2e9)


# LOOP AND INTEGRATION

@pytest.mark.parametrize("residual", [-0.5, 0.3])
def test_injection_transfer_at_the_band_edges(residual):
    low = jitter.injection_transfer(1e3, 400e6, residual)
    assert abs(low) == pytest.approx(2 * math.pi * 1e3 / 400e6 / (1 - residual), rel=1e-4)
    assert abs(jitter.injection_transfer(200e6, 400e6, residual)) == pytest.approx(2 / (1 + residual), rel=1e-12)


def test_loop_transfers():
    loop = jitter.Loop(-0.5, 0.167, 0.0134)
    ring, detector = jitter.loop_transfers(np.array([1e3, 200e6]), 400e6, loop)
    assert abs(detector[0]) == pytest.approx(1, rel=1e-3)
    assert abs(ring[0]) == pytest.approx((2 * math.pi * 1e3 / 400e6) ** 2 / 0.167, rel=1e-3)
    assert abs(ring[1]) == pytest.approx(4 / (2 + 2 * -0.5 - 0.167 - 2 * 0.0134), rel=1e-9)
    open_ring, open_detector = jitter.loop_transfers(np.array([1e6]), 400e6, jitter.Loop(-0.5, 0.0, 0.0))
    assert open_ring[0] == pytest.approx(jitter.injection_transfer(1e6, 400e6, -0.5), rel=1e-12)
    assert open_detector[0] == 0


def test_an_unstable_loop_fails():
    with pytest.raises(ValueError, match="not stable"):
        jitter.loop_transfers(np.array([1e6]), 400e6, jitter.Loop(-0.9, 0.5, 0.0))
    with pytest.raises(ValueError, match="pole"):
        jitter.loop_transfers(np.array([1e6]), 400e6, jitter.Loop(-0.5, 0.167, 0.0134, pole=0.0))


# LOOP FROM THE MODEL

BAND = 13


def typed_params(**changes):
    """The model's typed figures on a line whose N·|dT/dV| is 250 ps/V in every band, with the ring on
    frequency at 1.3 V in BAND: Ki = 250 ps/V · 400 uA / 0.6 pF = 1/6."""
    from dataclasses import replace

    from model import fit
    from model.loop import BANDS, T_REF
    points = {(band, vctrl): 1 / (T_REF / 8 * (1 - 0.02 * (band - BAND)) - 250e-12 / 8 * (vctrl - 1.3))
              for band in range(BANDS) for vctrl in (0.8, 1.3, 1.8)}
    pd, trim, wake, scalars = fit.typed_tables()
    params = fit.build("tt_27C", 8, fit.line_from_points(points, "test line"), pd, trim, wake, scalars)
    return replace(params, **changes)


def test_loop_of_the_typed_model():
    loop = jitter.model_loop(typed_params(), BAND, 32)
    assert loop.residual == -0.5
    assert loop.gain == pytest.approx(1 / 6, rel=1e-9)
    # R1 = 0.5 kohm with a kick share of (0.5/0.6)^2 gives Kp = R1 (5/6)^2 0.6 pF / 2.5 ns of Ki.
    assert loop.proportional == pytest.approx(500 * (5 / 6) ** 2 * 0.6e-12 / 2.5e-9 / 6, rel=1e-9)
    assert loop.pole == pytest.approx(1 - math.exp(-2.5e-9 * 2 * math.pi * 50e6), rel=1e-9)
    assert "tt_27C, band 13, TRIM 32" in loop.origin


def test_the_loop_follows_the_model_after_a_reference_step():
    """The detector errors of the time-domain model after a 1 ps reference step are those of the ring's
    transfer: the step is a ring phase of -1 ps from then on. Without the pole they are 8 % of the step off."""
    from model import loop as model
    params = typed_params()
    locked = model.lock_point(params, BAND, 32)
    step, periods, points = 1e-12, 40, 4096
    errors = model.run_controls(locked, [model.Controls(BAND)] * periods, shift_at=0, shift_s=step).errors_s

    def response(loop):
        frequency = np.arange(1, points) / points * 400e6
        ring, _ = jitter.loop_transfers(frequency, 400e6, loop)
        phase = ring / (1 - np.exp(-2j * math.pi * frequency / 400e6))
        return -step * np.real(np.fft.ifft(np.append(0, phase)))[:periods]

    loop = jitter.model_loop(params, BAND, 32)
    assert errors[0] == pytest.approx(-step, rel=1e-9)
    np.testing.assert_allclose(response(loop), errors, rtol=0, atol=1e-4 * step)
    without = jitter.Loop(loop.residual, loop.gain, loop.proportional, pole=1.0)
    assert np.max(np.abs(response(without) - errors)) > 0.05 * step


def test_the_detector_transfer_takes_the_pole():
    loop = jitter.model_loop(typed_params(), BAND, 32)
    frequency = np.array([1e4, 20e6, 200e6])
    ring, detector = jitter.loop_transfers(frequency, 400e6, loop)
    assert abs(detector[0] + 1) < 2e-3
    z = np.exp(2j * math.pi * frequency / 400e6)
    forward = loop.pole / (1 - (1 - loop.pole) / z) * (loop.gain / (z - 1) + loop.proportional / z)
    np.testing.assert_allclose(detector, -forward * ring / (1 - 1 / z), rtol=1e-12)


def test_a_model_loop_that_cannot_be_had_fails():
    with pytest.raises(ValueError, match="N = 8"):
        jitter.model_loop(typed_params(n=6), BAND, 32)
    with pytest.raises(ValueError, match="TRIM code 64"):
        jitter.model_loop(typed_params(), BAND, 64)
    with pytest.raises(ValueError, match="no points for band 40"):
        jitter.model_loop(typed_params(), 40, 32)


def flat(name, kind, level):
    return jitter.Source(name, kind, [1e3, 1e10], [level, level])


def test_white_edge_noise_integrates_to_its_rms():
    result = jitter.integrate([flat("edge", "edge", 1e-30)], jitter.Loop())
    assert result.total == pytest.approx(math.sqrt(2 * 1e-30 * (200e6 - 10e3)), rel=1e-4)


def test_white_ring_noise_accumulates_over_one_reference_period():
    rate = 1e6  # rad^2/s^2/Hz, single-sided
    result = jitter.integrate([flat("ring", "ring", rate)], jitter.Loop(0.0, 0.0, 0.0), f_ring=3.2e9)
    variance = rate * 2.5e-9 / (2 * (2 * math.pi * 3.2e9) ** 2)
    assert result.total == pytest.approx(math.sqrt(variance * (200e6 - 10e3) / 200e6), rel=5e-3)


def test_shares_add_up_and_order_does_not_matter():
    sources = [flat("small", "edge", 1e-30), flat("large", "edge", 4e-30), flat("detector", "detector", 4e-30)]
    forward = jitter.integrate(sources, jitter.Loop())
    backward = jitter.integrate(sources[::-1], jitter.Loop())
    assert forward.total == pytest.approx(math.sqrt(sum(value ** 2 for value in forward.rms.values())), rel=1e-12)
    assert forward.rms == backward.rms
    assert forward.rms["large"] == pytest.approx(2 * forward.rms["small"], rel=1e-12)
    assert forward.rms["detector"] < forward.rms["large"]


def test_ring_gates_sum_for_the_plot():
    sources = [flat(gate.name, "edge", (index + 1) * 1e-30) for index, gate in enumerate(jitter.GATES)]
    result = jitter.integrate(sources + [flat("pump", "edge", 4e-30)], jitter.Loop())
    outputs, rms = jitter.ring_gates_together(result)
    assert sorted(outputs) == ["pump", "ring gates"]
    np.testing.assert_allclose(outputs["ring gates"], 15e-30, rtol=1e-12)
    assert rms["ring gates"] == pytest.approx(math.sqrt(15 / 4) * rms["pump"], rel=1e-9)
    curves = jitter.phase_noise(outputs)
    assert curves["total"][0] == pytest.approx(10 * math.log10((2 * math.pi * 3.2e9) ** 2 * 19e-30), rel=1e-9)


def test_a_bad_source_fails():
    with pytest.raises(ValueError, match="unknown kind"):
        jitter.integrate([flat("x", "reference", 1e-30)], jitter.Loop())
    with pytest.raises(ValueError, match="asked at"):
        jitter.integrate([jitter.Source("late", "edge", [1e5, 1e9], [1e-30, 1e-30])], jitter.Loop())
    with pytest.raises(ValueError, match="do not pair"):
        jitter.integrate([jitter.Source("short", "edge", [1e3, 1e9], [1e-30])], jitter.Loop())
    with pytest.raises(ValueError, match="no noise sources"):
        jitter.integrate([], jitter.Loop())


# FILES

def test_raw_file_of_a_known_run():
    names, values = jitter.read_raw(CASES / "jitter_noise.txt")
    assert names[:2] == ["frequency", "inoise_spectrum"]
    np.testing.assert_allclose(values[:, 0], [1e3, 1e6])
    spectra = jitter.read_spectra(CASES / "jitter_noise.txt")
    assert spectra.names == ["onoise_n.xline.xring.xmux.xt.nsg13_hv_nmos_idid",
                             "onoise_n.xline.xring.xmux.xt.nsg13_hv_nmos_flicker", "onoise_rvcc"]
    np.testing.assert_allclose(spectra.referred[:, 1], np.array([2e-16, 1e-18, 1e-20]) / 4e6, rtol=1e-12)
    assert spectra.select(("xring.xmux.",), "xline.") == [0, 1]
    assert spectra.select(("xring.xd1.",), "xline.") == []


@pytest.mark.parametrize("case, error", [
    ("jitter_noise_truncated.txt", ValueError),
    ("jitter_noise_complex.txt", ValueError),
    ("jitter_noise_bad_number.txt", ValueError),
    ("jitter_noise_unbalanced.txt", ValueError),
    ("jitter_noise_negative.txt", ValueError),
    ("empty.txt", ValueError),
    ("no_such_file.raw", FileNotFoundError),
])
def test_a_garbled_or_missing_raw_file_fails(case, error):
    with pytest.raises(error):
        jitter.read_spectra(CASES / case)


def test_generators_skip_device_totals():
    names = ["frequency", "onoise_q.x1.q", "onoise_q.x1.q_ic", "onoise_q.x1.q_rb", "onoise_rload",
             "onoise_spectrum"]
    assert jitter.generators(names) == [2, 3, 4]


def test_operating_points_and_states():
    log = "\n".join(["state plus", "v(xline.a_p) = 2.16e+00", "v(xline.a_n) = 2.50e+00",
                     "state balanced_a", "v(xline.a_p) = 2.33e+00", "v(xline.a_n) = 2.33e+00",
                     "state minus", "v(xline.a_p) = 2.50e+00", "v(xline.a_n) = 2.16e+00"])
    gate = jitter.Gate("a", "a_p", "a_n", ("b_n", "b_p"), ("xa.",))
    values = jitter.op_values(log)
    assert jitter.static_states(gate, values) == ("plus", "minus")
    flipped = {"plus": values["minus"], "balanced_a": values["balanced_a"], "minus": values["plus"]}
    assert jitter.static_states(gate, flipped) == ("minus", "plus")
    stuck = {"plus": values["plus"], "balanced_a": values["balanced_a"], "minus": values["plus"]}
    with pytest.raises(ValueError, match="does not switch"):
        jitter.static_states(gate, stuck)
    unbalanced = {"plus": values["plus"], "balanced_a": values["plus"], "minus": values["minus"]}
    with pytest.raises(ValueError, match="does not switch"):
        jitter.static_states(gate, unbalanced)
    with pytest.raises(ValueError, match="no operating point"):
        jitter.static_states(gate, {"plus": values["plus"], "minus": values["minus"]})


def test_balanced_gates_one_at_a_time():
    files = {}
    control = jitter.state_control("balanced", files, jitter.GATES[2], level=1)
    assert control[:3] == ["alter vrefp dc = 0.0", "alter vrefn dc = -0.3", "op"]
    assert "echo state balanced_d1_g2" in control
    assert sorted(files) == [("balanced", "d1_g2", output) for output in ("dm", "n", "p")]
    assert sum(line.startswith("noise ") for line in control) == 3
    everything = {}
    jitter.state_control("minus", everything)
    assert len(everything) == 3 * len(jitter.GATES)


def test_lines_must_hold_in_every_state():
    held = {state: {"xline.itail": 0.8726, "xline.vload": 1.3338} for state in jitter.static_names()}
    jitter.check_lines(held)
    assert len(held) == 2 + len(jitter.GATES)
    for state in held:
        moved = {name: dict(levels) for name, levels in held.items()}
        moved[state]["xline.vload"] += 0.02
        with pytest.raises(ValueError, match="vload line moves"):
            jitter.check_lines(moved)
    missing = dict(held)
    del missing["balanced_d2_g1"]
    with pytest.raises(ValueError, match="no operating point"):
        jitter.check_lines(missing)


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        jitter.load(tmp_path)
    (tmp_path / jitter.RESULTS).write_text(json.dumps({"sources": [{"name": "x"}]}))
    with pytest.raises(ValueError, match="garbled"):
        jitter.load(tmp_path)
    (tmp_path / jitter.RESULTS).write_text("{")
    with pytest.raises(ValueError, match="garbled"):
        jitter.load(tmp_path)


def test_a_negative_noise_density_fails():
    with pytest.raises(ValueError, match="flicker has a negative density"):
        jitter.read_spectra(CASES / "jitter_noise_negative.txt")
