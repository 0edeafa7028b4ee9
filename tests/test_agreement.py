import subprocess
import sys
from pathlib import Path

import dataclasses

import numpy as np
import pytest

from model.agreement import (AgreementError, late_records, measured_step, model_error, model_response, read_cycles,
                             tuning_curve)
from model.loop import LoopParams

ROOT = Path(__file__).resolve().parents[1]

LEVELS = [0.65, 0.75, 0.8, 0.85, 0.9, 0.95, 1.05]
FREQUENCIES = [912e6, 954e6, 975e6, 996e6, 1018e6, 1039e6, 1081e6]


def params():
    return LoopParams(fref=50e6, n=20, kvco=427e6, icp_up=100e-6, icp_dn=100.4e-6, r=6.0e3,
                      c1=56.8e-12, c2=2.4e-12, delay=0.6e-9, reset=0.2e-9)


def write_table(path, phases, charge_per_deg=0.0):
    rows = [f"{k + 1},{(k + 1) * 20e-9:.6e},20,{phase:.5f},{charge_per_deg * phase:.6e}"
            for k, phase in enumerate(phases)]
    path.write_text("cycle,time_s,lo_count,phase_deg,charge_c\n" + "\n".join(rows) + "\n")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "model.agreement", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def cli_args(path, unstepped):
    return [path, unstepped, "--n", 20, "--levels", " ".join(map(str, LEVELS)),
            "--frequencies", " ".join(map(str, FREQUENCIES)), "--vctrl", 0.854,
            "--icp-up", 100e-6, "--icp-dn", 100.4e-6, "--r", 6.0e3, "--c1", 56.8e-12, "--c2", 2.4e-12,
            "--delay", 0.6e-9, "--reset", 0.2e-9, "--step-cycle", 5, "--step", -4.0, "--offset-ppm", 0.0,
            "--lock-phase", 0.5]


def test_tuning_curve_continues_beyond_its_ends():
    tuning = tuning_curve([0.5, 0.6, 0.7], [900e6, 1000e6, 1050e6])

    assert tuning(0.65) == pytest.approx(1025e6)
    assert tuning(0.4) == pytest.approx(800e6)
    assert tuning(0.8) == pytest.approx(1100e6)


def test_tuning_curve_needs_rising_levels():
    with pytest.raises(AgreementError):
        tuning_curve([0.6, 0.5], [1e9, 1.1e9])


def pair(p, tuning, edges=12, offset_ppm=0.0, step_deg=-4.0):
    """Phases of the model run with and without the step at edge 5, at edges 1 on, as the bench's tables hold them."""
    stepped = model_response(p, tuning, edges, 5, step_deg, offset_ppm)[1:]
    unstepped = model_response(p, tuning, edges, 5, 0.0, offset_ppm)[1:]
    return stepped, unstepped


def test_model_against_itself_agrees():
    p = params()
    tuning = tuning_curve(LEVELS, FREQUENCIES)
    stepped, unstepped = pair(p, tuning, 16, 300.0)
    error, _ = model_error(p, tuning, stepped + 0.7, unstepped + 0.7, 5, -4.0, 300.0)

    assert error == pytest.approx(0.0, abs=1e-9)


def test_the_offset_moves_both_runs_alike():
    p = params()
    tuning = tuning_curve(LEVELS, FREQUENCIES)
    still = model_response(p, tuning, 16, 5, -4.0, 0.0)
    stepped, unstepped = pair(p, tuning, 16, 800.0)

    assert still[5] == pytest.approx(-4.0, abs=0.05)
    assert np.max(np.abs(stepped[4:] - still[5:])) > 0.2
    assert np.max(np.abs(stepped - unstepped - still[1:])) < 0.05


# COMMON PART OF THE TWO RUNS

def scaled_pump(p, factor):
    return dataclasses.replace(p, icp_up=factor * p.icp_up, icp_dn=factor * p.icp_dn)


@pytest.mark.parametrize("common", ["ramp", "offset", "bend"])
def test_a_common_part_leaves_the_agreement_alone(common):
    # A loop with 0.8 times the model's gain misses by a known amount, with or without a drift of both runs
    p = params()
    tuning = tuning_curve(LEVELS, FREQUENCIES)
    stepped, unstepped = pair(scaled_pump(p, 0.8), tuning)
    edges = np.arange(1, 12)
    added = {"ramp": 0.15 * edges, "offset": np.full(11, -1.3), "bend": 2.0 * (1.0 - np.exp(-edges / 4.0))}[common]
    bare, _ = model_error(p, tuning, stepped, unstepped, 5, -4.0, 0.0)
    drifting, _ = model_error(p, tuning, stepped + added, unstepped + added, 5, -4.0, 0.0)

    assert 5.0 < bare < 20.0
    assert drifting == pytest.approx(bare, abs=1e-9)
    # The stepped run alone would have missed by the common part
    assert np.max(np.abs(added[4:])) / 4.0 * 100.0 > 20.0


