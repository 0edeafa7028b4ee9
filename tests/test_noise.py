import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.loop import LoopParams
from model.noise import (BOLTZMANN, NoiseError, fom, gated_pump_psd, held_spectra,
                         integrated_jitter, loop_spectra, oscillator_rates, read_raw, reference_spectrum,
                         scale_rates, to_dbc)

ROOT = Path(__file__).resolve().parents[1]
F0 = 1e9
QMAX = 0.4e-12
OUTPUTS = 6  # p, n and p less n of pairs a and b


def flat(level, low=1e3, high=1e8):
    f = np.geomspace(low, high, 50)
    return f, np.full_like(f, level)


# INTEGRATED JITTER

def test_flat_phase_noise_jitter_by_hand():
    # 2 * 1e-10 * (25 MHz - 10 kHz) rad^2 at 1 GHz
    expected = math.sqrt(2e-10 * (25e6 - 1e4)) / (2 * math.pi * 1e9)

    assert expected == pytest.approx(11.25e-12, rel=1e-3, abs=0)
    assert integrated_jitter(*flat(-100.0), 1e9) == pytest.approx(expected, rel=1e-4, abs=0)
    assert integrated_jitter(*flat(-100.0), 800e6) == pytest.approx(expected * 1.25, rel=1e-4, abs=0)


def test_falling_phase_noise_jitter_by_hand():
    f = np.geomspace(1e3, 1e8, 11)
    level = -100.0 - 20 * np.log10(f / 1e6)
    # integral of 1e-10 (1 MHz / f)^2 from 10 kHz to 25 MHz
    variance = 2 * 1e-10 * 1e12 * (1 / 1e4 - 1 / 25e6)

    assert integrated_jitter(f, level, 1e9) == pytest.approx(math.sqrt(variance) / (2 * math.pi * 1e9), rel=1e-3, abs=0)


@pytest.mark.parametrize("f, level", [
    (np.geomspace(2e4, 1e8, 20), np.full(20, -100.0)),
    (np.geomspace(1e3, 1e7, 20), np.full(20, -100.0)),
    (np.geomspace(1e3, 1e8, 20)[::-1], np.full(20, -100.0)),
    (np.geomspace(1e3, 1e8, 20), np.r_[np.full(19, -100.0), np.nan]),
    (np.geomspace(1e3, 1e8, 20), np.full(19, -100.0)),
])
def test_garbled_spectrum_fails(f, level):
    with pytest.raises(NoiseError):
        integrated_jitter(f, level, 1e9)


# FIGURE OF MERIT AND REFERENCE

def test_figure_of_merit():
    assert fom(-94.0, 800e6, 1e6, 5.5e-3) == pytest.approx(-94 - 58.062 + 7.404, abs=1e-3)
    with pytest.raises(NoiseError):
        fom(-94.0, 800e6, 1e6, 0.0)


def test_reference_points_and_units():
    f = np.array([1e3, 1e4, 1e7])

    assert to_dbc(reference_spectrum(f)) == pytest.approx([-140.0, -150.0, -157.0])
    assert to_dbc(2e-10) == pytest.approx(-100.0)


# OSCILLATOR FROM HELD SPECTRA

def lc_isf(theta):
    return np.cos(theta) / QMAX


def held_from(p, n, d, count):
    """One device's held spectra at count points on pair a, at a slow frequency and a silent fast one."""
    psd = np.zeros((count, OUTPUTS, 2))
    psd[:, 0, 0], psd[:, 1, 0], psd[:, 2, 0] = p, n, d
    return psd


def test_differential_white_noise_matches_the_lc_tank():
    # A resistor R across the tank: i into ap and out of an, 4kT/R each way
    count = 16
    theta = 2 * np.pi * np.arange(count) / count
    s = 4 * BOLTZMANN * 300 / 1e3
    held = {"xosc.xr": held_from(s, s, 4 * s, count)}
    rates = oscillator_rates(theta, held, {"a": lc_isf, "b": lambda t: 0 * t}, white_index=0)

    offset = 1e6
    level = to_dbc(rates["xosc.xr"][0] / (2 * math.pi * offset) ** 2)
    # the tank alone: kT / (R C^2 V^2 dw^2), with q_max = C V
    expected = 10 * math.log10(BOLTZMANN * 300 / (1e3 * QMAX ** 2 * (2 * math.pi * offset) ** 2))
    assert level == pytest.approx(expected, abs=0.01)


