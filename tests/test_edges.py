import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.edges import (WaveformError, crossings, cycle_ppm, join_wrdata, lock_figures,
                         phase_errors, read_wrdata, settle_time)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FREF = 50e6
T = 1 / FREF
N = 20
COLUMNS = ["v(clk_ref)", "v(clk_div)", "v(lo)"]


def clock(frequency, stop, delay=0.0):
    return delay + np.arange(0.0, stop * frequency) / frequency


def divider(ref, degrees):
    return ref + np.asarray(degrees) / 360.0 * T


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


# CROSSINGS

def test_ramp_crossings_rising_and_falling():
    time = np.arange(0.0, 10.01e-9, 0.35e-9)
    value = np.interp(time, [0, 1e-9, 2e-9, 6e-9, 10e-9], [0, 0, 1.8, 1.8, 0])

    assert crossings(time, value, 0.9) == pytest.approx([1.5e-9], abs=1e-15)
    assert crossings(time, value, 0.45) == pytest.approx([1.25e-9], abs=1e-15)
    assert crossings(time, value, 0.9, rising=False) == pytest.approx([8e-9], abs=1e-15)
    assert crossings(time, value, 0.45, rising=False) == pytest.approx([9e-9], abs=1e-15)


def test_ngspice_wrdata_sample():
    time, waves = read_wrdata(CASES / "wrdata_pulse_sine.txt", ["v(a)", "v(b)"])

    assert crossings(time, waves["v(a)"], 0.9) == pytest.approx([0.5e-9, 10.5e-9], abs=1e-13)
    assert crossings(time, waves["v(a)"], 0.9, rising=False) == pytest.approx([5.5e-9, 15.5e-9], abs=1e-13)
    assert crossings(time, waves["v(b)"], 0.9) == pytest.approx([10e-9, 20e-9], abs=5e-12)
    assert crossings(time, waves["v(b)"], 0.9, rising=False) == pytest.approx([5e-9, 15e-9], abs=5e-12)


# FREQUENCY AND PHASE

@pytest.mark.parametrize("offset_ppm", [100.0, -250.0])
def test_lock_ppm_sign_and_size(offset_ppm):
    ref = clock(FREF, 1e-6)
    lo = clock(N * FREF * (1 + offset_ppm * 1e-6), 1e-6, delay=0.13e-9)
    figures = lock_figures(ref, divider(ref, 0.0), lo, N, FREF, stop=1e-6)

    assert figures["lock_ppm_signed"] == pytest.approx(offset_ppm, abs=1.0)
    assert figures["lock_ppm"] == pytest.approx(abs(offset_ppm), abs=1.0)


def test_lock_ppm_ignores_motion_within_the_cycle():
    # Every LO edge moves by up to 10 ps in a pattern that repeats each reference
    # cycle, as the pump's correction does, while the mean frequency is exact.
    ref = clock(FREF, 1e-6)
    lo = clock(N * FREF, 1e-6, delay=0.13e-9)
    lo = lo + 10e-12 * np.sin(2 * np.pi * (np.arange(len(lo)) % N) / N + 0.7)
    div = lo[::N] + 0.3e-9
    figures = lock_figures(ref, div, lo, N, FREF, stop=1e-6)

    assert figures["lock_ppm"] < 1.0


