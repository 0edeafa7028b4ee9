import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.jitter import JitterError, jitter, tie

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1e-9


def ideal(count, period=PERIOD, start=0.3e-9):
    return start + period * np.arange(count)


# RANDOM

def test_gaussian_tie_and_period_jitter():
    sigma = 1.5e-12
    noise = np.random.default_rng(7).normal(0.0, sigma, 20000)
    figures = jitter(ideal(20000) + noise)

    assert figures["tie_rms_s"] == pytest.approx(sigma, rel=0.03, abs=0)
    # independent edge errors: each period carries two of them
    assert figures["period_rms_s"] == pytest.approx(np.sqrt(2) * sigma, rel=0.03, abs=0)
    assert figures["period_s"] == pytest.approx(PERIOD, rel=1e-6, abs=0)


def test_frequency_offset_alone_is_not_jitter():
    figures = jitter(ideal(1000, period=1.01 * PERIOD))

    assert figures["tie_rms_s"] < 1e-20
    assert figures["period_rms_s"] < 1e-20


# SINUSOIDAL

def test_sinusoidal_tie():
    amplitude = 2e-12
    index = np.arange(40001)
    # a modulation period of 4 edges puts samples on both peaks
    edges = ideal(len(index)) + amplitude * np.sin(np.pi / 2 * index)
    figures = jitter(edges)

    assert figures["tie_pp_s"] == pytest.approx(2 * amplitude, rel=1e-3, abs=0)
    assert figures["tie_rms_s"] == pytest.approx(amplitude / np.sqrt(2), rel=1e-3, abs=0)
    # each period sees the difference of two samples a quarter turn apart
    assert figures["period_pp_s"] == pytest.approx(2 * amplitude, rel=1e-3, abs=0)
    assert figures["period_rms_s"] == pytest.approx(amplitude, rel=1e-3, abs=0)


def test_tie_keeps_the_sign_of_a_late_edge():
    edges = ideal(101)
    edges[50] += 3e-12
    error = tie(edges)

    assert error[50] > 2.9e-12
    assert np.argmax(error) == 50


# BAD INPUT

@pytest.mark.parametrize("edges", [
    ideal(5),
    np.r_[ideal(20)[:10], ideal(20)[9:]],
    ideal(20)[::-1],
    np.r_[ideal(20)[:-1], np.nan],
    np.ones((4, 5)),
])
def test_bad_edges_fail(edges):
    with pytest.raises(JitterError):
        jitter(edges)


def test_command_line(tmp_path):
    time = np.linspace(0.0, 40e-9, 8001)
    wave = 0.9 + 0.9 * np.cos(2 * np.pi * 1e9 * time)
    path = tmp_path / "lo.txt"
    np.savetxt(path, np.column_stack([time, wave]))

    result = subprocess.run([sys.executable, "-m", "model.jitter", path, "--column", "v(lo)",
                             "--vth", "0.9"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["edges"]) == 40
    assert float(figures["period_ps"]) == pytest.approx(1000.0, rel=1e-4, abs=0)
    assert float(figures["tie_pp_ps"]) < 0.05

    missing = subprocess.run([sys.executable, "-m", "model.jitter", tmp_path / "none.txt",
                              "--column", "v(lo)", "--vth", "0.9"],
                             cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 1
    assert "jitter:" in missing.stderr
