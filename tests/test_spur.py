import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.edges import WaveformError
from model.spur import harmonics, offset_figures, sidebands_dbc, spur_figures, worst_sideband

ROOT = Path(__file__).resolve().parents[1]

FREF = 50e6
T = 1 / FREF
KVCO = 423e6
VDD = 1.8
STOP = 30 * T


def timeline(stop=STOP, seed=3):
    # Uneven steps of 5 to 100 ps, as a simulator's own steps are
    steps = np.random.default_rng(seed).uniform(5e-12, 100e-12, int(stop / 20e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def square(time, delay=0.0, edge=300e-12):
    phase = np.mod(time - delay, T)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - T / 2) / edge, 0.0, 1.0)
    return VDD * (rise - fall)


def ripple(time, amplitudes, drift=2e3):
    value = 0.85 + drift * time
    for k, amplitude in enumerate(amplitudes, start=1):
        value = value + amplitude * np.sin(2 * np.pi * k * FREF * time + 0.4 * k)
    return value


def expected_dbc(amplitude, k=1):
    return 20 * math.log10(KVCO * amplitude / (2 * k * FREF))


def write_wrdata(path, time, *waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "model.spur", "spur", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def parse(stdout):
    return {key.strip(): float(value) for key, value in
            (line.split("=") for line in stdout.splitlines())}


# KNOWN RIPPLE

def test_sinusoidal_ripple_gives_its_sideband():
    time = timeline()
    figures = spur_figures(time, square(time, 1e-9), square(time, 1e-9), ripple(time, [1e-3]),
                           KVCO, FREF, cycles=20)

    assert figures["spur_dbc"] == pytest.approx(expected_dbc(1e-3), abs=0.05)
    assert figures["spur_dbc"] == pytest.approx(-47.47, abs=0.05)
    assert figures["spur_harmonic"] == 1
    assert figures["ripple_mv"] == pytest.approx(1.0, rel=0.01)


def test_twice_the_ripple_is_six_db_more():
    time = timeline()
    ref = square(time, 1e-9)
    single = spur_figures(time, ref, ref, ripple(time, [0.5e-3]), KVCO, FREF)["spur_dbc"]
    double = spur_figures(time, ref, ref, ripple(time, [1e-3]), KVCO, FREF)["spur_dbc"]

    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


def test_gain_scales_the_sideband():
    amplitudes = [1e-3]
    assert sidebands_dbc(amplitudes, 2 * KVCO, FREF)[0] - sidebands_dbc(amplitudes, KVCO, FREF)[0] == \
        pytest.approx(6.02, abs=0.01)


def test_drift_is_not_ripple():
    time = timeline()
    amplitudes = harmonics(time, ripple(time, [], drift=50e3), 5 * T, 25 * T, 20, 3)

    assert np.all(amplitudes < 1e-9)


# WORST SIDEBAND

@pytest.mark.parametrize("amplitudes, harmonic", [
    ([1e-3, 0.0, 4e-3], 3),      # 4 mV at 3 fref beats 1 mV at fref
    ([4e-3, 0.0, 1e-3], 1),
    ([1e-3, 0.0, 2.5e-3], 1),    # 2.5 mV at 3 fref is below 1 mV at fref after the 1/k
])
def test_worst_of_unequal_harmonics(amplitudes, harmonic):
    time = timeline()
    ref = square(time, 1e-9)
    figures = spur_figures(time, ref, ref, ripple(time, amplitudes), KVCO, FREF, count=5)

    assert figures["spur_harmonic"] == harmonic
    assert figures["spur_dbc"] == pytest.approx(expected_dbc(amplitudes[harmonic - 1], harmonic), abs=0.05)


@pytest.mark.parametrize("levels, expected", [([-60, -50], (2, -50)), ([-50, -60], (1, -50))])
def test_worst_sideband_in_both_orders(levels, expected):
    assert worst_sideband(levels) == expected


# STATIC PHASE OFFSET

@pytest.mark.parametrize("lag", [30e-12, -45e-12])
def test_divider_lag_is_a_positive_offset(lag):
    time = timeline()
    figures = spur_figures(time, square(time, 1e-9), square(time, 1e-9 + lag), ripple(time, [1e-4]),
                           KVCO, FREF)

    assert figures["phase_offset_ps"] == pytest.approx(lag * 1e12, abs=0.5)
    assert figures["phase_offset_deg"] == pytest.approx(lag * FREF * 360, abs=0.01)


def test_offset_of_a_settling_phase():
    # The divider starts 100 ps late and settles to 40 ps early within 15 cycles
    time = timeline()
    ref = square(time, 1e-9)
    lag = np.interp(np.mod(time - 1e-9, STOP), [0, 15 * T, STOP], [100e-12, -40e-12, -40e-12])
    div = square(time - lag, 1e-9)
    figures = offset_figures(time, ref, div, FREF, last=10)

    assert figures["first_ps"] == pytest.approx(100.0, abs=1.0)
    assert figures["last_ps"] == pytest.approx(-40.0, abs=1.0)


def test_offset_cli_and_short_file(tmp_path):
    time = timeline()
    path = tmp_path / "offset.txt"
    write_wrdata(path, time, square(time, 1e-9), square(time, 1e-9 + 25e-12), ripple(time, [1e-4]))
    command = [sys.executable, "-m", "model.spur", "offset", str(path)]
    result = subprocess.run(command + ["--last", "10"], cwd=ROOT, capture_output=True, text=True)

    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["last_ps"] == pytest.approx(25.0, abs=0.5)
    short = subprocess.run(command + ["--last", "40"], cwd=ROOT, capture_output=True, text=True)
    assert short.returncode == 1
    assert short.stdout == ""


def test_static_offset_beyond_lock_band_is_still_lock():
    time = timeline()
    figures = spur_figures(time, square(time, 1e-9), square(time, 1.4e-9), ripple(time, [1e-4]), KVCO, FREF)

    assert figures["phase_offset_deg"] == pytest.approx(7.2, abs=0.05)


def test_loop_out_of_lock_fails():
    # The divider runs 0.3 % slow, so its phase walks 21.6 degrees over the 20 cycles
    time = timeline()
    div = square(time * (1 - 3e-3), 1e-9)
    with pytest.raises(WaveformError, match="not in lock"):
        spur_figures(time, square(time, 1e-9), div, ripple(time, [1e-4]), KVCO, FREF)


# BAD INPUT

def test_cli_prints_the_figures(tmp_path):
    time = timeline()
    path = tmp_path / "spur.txt"
    write_wrdata(path, time, square(time, 1e-9), square(time, 1e-9), ripple(time, [1e-3]))
    result = run_cli(path, "--kvco", KVCO)

    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["spur_dbc"] == pytest.approx(expected_dbc(1e-3), abs=0.05)


def test_short_waveform_fails(tmp_path):
    time = timeline(stop=10 * T)
    path = tmp_path / "short.txt"
    write_wrdata(path, time, square(time, 1e-9), square(time, 1e-9), ripple(time, [1e-3]))
    result = run_cli(path, "--kvco", KVCO, "--cycles", 20)

    assert result.returncode == 1
    assert "reference cycles" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("text", [
    "",
    "0 0 0 0 0 0\n1e-9 garbled 1e-9 1 1e-9 0.8\n",
    "0 0 0 0\n1e-9 1 1e-9 1\n",
])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    result = run_cli(path, "--kvco", KVCO)

    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run_cli(tmp_path / "absent.txt", "--kvco", KVCO)

    assert result.returncode == 1
    assert result.stdout == ""


def test_wrong_reference_rate_fails():
    time = timeline()
    with pytest.raises(WaveformError, match="does not match fref"):
        spur_figures(time, square(time, 1e-9), square(time, 1e-9), ripple(time, [1e-3]), KVCO, 2 * FREF)
