import numpy as np
import pytest

from model.isf import IsfError, extract, extract_opposite, fit

F0 = 1e9
W0 = 2 * np.pi * F0
C = 1e-12
V0 = 0.4
QMAX = C * V0


def tank(time, kick_times, charges, width=0.0):
    """Lossless LC tank, v = V0 cos(w0 t), with charge kicks added in closed form.

    A kick q at t0 adds (q / C) cos(w0 (t - t0)) from t0 on. A kick of some width is a triangle of 21
    such steps from t0 - width to t0 + width.
    """
    wave = V0 * np.cos(W0 * time)
    offsets = np.linspace(-width, width, 21) if width else np.zeros(1)
    weights = 1.0 - np.abs(np.linspace(-1.0, 1.0, len(offsets))) if width else np.ones(1)
    weights = weights / weights.sum()
    for t0, q in zip(kick_times, charges):
        for offset, weight in zip(offsets, weights):
            start = t0 + offset
            wave = wave + np.where(time >= start, weight * q / C * np.cos(W0 * (time - start)), 0.0)
    return wave


def bit_reversed(count):
    bits = count.bit_length() - 1
    return np.array([int(format(k, f"0{bits}b")[::-1], 2) for k in range(count)])


def kicked_tank(count=32, share=0.005, spacing=6, sign=1.0, width=0.0):
    # Kick k lands order[k] / count of a turn after a rising crossing, which
    # sits at 0.75 of a period. Bit-reversed order keeps the running sums of
    # the phase and amplitude steps small in a tank that never restores them.
    start = 10 / F0
    order = bit_reversed(count)
    kick_times = start + np.arange(count) * spacing / F0 + 0.75 / F0 + order / count / F0
    charges = np.full(count, sign * share * QMAX)
    stop = kick_times[-1] + spacing / F0
    # unequal grids, as adaptive steps would give
    time_kicked = np.arange(0.0, stop, 1 / (200 * F0))
    time_free = np.arange(0.0, stop, 1 / (173 * F0)) + 0.3e-12
    return (time_kicked, tank(time_kicked, kick_times, charges, width),
            time_free, tank(time_free, [], []), kick_times, charges)


# IDEAL LC TANK

def test_lc_tank_isf_is_cosine_of_phase_from_rising_crossing():
    theta, gamma = extract(*kicked_tank(), qmax=QMAX)

    assert len(theta) == 32
    assert theta == pytest.approx(2 * np.pi * bit_reversed(32) / 32, abs=0.02)
    assert gamma == pytest.approx(np.cos(theta), abs=0.02)

    series = fit(theta, gamma)
    assert series.a[0] == pytest.approx(1.0, abs=0.02)
    assert series.b[0] == pytest.approx(0.0, abs=0.02)
    assert series.mean == pytest.approx(0.0, abs=0.01)
    assert series.rms == pytest.approx(1 / np.sqrt(2), rel=0.02)


def test_negative_kicks_give_the_same_isf():
    theta, gamma = extract(*kicked_tank(sign=-1.0), qmax=QMAX)

    assert gamma == pytest.approx(np.cos(theta), abs=0.02)


def test_sensitivity_in_rad_per_coulomb():
    theta, gamma = extract(*kicked_tank())

    assert np.max(gamma) == pytest.approx(1 / QMAX, rel=0.02)
    assert gamma[np.argmin(theta)] > 0


def test_swapped_runs_flip_the_sign():
    time_kicked, kicked, time_free, free, kick_times, charges = kicked_tank()
    theta, gamma = extract(time_free, free, time_kicked, kicked, kick_times, charges, qmax=QMAX)

    assert gamma[np.argmin(theta)] == pytest.approx(-1.0, abs=0.05)


def test_kick_over_a_crossing():
    # Kicks of 10 ps, the first of them centred on a rising crossing. The crossings just before a kick
    # are left out of its settled phase, or that crossing, already moved half way, would cut its step.
    theta, gamma = extract(*kicked_tank(width=5e-12), qmax=QMAX)
    first = np.argmin(theta)

    assert theta[first] < 0.01
    assert gamma == pytest.approx(np.cos(theta), abs=0.02)

    _, unguarded = extract(*kicked_tank(width=5e-12), qmax=QMAX, guard=0.0)
    assert unguarded[first] < 0.9


