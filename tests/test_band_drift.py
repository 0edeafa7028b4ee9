import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import sequence
from model.band_drift import TableError, budget, fine_range_per_64, read_table

ROOT = Path(__file__).resolve().parents[1]
LEVELS = (0.45, 0.754, 0.804, 0.854, 1.25)
CENTRES = (1100.0, 1000.0, 900.0, 800.0, 700.0)


def write_table(path, centres, scale=1.0, below=0.12, above=0.15, order=None):
    rows = []
    for band, centre in enumerate(centres):
        centre *= scale
        points = (centre * (1 - below), centre * 0.98, centre, centre * 1.02, centre * (1 + above))
        rows += [(band, vctrl, f) for vctrl, f in zip(LEVELS, points)]
    if order is not None:
        rows = [rows[k] for k in order]
    path.write_text("band,vctrl_v,f_mhz\n" + "".join(f"{b},{v:.4f},{f:.4f}\n" for b, v, f in rows))
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "model.band_drift", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# KNOWN ANSWER

def test_known_budget(tmp_path):
    # Bands 100 MHz apart: the worst target is 850 MHz, 900/850 - 1 = 5.88 % from either band.
    cold = read_table(write_table(tmp_path / "cold.csv", CENTRES))
    hot = read_table(write_table(tmp_path / "hot.csv", CENTRES, scale=1.03))
    result = budget(cold, hot)
    residual = 900 / 850 - 1
    assert result["residual"] == pytest.approx(residual, abs=1e-4)
    assert result["drift_max"] == pytest.approx(0.03, abs=1e-6)
    assert result["need"]["below_hot"] == pytest.approx(residual + 1 / 32 + 0.01 + 0.03, abs=1e-4)
    assert result["need"]["above_hot"] == pytest.approx(residual + 1 / 32 + 0.01, abs=1e-4)
    assert result["have"]["below_hot"] == pytest.approx(0.12, abs=1e-6)
    assert result["worst"] == "below_hot"
    assert result["margin"]["below_hot"] == pytest.approx(0.12 - residual - 1 / 32 - 0.01 - 0.03, abs=1e-4)


def test_supply_term_adds_to_every_side(tmp_path):
    cold = read_table(write_table(tmp_path / "cold.csv", CENTRES))
    hot = read_table(write_table(tmp_path / "hot.csv", CENTRES, scale=1.03))
    without = budget(cold, hot, supply=0.0)
    double = budget(cold, hot, supply=0.02)
    for side, need in budget(cold, hot)["need"].items():
        assert need - without["need"][side] == pytest.approx(0.01, abs=1e-9)
        assert double["need"][side] - without["need"][side] == pytest.approx(0.02, abs=1e-9)


def test_falling_drift_moves_the_worst_side(tmp_path):
    cold = read_table(write_table(tmp_path / "cold.csv", CENTRES, below=0.20, above=0.11))
    hot = read_table(write_table(tmp_path / "hot.csv", CENTRES, scale=0.97, below=0.20, above=0.11))
    result = budget(cold, hot)
    assert result["drift_min"] == pytest.approx(-0.03, abs=1e-6)
    assert result["worst"] == "above_hot"
    assert result["margin"]["above_hot"] == pytest.approx(0.11 - (900 / 850 - 1) - 1 / 32 - 0.01 - 0.03, abs=1e-4)


def test_swapped_ends_change_sign(tmp_path):
    cold = write_table(tmp_path / "cold.csv", CENTRES)
    hot = write_table(tmp_path / "hot.csv", CENTRES, scale=1.03)
    forward = budget(read_table(cold), read_table(hot))
    backward = budget(read_table(hot), read_table(cold))
    assert forward["drift_max"] > 0.029
    assert backward["drift_max"] < -0.029


def test_worst_band_in_either_order(tmp_path):
    # One served band drifts 5 % and the rest 1 %; the 5 % band sets the need wherever it sits.
    for low_first in (True, False):
        hot_centres = [c * 1.01 for c in CENTRES]
        hot_centres[1 if low_first else 3] = CENTRES[1 if low_first else 3] * 1.05
        cold = read_table(write_table(tmp_path / "cold.csv", CENTRES))
        hot = read_table(write_table(tmp_path / "hot.csv", hot_centres))
        assert budget(cold, hot)["drift_max"] == pytest.approx(0.05, abs=1e-6)


def test_drift_of_each_served_band(tmp_path):
    # Served bands 1 to 3 (1000, 900 and 800 MHz): band 2 drifts 4 %, the others 2 %, the far bands 9 %.
    hot_centres = [c * 1.02 for c in CENTRES]
    hot_centres[2] = CENTRES[2] * 1.04
    hot_centres[0] = CENTRES[0] * 1.09
    hot_centres[4] = CENTRES[4] * 0.91
    cold = read_table(write_table(tmp_path / "cold.csv", CENTRES))
    hot = read_table(write_table(tmp_path / "hot.csv", hot_centres))
    result = budget(cold, hot)
    assert result["bands"] == [1, 2, 3]
    assert result["drift"] == pytest.approx({1: 0.02, 2: 0.04, 3: 0.02}, abs=1e-6)
    assert (result["drift_min"], result["drift_max"]) == pytest.approx((0.02, 0.04), abs=1e-6)
    printed = run_cli(tmp_path / "cold.csv", tmp_path / "hot.csv").stdout.splitlines()
    assert [line for line in printed if line.startswith("drift_b")] == [
        "drift_b1_pct = 2.00", "drift_b2_pct = 4.00", "drift_b3_pct = 2.00"]


