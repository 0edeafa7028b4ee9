import math
import sys
from pathlib import Path

import pytest

from model import loop as loop_model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import plant as plant_model  # noqa: E402
import run_bench  # noqa: E402

PERIOD = plant_model.PERIOD
BAND_20 = loop_model.band_residual(plant_model.band_table("tt"), 20, 0.47 * 1.8)["band"]
OPEN = {"enable": 1, "preset": 1, "band": BAND_20, "trim": 15, "swallow": 4}


# RESULTS FILE

def test_failures_from_results():
    failed, passed = run_bench.failures(CASES / "logic_results.xml")
    assert failed == ["every_hop/corner=tt", "manual"]
    assert passed == ["cold_start/corner=tt"]


def test_listed_misses_leave_the_failures():
    failed, passed = run_bench.failures(CASES / "logic_results.xml")
    misses = {"manual": "known", "cold_start/corner=tt": "known"}
    assert run_bench.listed(failed, passed, misses) == (["every_hop/corner=tt"], ["manual"], ["cold_start/corner=tt"])
    assert run_bench.listed(failed, passed, {}) == (failed, [], [])


def test_results_without_cases_fail():
    with pytest.raises(ValueError, match="no test cases"):
        run_bench.failures(CASES / "logic_results_empty.xml")


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_bench.failures(tmp_path / "results.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testsuite>")
    with pytest.raises(Exception):
        run_bench.failures(garbled)


# LOCK BEFORE A HOP'S RELEASE

def test_hop_locks_sum_the_cases(tmp_path):
    counts = tmp_path / "hop_locks.txt"
    counts.write_text("0\n3\n1\n")
    assert run_bench.hop_locks(counts, 3) == 4
    assert run_bench.hop_locks(counts, 5) == 6  # two cases wrote no count


def test_hop_locks_missing_or_garbled_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_bench.hop_locks(tmp_path / "hop_locks.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0\nlock\n")
    with pytest.raises(ValueError):
        run_bench.hop_locks(garbled, 2)
    garbled.write_text("0\n0\n0\n")
    with pytest.raises(ValueError, match="3 counts for 2 cases"):
        run_bench.hop_locks(garbled, 2)


def trace(rows):
    """Trace entries from (active, preset, lock) rows."""
    return [{"active": active, "preset": preset, "lock": lock} for active, preset, lock in rows]


def rises(rows):
    import pll_control_bench
    bench = object.__new__(pll_control_bench.Bench)
    bench.trace = trace(rows)
    return bench.hop_lock_rises()


def test_lock_from_the_old_channel_is_found():
    # request taken at 2, lock again at 3 while preset is still low, then preset, release at 7, lock at 9
    rows = [(0, 0, 1), (0, 0, 1), (1, 0, 0), (1, 0, 1), (1, 0, 0), (1, 1, 0), (1, 1, 0), (1, 0, 0), (1, 0, 0),
            (1, 0, 1)]
    assert rises(rows) == [3]
    mended = rows[:3] + [(1, 0, 0)] + rows[4:]
    assert rises(mended) == []


def test_lock_at_the_request_edge_and_during_preset_are_found():
    rows = [(0, 0, 1), (2, 0, 1), (2, 1, 0), (2, 1, 1), (2, 0, 0), (2, 0, 1)]
    assert rises(rows) == [1, 3]


def test_lock_after_the_release_or_without_a_request_passes():
    rows = [(0, 1, 0), (0, 0, 0), (0, 0, 1), (0, 0, 0), (0, 0, 1)]
    assert rises(rows) == []


# PLANT

def run_plant(plant, outputs, cycles):
    edges, flags = [], None
    for k in range(cycles):
        flags, new = plant.step(k * PERIOD, outputs)
        edges += new
    return flags, edges


def test_open_loop_divider_rate():
    plant = plant_model.Plant("tt", seed=3)
    plant.vreg_ok_cycles = 0
    flags, edges = run_plant(plant, OPEN, 200)
    f_lo = float(plant.curves[BAND_20](plant.vmid))
    rate = (len(edges) - 1) / (edges[-1] - edges[0])
    assert rate == pytest.approx(f_lo / 20, rel=2e-3)
    assert flags["vreg_ok"] == 1 and flags["amp_ok"] == 1

    plant = plant_model.Plant("tt", seed=3)
    plant.vreg_ok_cycles = 0
    _, edges = run_plant(plant, dict(OPEN, swallow=0), 200)
    assert (len(edges) - 1) / (edges[-1] - edges[0]) == pytest.approx(f_lo / 16, rel=2e-3)