def test_half_the_loop_gain_is_caught():
    p = params()
    tuning = tuning_curve(LEVELS, FREQUENCIES)
    stepped, unstepped = pair(scaled_pump(p, 0.5), tuning)
    ramp = 0.1 * np.arange(1, 12)
    error, _ = model_error(p, tuning, stepped + ramp, unstepped + ramp, 5, -4.0, 0.0)

    assert error > 25.0


def test_twice_the_loop_gain_is_caught():
    p = params()
    tuning = tuning_curve(LEVELS, FREQUENCIES)
    stepped, unstepped = pair(scaled_pump(p, 2.0), tuning)
    error, _ = model_error(p, tuning, stepped, unstepped, 5, -4.0, 0.0)

    assert error > 25.0


def test_swapped_runs_are_caught():
    p = params()
    tuning = tuning_curve(LEVELS, FREQUENCIES)
    stepped, unstepped = pair(p, tuning, 12, 600.0)
    error, _ = model_error(p, tuning, unstepped, stepped, 5, -4.0, 600.0)

    assert error == pytest.approx(200.0, rel=0.01)


def test_runs_from_two_start_states_fail():
    p = params()
    tuning = tuning_curve(LEVELS, FREQUENCIES)
    stepped, _ = pair(p, tuning, 12, 600.0)
    _, unstepped = pair(p, tuning, 12, 0.0)
    with pytest.raises(AgreementError, match="before it"):
        model_error(p, tuning, stepped, unstepped, 5, -4.0, 600.0)


def test_runs_of_unequal_length_fail():
    with pytest.raises(AgreementError):
        measured_step(np.zeros(11), np.zeros(10), 5, -4.0)


def test_measured_step_is_the_difference():
    stepped = np.array([0.5, 0.5, 0.6, 0.6, -3.2, -2.0])
    unstepped = np.array([0.5, 0.5, 0.6, 0.6, 0.8, 1.0])
    difference, split = measured_step(stepped, unstepped, 5, -4.0)

    assert difference == pytest.approx([0, 0, 0, 0, -4.0, -3.0])
    assert split == 0.0


@pytest.mark.parametrize("where", [6, 11])
def test_one_cycle_off_by_a_third_of_the_step(where):
    p = params()
    tuning = tuning_curve(LEVELS, FREQUENCIES)
    stepped, unstepped = pair(p, tuning)
    stepped[where - 1] += 4.0 / 3
    error, _ = model_error(p, tuning, stepped, unstepped, 5, -4.0, 0.0)

    assert error == pytest.approx(100.0 / 3, rel=1e-6)


@pytest.mark.parametrize("where", [6, 11])
def test_a_third_of_the_step_in_the_unstepped_run(where):
    p = params()
    tuning = tuning_curve(LEVELS, FREQUENCIES)
    stepped, unstepped = pair(p, tuning)
    unstepped[where - 1] -= 4.0 / 3
    error, _ = model_error(p, tuning, stepped, unstepped, 5, -4.0, 0.0)

    assert error == pytest.approx(100.0 / 3, rel=1e-6)


def test_a_step_of_the_wrong_sign_disagrees():
    p = params()
    tuning = tuning_curve(LEVELS, FREQUENCIES)
    stepped, unstepped = pair(p, tuning, 16, step_deg=4.0)
    error, _ = model_error(p, tuning, stepped, unstepped, 5, -4.0, 0.0)

    assert error > 150.0


def model_cycles(cycles, step_deg=-4.0):
    """The model's own phase step of 4 degrees at edge 5, as the loop bench would record it."""
    tuning = tuning_curve(LEVELS, FREQUENCIES)
    kvco = float(tuning(0.864) - tuning(0.844)) / 0.02
    p = LoopParams(fref=50e6, n=20, kvco=kvco, icp_up=100e-6, icp_dn=100.4e-6, r=6.0e3,
                   c1=56.8e-12, c2=2.4e-12, delay=0.6e-9, reset=0.2e-9)
    return model_response(p, tuning, cycles, 5, step_deg, 0.0)