def test_row_order_does_not_matter(tmp_path):
    cold = write_table(tmp_path / "cold.csv", CENTRES)
    order = list(np.random.default_rng(7).permutation(5 * len(CENTRES)))
    shuffled = write_table(tmp_path / "shuffled.csv", CENTRES, order=order)
    assert np.array_equal(read_table(cold), read_table(shuffled))


# COMMAND LINE

def test_cli_prints_figures_and_fails_on_a_short_range(tmp_path):
    cold = write_table(tmp_path / "cold.csv", CENTRES)
    hot = write_table(tmp_path / "hot.csv", CENTRES, scale=1.03)
    result = run_cli(cold, hot)
    assert result.returncode == 1
    assert "worst_side = below_hot" in result.stdout
    assert "supply_pct = 1.00" in result.stdout
    wide = write_table(tmp_path / "wide.csv", CENTRES, scale=1.03, below=0.16)
    assert run_cli(write_table(tmp_path / "cold_wide.csv", CENTRES, below=0.16), wide).returncode == 0


# SEARCH LIMIT

def test_fine_range_per_64_known_answer(tmp_path):
    # 13 % below vmid on the narrowest side: (0.13 - 1/32) * 64 = 6.3
    narrow = read_table(write_table(tmp_path / "narrow.csv", CENTRES, below=0.20, above=0.13))
    wide = read_table(write_table(tmp_path / "wide.csv", CENTRES, below=0.16, above=0.18))
    assert fine_range_per_64([narrow, wide]) == 6
    assert fine_range_per_64([wide, narrow]) == 6
    assert fine_range_per_64([wide]) == 8


def test_fine_range_per_64_takes_either_side(tmp_path):
    below = read_table(write_table(tmp_path / "below.csv", CENTRES, below=0.10, above=0.18))
    above = read_table(write_table(tmp_path / "above.csv", CENTRES, below=0.18, above=0.10))
    assert fine_range_per_64([below]) == fine_range_per_64([above]) == 4


def test_fine_range_per_64_ignores_bands_off_the_channels(tmp_path):
    path = write_table(tmp_path / "table.csv", CENTRES + (600.0,), below=0.16, above=0.18)
    lines = path.read_text().splitlines()
    last = [line for line in lines if line.startswith("5,")]
    narrow = [f"5,{v},{f}" for v, f in zip(LEVELS, (590.0, 596.0, 600.0, 604.0, 610.0))]
    path.write_text("\n".join([line for line in lines if line not in last] + narrow) + "\n")
    assert fine_range_per_64([read_table(path)]) == 8


def test_fine_range_per_64_needs_range_beyond_the_count(tmp_path):
    table = read_table(write_table(tmp_path / "table.csv", CENTRES, below=0.04, above=0.18))
    with pytest.raises(TableError, match="nothing beyond the count"):
        fine_range_per_64([table])
    with pytest.raises(TableError, match="no tables"):
        fine_range_per_64([])


# BAD INPUT

def test_missing_file(tmp_path):
    result = run_cli(tmp_path / "none.csv", tmp_path / "none.csv")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("", "columns"),
    ("band,f_mhz\n0,900\n", "columns"),
    ("band,vctrl_v,f_mhz\n0,0.45,abc\n", "line 2"),
    ("band,vctrl_v,f_mhz\n0,0.45,900\n0,0.80,950\n1,0.45,800\n", "levels"),
    ("band,vctrl_v,f_mhz\n" + "".join(f"{b},{v},{900 - 10 * k}\n" for b in (0, 1) for k, v in enumerate(LEVELS)),
     "does not rise"),
])
def test_garbled_tables(tmp_path, text, message):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        read_table(path)


def test_gap_in_bands(tmp_path):
    path = write_table(tmp_path / "table.csv", CENTRES)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("1,")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="gap"):
        read_table(path)


# COMMITTED TABLES

# The slow corner runs at 125 C and the fast one at -40 C, so each has one extra table for its other end
TEMPERATURE_ENDS = {"slow": ("slow_cold", "slow_hot"), "fast": ("fast", "fast_hot")}


SHORT_MARGIN = pytest.mark.xfail(strict=True, reason=(
    "the slow tables at the kept trim with the chip's start (extracted core) leave 1.68 % of fine-range margin "
    "against 2 %, on the side below vmid at 125 C, with the served bands 2.57 to 3.08 % slower hot"))


@pytest.mark.parametrize("corner", [pytest.param("fast"), pytest.param("slow", marks=SHORT_MARGIN)])
def test_tables_leave_margin(corner):
    cold, hot = (read_table(ROOT / "tests" / "cases" / f"band_table_{end}.csv") for end in TEMPERATURE_ENDS[corner])
    result = budget(cold, hot)
    assert result["supply"] == 0.01
    assert result["margin"][result["worst"]] >= 0.02


def test_search_limit_follows_the_tables():
    cases = ROOT / "tests" / "cases"
    tables = [read_table(cases / f"band_table_{name}.csv")
              for name in ("tt", "slow", "fast", "slow_cold", "fast_hot")]
    params = sequence.read_params(ROOT / "rtl" / "pll_control_params.svh")
    assert params["FINE_RANGE_PER_64"] == fine_range_per_64(tables)