def test_opposite_kicks_cancel_the_second_order_step():
    # Kicks of 5 % of q_max step the phase by e cos - (e^2 / 2) sin 2 theta, so one run alone is off
    # by up to 0.025
    share = 0.05
    time, plus, _, _, kick_times, charges = kicked_tank(share=share)
    _, minus, time_free, free, _, _ = kicked_tank(share=share, sign=-1.0)

    theta, gamma = extract(time, plus, time_free, free, kick_times, charges, qmax=QMAX)
    assert np.max(np.abs(gamma - np.cos(theta))) > 0.02

    theta, gamma = extract_opposite(time, plus, time, minus, kick_times, charges, qmax=QMAX)
    assert len(theta) == 32
    assert gamma == pytest.approx(np.cos(theta), abs=0.005)


def test_kick_against_the_slope_does_not_add_a_crossing():
    # Negative kicks of 10 % of q_max, 7 ps after their shares, so that the first lands just past a
    # rising crossing and takes the tank below zero again. Counted twice, that crossing would pair the
    # runs' crossings wrongly.
    time, _, time_free, free, kick_times, charges = kicked_tank(share=0.1, sign=-1.0)
    kick_times = kick_times + 7e-12
    minus = tank(time, kick_times, charges)
    theta, gamma = extract(time, minus, time_free, free, kick_times, charges, qmax=QMAX)

    assert len(theta) == 32
    assert gamma[0] == pytest.approx(np.cos(theta[0]), abs=0.01)
    assert gamma == pytest.approx(np.cos(theta), abs=0.06)


def test_fourier_fit_recovers_phase_and_mean():
    theta = np.linspace(0, 2 * np.pi, 30, endpoint=False)
    series = fit(theta, 0.2 + 0.7 * np.sin(theta) - 0.1 * np.cos(2 * theta))

    assert series.mean == pytest.approx(0.2)
    assert series.a == pytest.approx([0.0, -0.1, 0.0], abs=1e-12)
    assert series.b == pytest.approx([0.7, 0.0, 0.0], abs=1e-12)
    assert series(np.pi / 2) == pytest.approx(1.0)


# BAD INPUT

def test_garbled_inputs_fail():
    time_kicked, kicked, time_free, free, kick_times, charges = kicked_tank()

    with pytest.raises(IsfError):
        extract(time_kicked, kicked[:-1], time_free, free, kick_times, charges)
    with pytest.raises(IsfError):
        extract(time_kicked[::-1], kicked, time_free, free, kick_times, charges)
    with pytest.raises(IsfError):
        bad = kicked.copy()
        bad[100] = np.nan
        extract(time_kicked, bad, time_free, free, kick_times, charges)
    with pytest.raises(IsfError):
        extract(time_kicked, kicked, time_free, free, kick_times[::-1], charges)
    with pytest.raises(IsfError):
        extract(time_kicked, kicked, time_free, free, kick_times, 0.0)
    with pytest.raises(IsfError):
        extract(time_kicked, kicked, time_free, free, [], [])
    with pytest.raises(IsfError):
        extract(time_kicked, np.zeros_like(kicked), time_free, free, kick_times, charges)


def test_kicks_closer_than_the_averaging_window_fail():
    time_kicked, kicked, time_free, free, kick_times, charges = kicked_tank(spacing=2)

    with pytest.raises(IsfError):
        extract(time_kicked, kicked, time_free, free, kick_times, charges, average=3)


def test_runs_a_half_period_apart_fail():
    time_kicked, kicked, time_free, free, kick_times, charges = kicked_tank()

    with pytest.raises(IsfError):
        extract(time_kicked, -kicked, time_free, free, kick_times, charges)


def test_too_few_points_for_the_fit_fail():
    with pytest.raises(IsfError):
        fit(np.arange(6.0), np.zeros(6), harmonics=3)