@pytest.mark.parametrize("degrees", [10.0, -10.0])
def test_divider_lag_is_positive(degrees):
    ref = clock(FREF, 1e-6)
    figures = lock_figures(ref, divider(ref, degrees), clock(N * FREF, 1e-6), N, FREF, stop=1e-6)

    assert figures["phase_mean_deg"] == pytest.approx(degrees, abs=1e-6)
    assert figures["lock_deg"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second, third", [(3, -7, 4), (-7, 3, 4), (7, -3, -4)])
def test_lock_deg_picks_the_worst_cycle(first, second, third):
    ref = clock(FREF, 1e-6)
    deviation = np.zeros(len(ref))
    deviation[[-20, -12, -5]] = [first, second, third]
    div = divider(ref, 2.0 + deviation)
    figures = lock_figures(ref, div, clock(N * FREF, 1e-6), N, FREF, stop=1e-6)

    assert figures["phase_mean_deg"] == pytest.approx(2.0, abs=1e-6)
    assert figures["lock_deg"] == pytest.approx(7.0, abs=1e-6)


def test_window_holds_only_the_last_cycles():
    ref = clock(FREF, 1e-6)
    deviation = np.zeros(len(ref))
    deviation[-30] = 40.0
    div = divider(ref, deviation)
    lo = clock(N * FREF, 1e-6)

    assert lock_figures(ref, div, lo, N, FREF, stop=1e-6, cycles=25)["lock_deg"] == pytest.approx(0.0, abs=1e-6)
    assert lock_figures(ref, div, lo, N, FREF, stop=1e-6, cycles=35)["lock_deg"] > 35.0


def test_reference_edge_without_its_divider_edge_is_left_out():
    ref = clock(FREF, 1e-6)
    div = divider(ref, 30.0)[:-1]
    figures = lock_figures(ref, div, clock(N * FREF, 1e-6), N, FREF, stop=ref[-1] + 0.1 * T)

    assert figures["phase_mean_deg"] == pytest.approx(30.0, abs=1e-6)
    assert figures["lock_deg"] == pytest.approx(0.0, abs=1e-6)


def test_phase_errors_pair_the_nearest_edge():
    ref = np.array([0.0, T, 2 * T])
    div = np.array([-0.1 * T, 1.2 * T, 1.9 * T, 2.6 * T])

    assert phase_errors(ref, div, FREF) == pytest.approx([-36.0, 72.0, -36.0])


@pytest.mark.parametrize("offset_ppm", [100.0, -250.0])
def test_cycle_ppm(offset_ppm):
    ref = clock(FREF, 0.2e-6)
    lo = clock(N * FREF * (1 + offset_ppm * 1e-6), 0.2e-6, delay=0.37e-9)
    times, ppm = cycle_ppm(ref, lo, N, FREF)

    assert times == pytest.approx(ref[1:])
    assert ppm == pytest.approx(np.full(len(ref) - 1, offset_ppm), abs=0.5)


def test_cycle_ppm_without_lo_edges_is_nan():
    ref = clock(FREF, 0.1e-6)
    _, ppm = cycle_ppm(ref, clock(N * FREF, 0.04e-6), N, FREF)

    assert not np.any(np.isnan(ppm[:2]))
    assert np.all(np.isnan(ppm[2:]))


# SETTLING

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_of_a_decaying_phase_error(sign):
    ref = clock(FREF, 3e-6)
    tau = 0.4e-6
    phase = 10.0 + sign * 40.0 * np.exp(-ref / tau)
    figures = lock_figures(ref, divider(ref, phase), clock(N * FREF, 3e-6), N, FREF, stop=3e-6)

    expected = ref[np.searchsorted(ref, tau * math.log(8.0))]
    assert figures["settle_us"] == pytest.approx(expected * 1e6, abs=1e-9)
    assert figures["settle_us"] == pytest.approx(0.84, abs=0.02)


def test_settle_time_cases():
    times = np.arange(6.0)

    assert settle_time(times, [9, 1, 1, -9, 1, 1], 5.0) == 4.0
    assert settle_time(times, [-9, 1, 1, 9, 1, 1], 5.0) == 4.0
    assert settle_time(times, [0, 1, 1, 1, 1, 1], 5.0) == 0.0
    assert settle_time(times, [0, 1, 1, 1, 1, 9], 5.0) == math.inf
    assert settle_time(times, [0, 1, np.nan, 1, 1, 1], 5.0) == 3.0
    assert settle_time(times, [13, 11, 11, 11, 11, 11], 2.0, centre=10.0) == 1.0


# BAD INPUT

def test_too_few_cycles_fail():
    ref = clock(FREF, 25 * T)
    with pytest.raises(WaveformError):
        lock_figures(ref, ref, clock(N * FREF, 25 * T), N, FREF, stop=25 * T)


def test_swapped_reference_fails():
    ref = clock(FREF, 1e-6)
    lo = clock(N * FREF, 1e-6)
    with pytest.raises(WaveformError, match="reference period"):
        lock_figures(lo, ref, ref, N, FREF, stop=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "0 0 0 0\n1e-9 garbled 1e-9 1\n",
    "0 0 0 0\n1e-9 1 1e-9\n",
    "0 0 0\n1e-9 1 1\n",
    "0 0 0 0\n0 1 0 1\n",
    "0 0 0 0\n2e-9 1 2e-9 1\n1e-9 1 1e-9 1\n",
    "0 0 0 0\n1e-9 1 2e-9 1\n",
    "0 0 0 0\n1e-9 nan 1e-9 1\n",
])
def test_bad_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "missing.txt", ["v(a)"])


# COMMAND LINE

def loop_waves(stop, degrees, offset_ppm):
    time = np.arange(0.0, stop, 10e-12)
    ref = 0.9 + 0.9 * np.sin(2 * np.pi * FREF * time)
    div = 0.9 + 0.9 * np.sin(2 * np.pi * FREF * time - np.radians(degrees))
    lo = 0.9 + 0.9 * np.sin(2 * np.pi * N * FREF * (1 + offset_ppm * 1e-6) * time + 0.3)
    return time, ref, div, lo