def test_trim_moves_frequency_and_amplitude():
    plant = plant_model.Plant("tt")
    assert plant.frequency(4, 5, plant.vmid) / plant.frequency(4, 15, plant.vmid) == pytest.approx(1.087)
    plant.vreg_ok_cycles = 0
    plant.amp_threshold = 6
    flags, _ = run_plant(plant, dict(OPEN, trim=5), 20)
    assert flags["amp_ok"] == 0
    flags, _ = run_plant(plant, dict(OPEN, trim=6), 20)
    assert flags["amp_ok"] == 1
    _, edges = run_plant(plant, dict(OPEN, trim=6 + plant_model.DEAD_MARGIN - 1), 20)
    assert edges == []


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_lowest_code_with_amp_ok_is_one(corner):
    plant = plant_model.Plant(corner)
    plant.vreg_ok_cycles = 0
    assert plant.amp_threshold == 1
    flags, _ = run_plant(plant, dict(OPEN, trim=0), 20)
    assert flags["amp_ok"] == 0
    flags, _ = run_plant(plant, dict(OPEN, trim=1), 20)
    assert flags["amp_ok"] == 1
    flags, _ = run_plant(plant, dict(OPEN, trim=15), 20)
    assert flags["amp_ok"] == 1


def test_vreg_ok_waits_for_its_cycles():
    plant = plant_model.Plant("slow")
    states = [plant.step(k * PERIOD, OPEN)[0]["vreg_ok"] for k in range(plant.vreg_ok_cycles + 2)]
    assert states.index(1) == plant.vreg_ok_cycles


def test_closed_loop_locks_on_channel():
    plant = plant_model.Plant("tt", seed=5)
    plant.vreg_ok_cycles = 0
    run_plant(plant, OPEN, 10)
    closed = dict(OPEN, preset=0)
    for k in range(10, 200):
        flags, _ = plant.step(k * PERIOD, closed)
    assert abs(plant.record["ppm"]) < 50
    assert abs(plant.record["phase_deg"]) < 1
    assert flags["phase_ok"] == 1 and flags["vctrl_low"] == 0 and flags["vctrl_high"] == 0


def test_pinned_loop_stays_off():
    plant = plant_model.Plant("tt", seed=5)
    plant.vreg_ok_cycles = 0
    plant.pin = 0.02
    run_plant(plant, OPEN, 10)
    closed = dict(OPEN, preset=0)
    for k in range(10, 200):
        flags, _ = plant.step(k * PERIOD, closed)
    assert plant.record["f_lo"] == pytest.approx(0.98 * 20 * plant_model.F_REF, rel=1e-3)
    assert flags["phase_ok"] == 0 and flags["vctrl_high"] == 1
    assert math.isfinite(plant.record["vctrl"])


# RELEASE AGAINST A LAGGING DIVIDER

def held_plant(lag):
    plant = plant_model.Plant("tt", seed=5)
    plant.vreg_ok_cycles = 0
    plant.preset_lag_deg = lag
    run_plant(plant, OPEN, 10)
    return plant


def test_held_divider_follows_the_reference_by_its_lag():
    plant = held_plant(10.0)
    _, edges = plant.step(10 * PERIOD, dict(OPEN, hold=1))
    assert edges == [pytest.approx(10.5 * PERIOD + PERIOD / 36, abs=20e-12)]
    _, edges = plant.step(11 * PERIOD, dict(OPEN, hold=1))
    assert edges == [pytest.approx(11.5 * PERIOD + PERIOD / 36, abs=20e-12)]


@pytest.mark.parametrize("lag", [3.0, 10.0])
def test_release_on_the_falling_edge_keeps_every_edge(lag):
    plant = held_plant(lag)
    plant.step(10 * PERIOD, dict(OPEN, hold=1))
    closed = dict(OPEN, preset=0)
    counts = []
    for k in range(11, 111):
        plant.step(k * PERIOD, closed)
        counts.append(plant.record["edges"])
        if k == 11:
            assert plant.record["phase_deg"] == pytest.approx(lag, abs=0.05)
    assert counts == [1] * 100


def test_release_on_the_rising_edge_slips():
    plant = held_plant(3.0)
    plant.step(10 * PERIOD, dict(OPEN, hold=1))
    later = plant.release_within(10.5 * PERIOD, OPEN)
    assert len(later) == 1 and later[0] > 10.5 * PERIOD
    assert plant.record["edges"] == 1
    closed = dict(OPEN, preset=0)
    counts = []
    for k in range(11, 111):
        plant.step(k * PERIOD, closed)
        counts.append(plant.record["edges"])
    assert min(counts) == 0 and sum(counts) == 99


def test_release_within_needs_a_held_step():
    plant = held_plant(3.0)
    plant.step(10 * PERIOD, dict(OPEN, preset=0))
    with pytest.raises(ValueError, match="preset high"):
        plant.release_within(10.5 * PERIOD, OPEN)

