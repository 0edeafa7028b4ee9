import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.edges import (WaveformError, charges, cycle_counts, delay_from_file, fall_time,
                         flag_times, lock_figures, release_shift, stage_delay, transistor_cycles,
                         wrong_signs)

ROOT = Path(__file__).resolve().parents[1]

FREF = 50e6
T = 1 / FREF
N = 20


def clock(frequency, stop, delay=0.0):
    return delay + np.arange(0.0, stop * frequency) / frequency


def square(time, frequency, delay=0.0, edge=50e-12, high=1.8):
    """Square wave with linear edges of the given 0 to 100 % time, rising at delay."""
    phase = np.mod((time - delay) * frequency, 1.0) / frequency
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - 0.5 / frequency) / edge, 0.0, 1.0)
    return high * (rise - fall)


def write_wrdata(path, time, *waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "model.edges", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def parse(stdout):
    return {key.strip(): float(value) for key, value in
            (line.split("=") for line in stdout.splitlines())}


# LOCK WITHOUT LO EDGES

@pytest.mark.parametrize("offset_ppm", [80.0, -300.0])
def test_lock_ppm_from_divider_edges(offset_ppm):
    ref = clock(FREF, 2e-6)
    div = clock(FREF * (1 + offset_ppm * 1e-6), 2e-6, delay=0.4e-9)
    figures = lock_figures(ref, div, None, N, FREF, stop=2e-6)

    assert figures["lock_ppm_signed"] == pytest.approx(offset_ppm, abs=0.5)


def test_lock_cli_without_lo(tmp_path):
    time = np.arange(0.0, 1.2e-6, 20e-12)
    path = tmp_path / "settle.txt"
    write_wrdata(path, time, square(time, FREF, 1e-9), square(time, FREF * (1 + 100e-6), 1.3e-9))
    result = run_cli("lock", path, "--n", N, "--columns", "v(clk_ref) v(clk_div)", "--lo", "none")

    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["lock_ppm_signed"] == pytest.approx(100.0, abs=2.0)


def test_repeated_time_points_keep_the_last_sample(tmp_path):
    from model.edges import read_wrdata
    path = tmp_path / "events.txt"
    np.savetxt(path, [[0.0, 0.0], [1e-9, 0.2], [1e-9, 0.7], [2e-9, 1.0]])
    time, waves = read_wrdata(path, ["v(a)"])

    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(waves["v(a)"]) == [0.0, 0.7, 1.0]


def test_time_going_back_fails(tmp_path):
    from model.edges import read_wrdata
    path = tmp_path / "back.txt"
    np.savetxt(path, [[0.0, 0.0], [2e-9, 0.2], [1e-9, 0.7]])
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v(a)"])


# LOCK FLAG

def test_flag_rises_and_holds():
    time = np.linspace(0.0, 1e-6, 1001)
    value = np.where(time > 0.4e-6, 1.8, 0.0)

    rise, fall = flag_times(time, value, 0.9)
    assert rise == pytest.approx(0.4e-6, abs=2e-9)
    assert fall is None


def test_flag_that_drops_again():
    time = np.linspace(0.0, 1e-6, 1001)
    value = np.where((time > 0.2e-6) & (time < 0.7e-6), 1.8, 0.0)

    rise, fall = flag_times(time, value, 0.9)
    assert rise == pytest.approx(0.2e-6, abs=2e-9)
    assert fall == pytest.approx(0.7e-6, abs=2e-9)


def test_flag_that_never_rises_fails():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(WaveformError):
        flag_times(time, np.zeros(11), 0.9)


# PHASE AT RELEASE

@pytest.mark.parametrize("divider_delay", [3e-9, 17e-9])
def test_release_shift_places_the_divider_ahead(divider_delay):
    ref = clock(FREF, 0.5e-6, delay=2e-9)
    div = clock(FREF * 1.02, 0.5e-6, delay=divider_delay)
    release = ref[8] + 0.4e-9
    shift = release_shift(ref, div, release, FREF, 30.0)

    assert 0 <= shift < T
    moved_ref, moved_release = ref + shift, release + shift
    first_div = div[div > moved_release][0]
    next_ref = moved_ref[moved_ref > moved_release][0]
    assert first_div < next_ref
    assert (next_ref - first_div) * FREF * 360 == pytest.approx(30.0, abs=1e-6)


def test_release_just_before_a_reference_edge_fails():
    ref = clock(FREF, 0.5e-6, delay=2e-9)
    div = clock(FREF, 0.5e-6, delay=5e-9)
    with pytest.raises(WaveformError):
        release_shift(ref, div, ref[8] - 1e-9, FREF, 30.0)


# DIVIDER DELAY

@pytest.mark.parametrize("polarity", ["rising", "falling"])
def test_stage_delay_finds_its_polarity(polarity):
    rising = clock(1e9, 100e-9)
    falling = rising + 0.5e-9
    launch = rising if polarity == "rising" else falling
    output = launch[5::20] + 0.23e-9

    assert stage_delay(rising, falling, output) == pytest.approx(0.23e-9, abs=1e-15)


def test_stage_delay_without_input_fails():
    with pytest.raises(WaveformError):
        stage_delay(np.array([5e-9]), np.array([6e-9]), np.array([1e-9]))


def test_fall_time():
    time = np.arange(0.0, 100e-9, 1e-12)
    value = square(time, 50e6, 1e-9, edge=200e-12)

    assert fall_time(time, value, 0.18, 1.62) == pytest.approx(160e-12, abs=2e-12)


def test_fall_time_ignores_sag_while_high():
    # A dynamic node that dips to 1.5 V for 100 ps every 3 ns while it is high
    time = np.arange(0.0, 100e-9, 1e-12)
    value = square(time, 50e6, 1e-9, edge=200e-12)
    dips = (np.mod(time, 3e-9) < 0.1e-9) & (value > 1.7)
    value = np.where(dips, 1.5, value)

    assert fall_time(time, value, 0.18, 1.62) == pytest.approx(160e-12, abs=2e-12)


def test_delay_from_file(tmp_path):
    # Tank at 1 GHz, clk_osc 0.1 ns after its rising crossing, clk_pre 0.2 ns after every other
    # clk_osc edge, clk_div 0.3 ns after every tenth clk_pre edge: 0.6 ns in all.
    time = np.arange(0.0, 60e-9, 2e-12)
    tank_p = 0.9 + 0.2 * np.sin(2 * np.pi * 1e9 * time)
    tank_n = 0.9 - 0.2 * np.sin(2 * np.pi * 1e9 * time)
    clk_osc = square(time, 1e9, 0.1e-9, edge=20e-12)
    clk_pre = square(time, 0.5e9, 0.3e-9, edge=20e-12)
    clk_div = square(time, 50e6, 0.6e-9, edge=20e-12)
    div_b = 1.8 - square(time, 50e6, 0.45e-9, edge=100e-12)
    path = tmp_path / "divider.txt"
    write_wrdata(path, time, tank_p, tank_n, clk_osc, clk_pre, clk_div, div_b)

    figures = delay_from_file(path, 0.9, skip=5e-9)
    assert figures["delay1_s"] == pytest.approx(0.11e-9, abs=3e-12)
    assert figures["delay_s"] == pytest.approx(0.61e-9, abs=5e-12)
    assert figures["edge_s"] == pytest.approx(100e-12, abs=3e-12)


def test_stage_cli_times_a_pulse_width(tmp_path):
    time = np.arange(0.0, 100e-9, 2e-12)
    up = square(time, 50e6, 1e-9, edge=20e-12) * (np.mod(time - 1e-9, 20e-9) < 0.25e-9)
    path = tmp_path / "pulses.txt"
    write_wrdata(path, time, up)
    result = run_cli("stage", path, "--columns", "v(up)", "--source", "v(up)", "--target", "v(up)",
                     "--falling", "--rising-source")

    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["delay_s"] == pytest.approx(0.24e-9, abs=5e-12)


def test_stage_cli_with_an_unknown_vector_fails(tmp_path):
    time = np.arange(0.0, 10e-9, 10e-12)
    path = tmp_path / "one.txt"
    write_wrdata(path, time, np.sin(time * 1e9))
    result = run_cli("stage", path, "--columns", "v(a)", "--source", "v(a)", "--target", "v(b)")

    assert result.returncode == 1


def test_delay_cli_with_a_missing_column_fails(tmp_path):
    time = np.arange(0.0, 10e-9, 10e-12)
    path = tmp_path / "short.txt"
    write_wrdata(path, time, np.sin(time * 1e9), np.cos(time * 1e9))
    result = run_cli("delay", path)

    assert result.returncode == 1
    assert "columns" in result.stderr


# TRANSISTOR RUN

def test_cycle_counts_of_a_locked_lo():
    ref = clock(FREF, 0.3e-6, delay=2e-9)
    lo = clock(N * FREF, 0.3e-6, delay=0.013e-9)

    assert np.all(cycle_counts(ref, lo) == N)


def test_cycle_counts_see_a_missing_lo_edge():
    ref = clock(FREF, 0.3e-6, delay=2e-9)
    lo = clock(N * FREF, 0.3e-6, delay=0.013e-9)
    lo = np.delete(lo, 4 * N + 7)
    counts = cycle_counts(ref, lo)

    assert counts[4] == N - 1
    assert np.count_nonzero(counts != N) == 1


def test_cycle_counts_hold_through_a_small_step():
    # The reference moves 0.3 LO periods late from the fifth edge on.
    ref = clock(FREF, 0.3e-6, delay=2e-9)
    ref[5:] += 0.3e-9
    lo = clock(N * FREF, 0.3e-6, delay=0.013e-9)

    assert np.all(cycle_counts(ref, lo) == N)


def test_charges_follow_the_stored_charge():
    ref = clock(FREF, 0.2e-6, delay=1e-9)
    time = np.linspace(0.0, 0.2e-6, 20001)
    vc1 = 0.8 + 1e-3 * np.floor((time - 1e-9) * FREF)
    vctrl = vc1 + 0.01
    charge = charges(ref, time, vctrl, vc1, 50e-12, 2e-12, FREF)

    assert charge == pytest.approx(np.full(len(charge), 52e-15), rel=1e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_right_sign_is_not_counted(sign):
    phase = np.array([0.0, 0.5, 0.5, 0.5, 0.5] + [0.5 + sign * d for d in (4, 3, 2, 1.2, 0.6)])
    charge = np.array([0.0, 1.0, 1.0, 1.0, 1.0] + [1.0 + sign * q for q in (8, 6, 4, 2, 1)]) * 1e-15

    assert wrong_signs(phase, charge, 5) == (0, 4)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_wrong_sign_is_counted(sign):
    phase = np.array([0.0, 0.5, 0.5, 0.5, 0.5] + [0.5 + sign * d for d in (4, 3, 2, 1.2, 0.6)])
    charge = np.array([0.0, 1.0, 1.0, 1.0, 1.0] + [1.0 - sign * q for q in (8, 6, 4, 2, 1)]) * 1e-15

    assert wrong_signs(phase, charge, 5) == (4, 4)


def test_step_without_cycles_before_fails():
    with pytest.raises(WaveformError):
        wrong_signs(np.zeros(8), np.zeros(8), 1)


def test_transistor_cycles_of_a_clean_step():
    # A locked loop whose reference moves 5 degrees late at edge 6. The divider
    # follows back over the next cycles and the pump sinks charge meanwhile.
    stop = 0.4e-6
    ref = clock(FREF, stop, delay=2e-9)
    shift = np.zeros(len(ref))
    shift[6:] = 5 / 360 * T
    ref = ref + shift
    lag = np.zeros(len(ref))
    lag[6:] = -5 * np.exp(-np.arange(len(ref) - 6) / 3.0)
    div = ref + lag / 360 * T
    lo = clock(N * FREF, stop, delay=0.4e-9)
    time = np.linspace(0.0, stop, 40001)
    # Charge per cycle follows the phase change, lagging into C1
    cumulative = np.concatenate(([0.0], np.cumsum(lag[1:] * 1e-15)))
    vc1 = 0.8 + np.interp(time, ref + 0.25 * T, cumulative) / 50e-12
    figures, table = transistor_cycles(ref, div, lo, time, vc1, vc1, 50e-12, 2e-12, N, FREF, 6)

    assert figures["count_errors"] == 0
    assert figures["wrong_sign"] == 0
    assert figures["judged_cycles"] >= 3
    assert abs(figures["offset_ppm"]) < 1.0
    assert table[5, 3] == pytest.approx(-5.0, abs=1e-6)