def test_cli_lock(tmp_path):
    path = tmp_path / "loop.txt"
    write_wrdata(path, *loop_waves(0.6e-6, 10.0, 100.0))
    result = run_cli("lock", path, "--n", N, "--fref", FREF, "--cycles", 25, "--vth", 0.9)

    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert list(figures) == ["lock_ppm", "lock_ppm_signed", "lock_deg", "phase_mean_deg", "settle_us"]
    assert figures["lock_ppm"] == pytest.approx(100.0, abs=1.0)
    assert figures["lock_ppm_signed"] == pytest.approx(100.0, abs=1.0)
    assert figures["phase_mean_deg"] == pytest.approx(10.0, abs=0.01)
    assert figures["lock_deg"] < 0.01
    assert figures["settle_us"] == pytest.approx(0.02, abs=1e-6)


def test_cli_column_order(tmp_path):
    path = tmp_path / "loop.txt"
    time, ref, div, lo = loop_waves(0.6e-6, -10.0, -100.0)
    write_wrdata(path, time, lo, ref, div)
    result = run_cli("lock", path, "--n", N, "--columns", "v(lo) v(clk_ref) v(clk_div)")

    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["lock_ppm_signed"] == pytest.approx(-100.0, abs=1.0)
    assert figures["phase_mean_deg"] == pytest.approx(-10.0, abs=0.01)


def test_cli_unsettled_fails(tmp_path):
    time, ref, _, lo = loop_waves(0.6e-6, 0.0, 0.0)
    # Step the divider phase while it is low, at 28.75 reference cycles, to avoid a false edge
    phase = np.where(time < 575e-9, 0.0, np.pi / 6)
    div = 0.9 + 0.9 * np.sin(2 * np.pi * FREF * time - phase)
    path = tmp_path / "loop.txt"
    write_wrdata(path, time, ref, div, lo)
    result = run_cli("lock", path, "--n", N)

    assert result.returncode == 2
    figures = parse(result.stdout)
    assert figures["settle_us"] == math.inf
    assert figures["lock_deg"] == pytest.approx(30.0 * 24 / 25, abs=0.05)


@pytest.mark.parametrize("text", [None, "", "0 0 0 0 0 0\n1e-9 x 1e-9 1 1e-9 1\n", "0 0 0 0\n"])
def test_cli_bad_file_fails(tmp_path, text):
    path = tmp_path / "loop.txt"
    if text is not None:
        path.write_text(text)
    result = run_cli("lock", path, "--n", N)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "edges:" in result.stderr


# RUN AND ITS CONTINUATION

def split_waves(tmp_path, at=7.3e-9):
    time = np.arange(0, 801) * 20e-12
    waves = [np.sin(2 * np.pi * 1e9 * time), np.cos(2 * np.pi * 0.3e9 * time)]
    head = time <= at + 1e-18
    first, second = tmp_path / "first.txt", tmp_path / "second.txt"
    write_wrdata(first, time[head], *(wave[head] for wave in waves))
    # The continuation starts at its own time 0 with the state at `at`
    later = np.concatenate(([at], time[~head]))
    write_wrdata(second, later - at, *(np.interp(later, time, wave) for wave in waves))
    return time, waves, first, second


def test_joined_run_is_the_whole_run(tmp_path):
    time, waves, first, second = split_waves(tmp_path, at=7.3e-9)
    joined = join_wrdata(first, second, 7.3e-9)

    assert joined[:, 0] == pytest.approx(time, abs=1e-18)
    assert joined[:, 3] == pytest.approx(waves[1], abs=1e-9)
    whole = crossings(time, waves[0], 0.0)
    assert crossings(joined[:, 0], joined[:, 1], 0.0) == pytest.approx(whole, abs=1e-15)


def test_join_needs_the_first_run_to_end_at_the_fork(tmp_path):
    _, _, first, second = split_waves(tmp_path, at=7.3e-9)
    with pytest.raises(WaveformError, match="ends at"):
        join_wrdata(first, second, 7.5e-9)


def test_join_of_unequal_files_fails(tmp_path):
    time, waves, first, second = split_waves(tmp_path, at=7.3e-9)
    write_wrdata(second, time[time >= 7.3e-9] - 7.3e-9, waves[0][time >= 7.3e-9])
    with pytest.raises(WaveformError, match="columns"):
        join_wrdata(first, second, 7.3e-9)


@pytest.mark.parametrize("text", [None, "", "0 0.1 0 abc\n"])
def test_join_of_a_missing_or_garbled_continuation_fails(tmp_path, text):
    _, _, first, second = split_waves(tmp_path, at=7.3e-9)
    if text is None:
        second.unlink()
    else:
        second.write_text(text)
    with pytest.raises(WaveformError):
        join_wrdata(first, second, 7.3e-9)


def test_cli_join(tmp_path):
    time, _, first, second = split_waves(tmp_path, at=7.3e-9)
    output = tmp_path / "joined.txt"
    result = run_cli("join", first, second, output, "--at", 7.3e-9)

    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["joined_rows"] == len(time)
    joined_time, waves = read_wrdata(output, ["a", "b"])
    assert joined_time == pytest.approx(time, abs=1e-18)

    missing = run_cli("join", first, tmp_path / "none.txt", output, "--at", 7.3e-9)
    assert missing.returncode == 1
