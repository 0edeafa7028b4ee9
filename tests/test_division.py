import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.division import count_file, parse_segment, segment_counts
from model.edges import WaveformError

ROOT = Path(__file__).resolve().parents[1]
F = 1.9e9
T = 1 / F


def divider_edges(ratios, delay=3.3e-9):
    """Rising edges of a divider whose successive periods last the given input cycles."""
    return delay + np.concatenate([[0.0], np.cumsum(ratios)]) * T


def square(edges, stop, step=T / 50, vdd=1.8):
    """A sampled clock that rises at the edges and falls half an input cycle later."""
    time = np.arange(0.0, stop, step)
    high = np.zeros_like(time, dtype=bool)
    for edge in edges:
        high |= (time >= edge) & (time < edge + 5 * T)
    return time, np.where(high, vdd, 0.0)


def write_wrdata(path, time, wave):
    np.savetxt(path, np.column_stack([time, wave]), fmt="%.12e")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "model.division", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# ONE SEGMENT

def test_exact_divider_has_no_errors():
    edges = divider_edges([18] * 12)
    result = segment_counts(edges, F, 18, 5e-9, 5e-9 + 10 * 18 * T)
    assert result["errors"] == 0
    assert result["ratio"] == pytest.approx(18, abs=1e-9)
    assert result["worst"] == pytest.approx(0, abs=1e-9)
    assert result["periods"] >= 8


def test_half_ratio_is_every_period_wrong():
    edges = divider_edges([10] * 40)
    result = segment_counts(edges, F, 20, 5e-9, 5e-9 + 8 * 20 * T)
    assert result["errors"] == result["periods"] > 10
    assert result["ratio"] == pytest.approx(10, abs=1e-9)


def test_swapped_swallow_bits_count_one_off():
    # codes 1 and 2 exchanged: a divider asked for 17 gives 18
    edges = divider_edges([18] * 12)
    result = segment_counts(edges, F, 17, 5e-9, 5e-9 + 10 * 17 * T)
    assert result["periods"] >= 7
    assert result["errors"] >= result["periods"]
    assert result["worst"] == pytest.approx(1, abs=1e-9)


@pytest.mark.parametrize("ratios", [[20, 20, 21, 18, 20, 20], [20, 20, 18, 21, 20, 20]])
def test_worst_is_the_largest_error_in_either_order(ratios):
    edges = divider_edges(ratios)
    result = segment_counts(edges, F, 20, 0, edges[-1] + 1e-12)
    assert result["errors"] == 2
    assert result["worst"] == pytest.approx(-2, abs=1e-9)


def test_stopped_divider_counts_missing_periods():
    edges = divider_edges([16] * 3)
    stop = 3.3e-9 + 10 * 16 * T
    result = segment_counts(edges, F, 16, 0, stop)
    assert result["periods"] == 3
    assert result["errors"] == 10 - 1 - 3


def test_no_edges_at_all():
    result = segment_counts(np.array([]), F, 19, 0, 40 * 19 * T)
    assert result["errors"] == 39
    assert result["worst"] == -19


def test_bad_segment_is_refused():
    with pytest.raises(WaveformError):
        segment_counts(divider_edges([16] * 4), F, 16, 2e-9, 1e-9)
    with pytest.raises(WaveformError):
        parse_segment("n16:16:1e-9")
    with pytest.raises(WaveformError):
        parse_segment("n16:sixteen:0:1e-8")


# FILES AND COMMAND LINE

def test_file_with_two_segments(tmp_path):
    first = divider_edges([17] * 6, delay=2e-9)
    second = divider_edges([20] * 6, delay=first[-1] + 17 * T)
    time, wave = square(np.concatenate([first, second]), second[-1] + 2 * T)
    stop = time[-1]
    path = tmp_path / "clk_div.txt"
    write_wrdata(path, time, wave)

    split = second[0] - 1e-12
    figures = count_file(path, "v(clk_div)", F, [("n17", 17, 0, split), ("n20", 20, split, stop)], 0.9)
    assert figures["n17_errors"] == 0
    assert figures["n20_errors"] == 0
    assert figures["n17_ratio"] == pytest.approx(17, abs=0.02)
    assert figures["n20_ratio"] == pytest.approx(20, abs=0.02)
    assert figures["count_errors"] == 0

    # the same file read as if the codes were the other way round
    figures = count_file(path, "v(clk_div)", F, [("n20", 20, 0, split), ("n17", 17, split, stop)], 0.9)
    assert figures["n20_worst"] == pytest.approx(-3, abs=0.05)
    assert figures["n17_worst"] == pytest.approx(3, abs=0.05)
    assert figures["count_errors"] > 0


def test_cli_prints_figures(tmp_path):
    edges = divider_edges([18] * 8, delay=1e-9)
    time, wave = square(edges, edges[-1] + 2 * T)
    stop = time[-1]
    path = tmp_path / "clk_div.txt"
    write_wrdata(path, time, wave)

    done = run_cli(path, "--frequency", F, "--segment", f"n18:18:0:{stop}")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["count_errors"]) == 0
    assert float(figures["n18_ratio"]) == pytest.approx(18, abs=0.02)


def test_cli_fails_on_missing_or_garbled_input(tmp_path):
    done = run_cli(tmp_path / "none.txt", "--frequency", F, "--segment", "n16:16:0:1e-8")
    assert done.returncode == 1
    assert "cannot read" in done.stderr

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0\n1e-10 oops\n")
    done = run_cli(garbled, "--frequency", F, "--segment", "n16:16:0:1e-10")
    assert done.returncode == 1

    edges = divider_edges([16] * 4, delay=1e-9)
    time, wave = square(edges, edges[-1] + T)
    short = tmp_path / "short.txt"
    write_wrdata(short, time, wave)
    done = run_cli(short, "--frequency", F, "--segment", "n16:16:0:1e-6")
    assert done.returncode == 1
    assert "after the data" in done.stderr