def write_pair(folder, cycles, common=0.0, charge_per_deg=0.0):
    stepped = folder / "stepped.csv"
    unstepped = folder / "unstepped.csv"
    write_table(stepped, model_cycles(cycles)[1:] + 0.5 + common, charge_per_deg)
    write_table(unstepped, model_cycles(cycles, 0.0)[1:] + 0.5 + common, charge_per_deg)
    return stepped, unstepped


def figures_of(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_cli_on_the_model_itself(tmp_path):
    result = run_cli(*cli_args(*write_pair(tmp_path, 16)))

    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["model_error_pct"] < 1e-3
    assert figures["pre_step_split_deg"] == 0.0


def test_cli_reports_the_common_drift(tmp_path):
    ramp = 0.2 * np.arange(1, 16)
    result = run_cli(*cli_args(*write_pair(tmp_path, 16, common=ramp)))

    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["model_error_pct"] < 1e-3
    model_drift = figures["model_unstepped_drift_deg"]
    assert figures["unstepped_drift_deg"] == pytest.approx(0.2 * 14 + model_drift, abs=1e-4)


def test_cli_with_a_missing_table_fails(tmp_path):
    result = run_cli(*cli_args(tmp_path / "none.csv", tmp_path / "none.csv"))

    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_cli_with_a_missing_unstepped_table_fails(tmp_path):
    stepped, unstepped = write_pair(tmp_path, 12)
    unstepped.unlink()
    result = run_cli(*cli_args(stepped, unstepped))

    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert "model_error_pct" not in result.stdout


def test_cli_with_a_short_unstepped_table_fails(tmp_path):
    stepped, unstepped = write_pair(tmp_path, 12)
    lines = unstepped.read_text().splitlines()
    unstepped.write_text("\n".join(lines[:-2]) + "\n")
    result = run_cli(*cli_args(stepped, unstepped))

    assert result.returncode == 1
    assert "not those of" in result.stderr
    assert "model_error_pct" not in result.stdout


@pytest.mark.parametrize("text", ["cycle,time_s,lo_count,phase_deg,charge_c\n1,2e-8,20,abc,0\n",
                                  "cycle,time_s,lo_count,phase_deg\n1,2e-8,20,0.5\n2,4e-8,20,0.5\n", ""])
def test_cli_with_a_garbled_unstepped_table_fails(tmp_path, text):
    stepped, unstepped = write_pair(tmp_path, 12)
    unstepped.write_text(text)
    result = run_cli(*cli_args(stepped, unstepped))

    assert result.returncode == 1
    assert "agreement:" in result.stderr
    assert "model_error_pct" not in result.stdout


def test_cli_with_the_runs_swapped_fails_the_limit(tmp_path):
    stepped, unstepped = write_pair(tmp_path, 12)
    result = run_cli(*cli_args(unstepped, stepped))

    assert result.returncode == 0, result.stderr
    assert figures_of(result)["model_error_pct"] > 150.0


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.csv"
    path.write_text("cycle,time_s,lo_count,phase_deg,charge_c\n1,2e-8,20,abc,0\n")
    with pytest.raises(AgreementError):
        read_cycles(path)


def test_step_too_late_fails(tmp_path):
    stepped = tmp_path / "stepped.csv"
    unstepped = tmp_path / "unstepped.csv"
    write_table(stepped, [0.5] * 6)
    write_table(unstepped, [0.5] * 6)
    args = cli_args(stepped, unstepped)
    args[args.index("--step-cycle") + 1] = 7
    result = run_cli(*args)

    assert result.returncode == 1


# LATE PART OF A LONG RUN

def long_response():
    p = params()
    tuning = tuning_curve(LEVELS, FREQUENCIES)
    return p, tuning, *pair(p, tuning, 45)


def test_late_error_of_the_model_itself_is_nil():
    p, tuning, stepped, unstepped = long_response()
    error, _ = model_error(p, tuning, stepped, unstepped, 5, -4.0, 0.0, skip=7)

    assert error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("edge, whole, late", [(11, 100.0 / 3, 0.0), (12, 100.0 / 3, 100.0 / 3),
                                               (44, 100.0 / 3, 100.0 / 3)])
def test_late_error_starts_seven_cycles_after_the_step(edge, whole, late):
    p, tuning, measured, unstepped = long_response()
    measured[edge - 1] -= 4.0 / 3

    assert model_error(p, tuning, measured, unstepped, 5, -4.0, 0.0)[0] == pytest.approx(whole, rel=1e-6)
    assert model_error(p, tuning, measured, unstepped, 5, -4.0, 0.0, skip=7)[0] == pytest.approx(late, abs=1e-6)


@pytest.mark.parametrize("early, later, whole, late", [(1.0, 0.5, 25.0, 12.5), (0.5, 1.0, 25.0, 25.0)])
def test_worst_cycle_of_each_part(early, later, whole, late):
    p, tuning, measured, unstepped = long_response()
    measured[7] += early
    measured[30] -= later

    assert model_error(p, tuning, measured, unstepped, 5, -4.0, 0.0)[0] == pytest.approx(whole, rel=1e-6)
    assert model_error(p, tuning, measured, unstepped, 5, -4.0, 0.0, skip=7)[0] == pytest.approx(late, rel=1e-6)


def test_late_error_needs_cycles_after_the_skip():
    p, tuning, stepped, unstepped = long_response()
    with pytest.raises(AgreementError):
        model_error(p, tuning, stepped, unstepped, 5, -4.0, 0.0, skip=40)


# Edges 1 to 4 in lock, the step at edge 5, seven cycles back and an undershoot from edge 12
STEP_PHASES = [0.0, 0.0, 0.0, 0.0, -4.0, -3.0, -2.0, -1.0, -0.5, -0.2, -0.1, 0.2, 0.5, 0.6, 0.4, 0.1, 0.05, 0.3]


def step_table(phases=STEP_PHASES, counts=None, charges=None):
    phases = np.asarray(phases, dtype=float)
    counts = np.full(len(phases), 20.0) if counts is None else np.asarray(counts, dtype=float)
    charges = 5e-15 * phases + 2e-15 if charges is None else np.asarray(charges, dtype=float)
    edges = np.arange(1, len(phases) + 1)
    return np.column_stack((edges, edges * 20e-9, counts, phases, charges))


def test_late_records_judge_against_the_late_undershoot():
    # A quarter of the largest late change (0.6) leaves out 0.1 and 0.05 at edges 16 and 17
    assert late_records(step_table(), 20, 5, 7) == (0, 0, 5)


@pytest.mark.parametrize("edge, wrong", [(12, 1), (14, 1), (16, 0), (6, 0), (11, 0)])
def test_late_records_count_a_charge_of_the_wrong_sign(edge, wrong):
    table = step_table()
    table[edge - 1, 4] = 2e-15 - 5e-15 * table[edge - 1, 3]

    assert late_records(table, 20, 5, 7) == (0, wrong, 5)


@pytest.mark.parametrize("edge, errors", [(12, 1), (18, 1), (11, 0), (3, 0)])
def test_late_records_count_lo_cycles(edge, errors):
    table = step_table()
    table[edge - 1, 2] = 21

    assert late_records(table, 20, 5, 7)[0] == errors


def test_late_records_need_three_judged_cycles():
    phases = STEP_PHASES[:11] + [0.6, 0.01, 0.01, 0.01]
    with pytest.raises(AgreementError):
        late_records(step_table(phases), 20, 5, 7)


@pytest.mark.parametrize("skip", [0, 15])
def test_late_records_need_a_late_part(skip):
    with pytest.raises(AgreementError):
        late_records(step_table(), 20, 5, skip)


def test_cli_late_figures_on_the_model_itself(tmp_path):
    stepped, unstepped = write_pair(tmp_path, 45, charge_per_deg=5.6e-15)
    table = tmp_path / "step.csv"
    result = run_cli(*cli_args(stepped, unstepped), "--late-from", 7, "--table", table)

    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["model_error_pct"] < 1e-3
    assert figures["model_error_late_pct"] < 1e-3
    assert figures["count_errors_late"] == 0
    assert figures["wrong_sign_late"] == 0
    assert figures["judged_late"] >= 20
    rows = np.loadtxt(table, delimiter=",", skiprows=1)
    assert rows.shape == (44, 9)
    assert rows[4, 1] == pytest.approx(-4.0, abs=0.05)
    assert rows[4, 3] == pytest.approx(-4.0, abs=1e-4)
    assert rows[:, 3] == pytest.approx(rows[:, 1] - rows[:, 2], abs=2e-5)
    assert rows[:, 6] == pytest.approx(rows[:, 3], abs=2e-5)


def test_cli_late_part_beyond_the_run_fails(tmp_path):
    stepped, unstepped = write_pair(tmp_path, 12, charge_per_deg=5.6e-15)
    result = run_cli(*cli_args(stepped, unstepped), "--late-from", 7)

    assert result.returncode == 1
    assert "agreement:" in result.stderr