def test_tail_noise_keeps_its_sign_through_the_cycle():
    # A tail draws c from the pair and steers d = c cos(theta) of it, so its slow current acts
    # through the ISF's mean with the steering: c / (2 q_max)
    count = 16
    theta = 2 * np.pi * np.arange(count) / count
    c = 1.0
    d = c * np.cos(theta)
    held = {"xosc.xtail": held_from((c + d) ** 2, (c - d) ** 2, 4 * d ** 2, count)}
    isf = {"a": lc_isf, "b": lambda t: 0 * t}
    rate = oscillator_rates(theta, held, isf, white_index=1)["xosc.xtail"][0]

    slow = (c / (2 * QMAX)) ** 2
    assert rate == pytest.approx(slow, rel=0.01)

    swapped = {"xosc.xtail": held_from((c - d) ** 2, (c + d) ** 2, 4 * d ** 2, count)}
    assert oscillator_rates(theta, swapped, isf, white_index=1)["xosc.xtail"][0] == pytest.approx(rate)

    # with the sign dropped the ISF's mean would cancel it
    unsigned = {"xosc.xtail": held_from(c ** 2 + d ** 2, c ** 2 + d ** 2, 4 * d ** 2, count)}
    assert oscillator_rates(theta, unsigned, isf, white_index=1)["xosc.xtail"][0] < 1e-3 * rate


def test_common_mode_devices_add_across_pairs():
    count = 16
    theta = 2 * np.pi * np.arange(count) / count
    d = np.cos(theta)
    one = held_from((1 + d) ** 2, (1 - d) ** 2, 4 * d ** 2, count)
    both = one.copy()
    both[:, 3:6] = one[:, 0:3]
    isf = {"a": lc_isf, "b": lc_isf}

    single = oscillator_rates(theta, {"xldo.x": one}, isf, 1)["xldo.x"][0]
    double = oscillator_rates(theta, {"xldo.x": both}, isf, 1)["xldo.x"][0]
    assert double == pytest.approx(4 * single, rel=1e-9)


def test_held_spectra_of_the_wrong_shape_fail():
    with pytest.raises(NoiseError):
        oscillator_rates(np.zeros(4), {"xosc.x": np.zeros((3, OUTPUTS, 2))},
                         {"a": lc_isf, "b": lc_isf}, 0)


# RAW FILES

