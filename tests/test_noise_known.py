import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"
BOLTZMANN = 1.380649e-23
KT = BOLTZMANN * 300.15  # ngspice's default 27 C
OFFSETS = (1e5, 1e6, 1e7)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# The settings that signoff gives every ngspice run
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


def parameters():
    """Plain numeric .param lines of the circuits file."""
    values = {}
    for line in (CASES / "circuits.spice").read_text().splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*([-+.\d]+(?:e[-+]?\d+)?)([a-z]*)\s*$", line, re.IGNORECASE)
        if match:
            name, number, suffix = match.groups()
            values[name] = float(number) * SUFFIXES.get(suffix.lower(), 1.0)
    return values


PARAM = parameters()


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name.strip()] = float(value)
    return figures


def run_known_answer(folder, circuit):
    """Runs the noise bench's steps on one circuit of tests/cases/noise and returns the figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text("")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
               SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(CASES / "circuits.spice"))
    result = subprocess.run(["tclsh", str(CASES / "known_answer.tcl"), circuit], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return figures_of(result.stdout)


def combine(folder, name, *extra):
    """The combine step again on one run's held decks, with extra arguments, e.g. --scale."""
    held = sorted(folder.glob(f"held{name}_*.raw"), key=lambda path: int(path.stem.split("_")[-1]))
    out = folder / f"spectrum_{name}_again.csv"
    result = subprocess.run([sys.executable, "-m", "model.noise", "combine", "--isf", str(folder / f"isf{name}.json"),
                             "--held", *map(str, held), "--out", str(out), *extra],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return free_levels(out)


def free_levels(path, offsets=OFFSETS):
    """Free-running L (dBc/Hz) of a spectrum file at the given offsets."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    offset = np.array([float(row["offset_hz"]) for row in rows])
    level = np.array([float(row["free_dbc_hz"]) for row in rows])
    return np.interp(np.log(offsets), np.log(offset), level)


def mutated_isf(folder, name, change):
    """A copy of one run's ISF file with every Fourier coefficient of chosen pairs multiplied."""
    data = json.loads((folder / f"isf{name}.json").read_text())
    for pair, factor in change.items():
        data[pair]["a0"] *= factor
        data[pair]["a"] = [factor * value for value in data[pair]["a"]]
        data[pair]["b"] = [factor * value for value in data[pair]["b"]]
    copy = f"{name}mutated"
    (folder / f"isf{copy}.json").write_text(json.dumps(data))
    for path in folder.glob(f"held{name}_*.raw"):
        shutil.copy(path, folder / path.name.replace(f"held{name}_", f"held{copy}_"))
    return copy


# LC TANK

@pytest.fixture(scope="module")
def tank(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tank")
    return folder, run_known_answer(folder, "lc")


def tank_level(amplitude, offsets=OFFSETS):
    offsets = np.asarray(offsets)
    s = KT / (PARAM["tank_r"] * PARAM["tank_c"] ** 2 * amplitude ** 2 * (2 * math.pi * offsets) ** 2)
    return 10 * np.log10(s)


def test_tank_isf_is_the_cosine(tank):
    folder, figures = tank
    qmax = PARAM["tank_c"] * figures["lc_amplitude_v"]
    data = json.loads((folder / "isflc.json").read_text())["a"]
    theta = np.array(data["theta"])
    gamma = np.array(data["gamma"]) * qmax

    assert len(theta) == 11
    assert gamma == pytest.approx(np.cos(theta), abs=0.02)
    assert figures["lc_isf_a_rms_rad_per_fc"] * 1e15 * qmax == pytest.approx(1 / math.sqrt(2), abs=0.02)


def test_tank_phase_noise_is_kt_over_r_c2_v2(tank):
    folder, figures = tank
    expected = tank_level(figures["lc_amplitude_v"])

    assert free_levels(folder / "spectrum_lc.csv") == pytest.approx(expected, abs=1.0)
    # the tank's resistor is white, so nothing reaches the frequency through the ISF's mean
    assert figures["lc_pn_free_slow_1mhz_dbc_hz"] < figures["lc_pn_free_white_1mhz_dbc_hz"] - 30


def test_tank_answer_catches_a_doubled_density_and_a_swapped_sign(tank):
    folder, figures = tank
    expected = tank_level(figures["lc_amplitude_v"])

    doubled = combine(folder, "lc", "--scale", "xosc.rtank=2")
    assert np.all(np.abs(doubled - expected) > 1.0)

    data = json.loads((folder / "isflc.json").read_text())["a"]
    swapped = -np.array(data["gamma"]) * PARAM["tank_c"] * figures["lc_amplitude_v"]
    assert np.max(np.abs(swapped - np.cos(data["theta"]))) > 0.5


# GYRATOR WITH TAIL NOISE

@pytest.fixture(scope="module")
def gyrator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gyrator")
    return folder, run_known_answer(folder, "gyrator")


def tail_level(f0, tails, offsets=OFFSETS):
    """L = (df0/dI)^2 S_I / (2 df^2), with f0 following sqrt(tail_a tail_b) and S_I low-passed."""
    offsets = np.asarray(offsets)
    gain = f0 / PARAM["gyrator_tail"] * (1.0 if tails == 2 else 0.5)
    corner = 1 / (2 * math.pi * PARAM["noise_r"] * PARAM["noise_c"])
    density = PARAM["noise_gain"] ** 2 * 4 * KT * PARAM["noise_r"] / (1 + (offsets / corner) ** 2)
    return 10 * np.log10(gain ** 2 * density / (2 * offsets ** 2))


def test_gyrator_runs_at_its_design_frequency(gyrator):
    _, figures = gyrator
    design = PARAM["gyrator_k"] * PARAM["gyrator_tail"] / (2 * math.pi * PARAM["gyrator_c"])

    assert figures["gyrator_f0_mhz"] * 1e6 == pytest.approx(design, rel=0.005)


@pytest.mark.parametrize("name, tails", [("both", 2), ("one", 1)])
def test_gyrator_tail_noise_moves_the_frequency(gyrator, name, tails):
    folder, figures = gyrator
    expected = tail_level(figures["gyrator_f0_mhz"] * 1e6, tails)

    assert free_levels(folder / f"spectrum_{name}.csv") == pytest.approx(expected, abs=1.0)
    assert figures[f"{name}_pn_free_white_1mhz_dbc_hz"] < figures[f"{name}_pn_free_slow_1mhz_dbc_hz"] - 20


def test_one_tail_is_6_db_below_both(gyrator):
    folder, _ = gyrator
    gap = free_levels(folder / "spectrum_both.csv") - free_levels(folder / "spectrum_one.csv")

    assert gap == pytest.approx(np.full(3, 20 * math.log10(2)), abs=0.5)


def test_gyrator_answer_catches_a_doubled_density_a_swapped_sign_and_a_dropped_tail(gyrator):
    folder, figures = gyrator
    expected = tail_level(figures["gyrator_f0_mhz"] * 1e6, 2)

    doubled = combine(folder, "both", "--scale", "xosc.rnoise=2")
    assert np.all(np.abs(doubled - expected) > 1.0)

    swapped = combine(folder, mutated_isf(folder, "both", {"b": -1.0}))
    assert np.all(np.abs(swapped - expected) > 1.0)

    dropped = combine(folder, mutated_isf(folder, "both", {"a": 0.0}))
    assert np.all(np.abs(dropped - expected) > 1.0)