def write_raw(path, names, data, flags="real", truncate=0):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    body = np.ascontiguousarray(data, dtype="<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(body[:len(body) - truncate])


def test_held_raw_file_sums_resistor_parts(tmp_path):
    names = ["frequency", "onoise_spectrum",
             "onoise.m.xosc_0.xcore.xm1a.msky130_fd_pr__nfet_01v8_lvt",
             "onoise.m.xosc_0.xcore.xm1a.msky130_fd_pr__nfet_01v8_lvt.id",
             "onoise_r.xosc_5.xcore.xrs1a.rbody", "onoise_r.xosc_5.xcore.xrs1a.rbody_thermal",
             "onoise_r.xosc_5.xcore.xrs1a.rhead"]
    data = np.array([[1e4, 9.0, 3.0, 3.0, 1.0, 1.0, 2.0],
                     [1e9, 9.0, 4.0, 4.0, 3.0, 3.0, 4.0]])
    write_raw(tmp_path / "held.raw", names, data)
    frequency, held = held_spectra(tmp_path / "held.raw")

    assert frequency == pytest.approx([1e4, 1e9])
    assert set(held) == {"xosc.xcore.xm1a", "xosc.xcore.xrs1a"}
    assert held["xosc.xcore.xm1a"][0] == pytest.approx([9.0, 16.0])
    assert held["xosc.xcore.xrs1a"][5] == pytest.approx([5.0, 25.0])
    assert held["xosc.xcore.xrs1a"][0] == pytest.approx([0.0, 0.0])


@pytest.mark.parametrize("flags, truncate", [("complex", 0), ("real", 8)])
def test_garbled_raw_file_fails(tmp_path, flags, truncate):
    write_raw(tmp_path / "bad.raw", ["frequency", "onoise_spectrum"], np.ones((3, 2)), flags, truncate)
    with pytest.raises(NoiseError):
        read_raw(tmp_path / "bad.raw")


def test_raw_file_without_devices_or_copies_fails(tmp_path):
    write_raw(tmp_path / "plain.raw", ["frequency", "onoise_spectrum"], np.ones((3, 2)))
    with pytest.raises(NoiseError):
        held_spectra(tmp_path / "plain.raw")

    write_raw(tmp_path / "nocopy.raw", ["frequency", "onoise.m.xosc.xm1.msky130_fd_pr__nfet_01v8"],
              np.ones((3, 2)))
    with pytest.raises(NoiseError):
        held_spectra(tmp_path / "nocopy.raw")

    (tmp_path / "text.raw").write_text("Title: x\n")
    with pytest.raises(NoiseError):
        read_raw(tmp_path / "text.raw")


# LOOP

PARAMS = LoopParams(fref=50e6, n=20, kvco=430e6, icp_up=100e-6, icp_dn=100e-6, r=6e3, c1=56.8e-12,
                    c2=2.4e-12, delay=1e-9, tune_pole=2e-9, reset=200e-12)


def test_reference_gains_n_in_band_and_oscillator_passes_out_of_band():
    f = np.array([1e3, 20e6])
    spectra = loop_spectra(PARAMS, f, {"oscillator": np.ones(2)}, reference=np.ones(2))

    assert spectra["reference"][0] == pytest.approx(400.0, rel=0.01)
    assert spectra["reference"][1] < 4.0
    assert spectra["oscillator"][0] < 1e-4
    # the sampled loop still lifts the oscillator slightly at 20 MHz
    assert 1.0 < spectra["oscillator"][1] < 1.3


def test_pump_noise_in_band_is_n_squared_over_icp_squared():
    # A phase error e gives e Icp / 2 pi of mean current, so pump noise reads as 2 pi / Icp of phase at
    # the detector and N times that at the LO
    f = np.array([1e3])
    spectra = loop_spectra(PARAMS, f, {}, pump_psd=np.ones(1))

    assert spectra["pump"][0] == pytest.approx((20 * 2 * math.pi / 100e-6) ** 2, rel=0.02)


def test_gated_pump_keeps_duty_of_white_and_duty_squared_of_flicker():
    # white density 1 with a flicker corner at 1 MHz, in units of the white density
    f = np.geomspace(1e4, 1e9, 26)
    on = 1.0 + 1e6 / f

    gated = gated_pump_psd(f, on, 0.01)
    # the floor is read at 100 MHz, where the flicker still adds 0.01
    assert gated[-1] == pytest.approx(0.01 * 1.01, rel=1e-6, abs=0)
    assert gated[0] == pytest.approx(0.01 * 1.01 + 1e-4 * (101.0 - 1.01), rel=1e-6, abs=0)
    assert gated_pump_psd(f, np.full_like(f, 3.0), 0.02) == pytest.approx(np.full_like(f, 0.06), rel=1e-9, abs=0)

    with pytest.raises(NoiseError):
        gated_pump_psd(f, on, 0.0)
    with pytest.raises(NoiseError):
        gated_pump_psd(f[:5], on[:5], 0.01)


def test_scale_rules():
    rates = {"xosc.xcore.xmtd": np.ones(2), "xosc.xcore.xmt1": np.ones(2), "xbias.xmo1": np.ones(2)}
    scaled = scale_rates(rates, ["xosc.xcore.xmt*=0.5", "xbias.*=0"])

    assert scaled["xosc.xcore.xmtd"] == pytest.approx([0.5, 0.5])
    assert scaled["xbias.xmo1"] == pytest.approx([0.0, 0.0])
    assert rates["xbias.xmo1"] == pytest.approx([1.0, 1.0])
    for rule in ["xldo.*=0.5", "xosc.*", "xosc.*=-1"]:
        with pytest.raises(NoiseError):
            scale_rates(rates, [rule])


# COMMAND LINE

def lc_run(tmp_path, resistance=1e3):
    """Synthetic run of the combine step: a resistor across an LC tank's a pair, eight held points."""
    import json

    isf = {"pairs": ["a", "b"],
           "a": {"a0": 0.0, "a": [1 / QMAX, 0.0, 0.0], "b": [0.0, 0.0, 0.0]},
           "b": {"a0": 0.0, "a": [0.0, 0.0, 0.0], "b": [0.0, 0.0, 0.0]},
           "period": 1 / F0, "points": [[2 * np.pi * k / 8, 1.0, 1.0, 1.0, 1.0] for k in range(8)]}
    (tmp_path / "isf.json").write_text(json.dumps(isf))
    setting = {"fref": 50e6, "n": 20, "kvco": 430e6, "icp_up": 100e-6, "icp_dn": 100e-6, "r": 6e3,
               "c1": 56.8e-12, "c2": 2.4e-12, "delay": 1e-9, "tune_pole": 2e-9, "reset": 200e-12,
               "temp": 27.0, "power": 5e-3}
    (tmp_path / "setting.json").write_text(json.dumps(setting))

    density = math.sqrt(4 * BOLTZMANN * 300.15 / resistance)
    frequency = [1e4, 1e6, 1e9]
    names = ["frequency"] + [f"onoise_r.xosc_{copy}.xr.rbody" for copy in range(3)]
    data = np.array([[f, density, density, 2 * density] for f in frequency])
    held = []
    for k in range(8):
        write_raw(tmp_path / f"held{k}.raw", names, data)
        held.append(tmp_path / f"held{k}.raw")
    write_raw(tmp_path / "pump.raw", ["frequency", "onoise_spectrum"],
              np.array([[f, 1e-12] for f in np.geomspace(1e3, 1e9, 13)]))
    return ["combine", "--isf", tmp_path / "isf.json", "--held", *held, "--pump", tmp_path / "pump.raw",
            "--setting", tmp_path / "setting.json", "--out", tmp_path / "spectrum.csv"]


def run_noise(*args):
    result = subprocess.run([sys.executable, "-m", "model.noise", *map(str, args)], cwd=ROOT,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def test_combine_step_gives_the_lc_tank_phase_noise(tmp_path):
    arguments = lc_run(tmp_path)
    result, figures = run_noise(*arguments)
    assert result.returncode == 0, result.stderr

    expected = 10 * math.log10(BOLTZMANN * 300.15 / (1e3 * QMAX ** 2 * (2 * math.pi * 1e6) ** 2))
    assert figures["pn_free_1mhz_dbc_hz"] == pytest.approx(expected, abs=0.05)
    assert figures["fom_dbc_hz"] == pytest.approx(expected - 60 + 10 * math.log10(5), abs=0.05)
    assert (tmp_path / "spectrum.csv").read_text().startswith("offset_hz,free_dbc_hz,free_slow_dbc_hz,free_white_dbc_hz,total_dbc_hz,")

    _, halved = run_noise(*arguments, "--scale", "xosc.xr=0.5")
    assert halved["pn_free_1mhz_dbc_hz"] == pytest.approx(expected - 3.01, abs=0.05)
    _, white = run_noise(*arguments, "--white-only")
    assert white["pn_free_1mhz_dbc_hz"] == pytest.approx(expected, abs=0.05)


# SLOW AND WHITE PARTS

FLAT_LOOP = {"fref": 50e6, "n": 20, "kvco": 1.0, "icp_up": 100e-6, "icp_dn": 100e-6, "r": 6e3, "c1": 56.8e-12,
             "c2": 2.4e-12, "delay": 1e-9, "tune_pole": 2e-9, "reset": 200e-12, "temp": 27.0, "power": 5e-3}


def split_run(tmp_path, tail=1e-9, resistance=1e3):
    """Combine step on a resistor across the a pair (white at every frequency) and a tail on it that
    draws tail A/rtHz and steers tail cos(theta) of it, up to 100 MHz and silent at the carrier. The loop
    has 1 Hz/V of Kvco, so it leaves the oscillator's noise as it is."""
    import json

    tmp_path.mkdir(exist_ok=True)
    count = 8
    theta = 2 * np.pi * np.arange(count) / count
    isf = {"pairs": ["a", "b"],
           "a": {"a0": 0.0, "a": [1 / QMAX, 0.0, 0.0], "b": [0.0, 0.0, 0.0]},
           "b": {"a0": 0.0, "a": [0.0, 0.0, 0.0], "b": [0.0, 0.0, 0.0]},
           "period": 1 / F0,
           "points": [[angle, 0.9 + 0.2 * math.cos(angle), 0.9 - 0.2 * math.cos(angle), 1.0, 1.0]
                      for angle in theta]}
    (tmp_path / "isf.json").write_text(json.dumps(isf))
    (tmp_path / "setting.json").write_text(json.dumps(FLAT_LOOP))
    write_raw(tmp_path / "pump.raw", ["frequency", "onoise_spectrum"],
              np.array([[f, 1e-15] for f in np.geomspace(1e3, 1e9, 13)]))

    frequency = np.array([1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
    slow = (frequency < 5e8).astype(float)
    resistor = math.sqrt(4 * BOLTZMANN * 300.15 / resistance)
    names = ["frequency"] + [f"onoise_r.xosc_{copy}.xr.rbody" for copy in range(3)]
    names += [f"onoise.m.xosc_{copy}.xtail.msky130_fd_pr__nfet_01v8" for copy in range(3)]
    held = []
    for k, angle in enumerate(theta):
        steered = tail * math.cos(angle)
        data = np.column_stack([frequency] + [np.full(6, resistor), np.full(6, resistor), np.full(6, 2 * resistor)]
                               + [abs(tail + steered) * slow, abs(tail - steered) * slow, 2 * abs(steered) * slow])
        write_raw(tmp_path / f"held{k}.raw", names, data)
        held.append(tmp_path / f"held{k}.raw")
    return ["combine", "--isf", tmp_path / "isf.json", "--held", *held, "--pump", tmp_path / "pump.raw",
            "--setting", tmp_path / "setting.json", "--out", tmp_path / "spectrum.csv"]


def flat_loop_jitter(rate):
    """Jitter (ps) of free-running frequency noise rate (rad^2/s^2/Hz) from 10 kHz to 25 MHz, by hand."""
    variance = rate / (2 * math.pi) ** 2 * (1 / 1e4 - 1 / 25e6)
    return math.sqrt(variance) / (2 * math.pi * F0) * 1e12


def test_slow_and_white_parts_by_hand(tmp_path):
    tail = 1e-9
    result, figures = run_noise(*split_run(tmp_path, tail=tail))
    assert result.returncode == 0, result.stderr

    # the tail through the ISF's mean, c / (2 q_max), and the resistor through its rms, 1 / (sqrt 2 q_max)
    slow = (tail / (2 * QMAX)) ** 2
    white = 4 * BOLTZMANN * 300.15 / 1e3 / (2 * QMAX ** 2)
    assert figures["osc_slow_jitter_ps"] == pytest.approx(flat_loop_jitter(slow), rel=0.005)
    assert figures["osc_white_jitter_ps"] == pytest.approx(flat_loop_jitter(white), rel=0.005)
    assert figures["pn_free_slow_1mhz_dbc_hz"] == pytest.approx(to_dbc(slow / (2 * math.pi * 1e6) ** 2), abs=0.05)
    assert figures["pn_free_white_1mhz_dbc_hz"] == pytest.approx(to_dbc(white / (2 * math.pi * 1e6) ** 2), abs=0.05)

    # the two parts add in power to the oscillator's own jitter
    total = math.hypot(figures["osc_slow_jitter_ps"], figures["osc_white_jitter_ps"])
    assert figures["jitter_oscillator_ps"] == pytest.approx(total, rel=1e-3)


def test_slow_and_white_parts_do_not_swap(tmp_path):
    # a louder tail raises the slow part alone, and a louder resistor the white part alone
    _, base = run_noise(*split_run(tmp_path / "base"))
    _, tail = run_noise(*split_run(tmp_path / "tail", tail=2e-9))
    _, resistor = run_noise(*split_run(tmp_path / "resistor", resistance=250.0))

    assert tail["osc_slow_jitter_ps"] == pytest.approx(2 * base["osc_slow_jitter_ps"], rel=1e-3)
    assert tail["osc_white_jitter_ps"] == pytest.approx(base["osc_white_jitter_ps"], rel=1e-3)
    assert resistor["osc_white_jitter_ps"] == pytest.approx(2 * base["osc_white_jitter_ps"], rel=1e-3)
    assert resistor["osc_slow_jitter_ps"] == pytest.approx(base["osc_slow_jitter_ps"], rel=1e-3)


# EDGE BLOCKS

def edge_raws(tmp_path, output=1e-8, gain=4.0, threshold=1e-7, top=1e10):
    """The LO buffer's stage with a flat output noise and gain, and an inverter with a flat threshold noise."""
    frequency = np.geomspace(1e4, top, 31)
    write_raw(tmp_path / "buffer.raw", ["frequency", "inoise_spectrum", "onoise_spectrum"],
              np.column_stack([frequency, np.full(31, output / gain), np.full(31, output)]))
    write_raw(tmp_path / "edges.raw", ["frequency", "onoise_spectrum"],
              np.column_stack([frequency, np.full(31, threshold)]))
    return ["--buffer", tmp_path / "buffer.raw", "--edges", tmp_path / "edges.raw", "--gates", "24", "--slew", "1.8e10"]


def test_edge_blocks_by_hand(tmp_path):
    result, figures = run_noise(*split_run(tmp_path), *edge_raws(tmp_path))
    assert result.returncode == 0, result.stderr

    # both input stages, as a tank noise of (1e-8 / 4)^2 V^2/Hz on 0.2 V; L is half of S_phi
    buffer = 2 * (1e-8 / 4) ** 2 / 0.2 ** 2
    assert figures["pn_buffer_1mhz_dbc_hz"] == pytest.approx(to_dbc(buffer), abs=0.01)
    assert figures["jitter_buffer_ps"] == pytest.approx(
        math.sqrt(buffer * (25e6 - 1e4)) / (2 * math.pi * F0) * 1e12, rel=1e-3)
    # 24 stages of (1e-7 V/rtHz / 1.8e10 V/s)^2 at the LO's 1 GHz
    edges = (2 * math.pi * F0) ** 2 * 24 * (1e-7 / 1.8e10) ** 2
    assert figures["pn_edges_1mhz_dbc_hz"] == pytest.approx(to_dbc(edges), abs=0.01)
    # the flat loop passes nothing from the reference
    assert figures["jitter_edges_ps"] < 1e-3 * figures["jitter_buffer_ps"]

    _, louder = run_noise(*split_run(tmp_path / "louder"), *edge_raws(tmp_path / "louder", gain=2.0))
    assert louder["pn_buffer_1mhz_dbc_hz"] == pytest.approx(figures["pn_buffer_1mhz_dbc_hz"] + 6.02, abs=0.01)
    assert louder["pn_edges_1mhz_dbc_hz"] == pytest.approx(figures["pn_edges_1mhz_dbc_hz"], abs=0.01)


def test_edges_reach_the_lo_n_times_in_band(tmp_path):
    import json

    arguments = split_run(tmp_path)
    (tmp_path / "setting.json").write_text(json.dumps(dict(FLAT_LOOP, kvco=430e6)))
    result, figures = run_noise(*arguments, *edge_raws(tmp_path))
    assert result.returncode == 0, result.stderr

    with open(tmp_path / "spectrum.csv") as handle:
        header = handle.readline().strip().split(",")
        first = [float(value) for value in handle.readline().split(",")]
    assert first[header.index("edges_dbc_hz")] == pytest.approx(figures["pn_edges_1mhz_dbc_hz"], abs=0.1)


@pytest.mark.parametrize("change", ["no inoise", "carrier outside", "buffer alone"])
def test_garbled_edge_inputs_fail(tmp_path, change):
    arguments = split_run(tmp_path)
    edges = edge_raws(tmp_path, top=5e8 if change == "carrier outside" else 1e10)
    if change == "no inoise":
        write_raw(tmp_path / "buffer.raw", ["frequency", "onoise_spectrum"], np.ones((4, 2)) * [[1e4], [1e6], [1e8], [1e10]])
    if change == "buffer alone":
        edges = edges[:2]
    result, _ = run_noise(*arguments, *edges)
    assert result.returncode != 0
    assert "noise" in result.stderr


def test_pump_without_setting_fails(tmp_path):
    arguments = split_run(tmp_path)
    setting = arguments.index("--setting")
    result, _ = run_noise(*arguments[:setting], *arguments[setting + 2:])
    assert result.returncode != 0
    assert "--pump and --setting go together" in result.stderr


def test_combine_step_with_a_garbled_setting_fails(tmp_path):
    arguments = lc_run(tmp_path)
    (tmp_path / "setting.json").write_text('{"fref": 50e6}')
    result, _ = run_noise(*arguments)
    assert result.returncode == 1
    assert "no n" in result.stderr

    arguments = lc_run(tmp_path)
    held = arguments.index("--held")
    result, _ = run_noise(*arguments[:held + 4], *arguments[held + 9:])
    assert result.returncode == 1
    assert "3 held decks for 8 held points" in result.stderr


def test_command_line_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.noise", "isf", "--kicked", tmp_path / "k.txt",
                             "--opposite", tmp_path / "o.txt", "--free", tmp_path / "f.txt",
                             "--kicks", tmp_path / "kicks.txt",
                             "--out", tmp_path / "isf.json"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("noise:")
