import dataclasses
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import figures, sequence
from model.figures import FigureError

FREF = 50e6
ROOT = Path(__file__).resolve().parents[1]
PARAMS = sequence.read_params(figures.PARAMS)


# LOOP FILTER

def impedance(r=6.0e3, c1=56.8e-12, c2=2.4e-12):
    f = np.geomspace(1e4, 3e8, 90)
    return f, 1.0 / figures.filter_admittance(f, r, c1, c2)


def write_impedance(path, f, z):
    np.savetxt(path, np.column_stack([f, z.real, f, z.imag]))
    return path


def test_filter_fit_gives_back_its_values(tmp_path):
    f, z = impedance()
    values = figures.fit_filter(*figures.read_impedance(write_impedance(tmp_path / "z.data", f, z)))
    assert values["r"] == pytest.approx(6.0e3, rel=1e-3)
    assert values["c1"] == pytest.approx(56.8e-12, rel=1e-3)
    assert values["c2"] == pytest.approx(2.4e-12, rel=1e-3)


def test_filter_fit_tells_half_c1_and_double_r_apart():
    half = figures.fit_filter(*impedance(c1=28.4e-12))
    double = figures.fit_filter(*impedance(r=12e3))
    assert half["c1"] == pytest.approx(28.4e-12, rel=1e-3)
    assert half["r"] == pytest.approx(6.0e3, rel=1e-3)
    assert double["r"] == pytest.approx(12e3, rel=1e-3)
    assert double["c1"] == pytest.approx(56.8e-12, rel=1e-3)


def test_filter_fit_refuses_swapped_parts(tmp_path):
    f, z = impedance()
    with pytest.raises(FigureError):
        figures.fit_filter(f, z.imag + 1j * z.real)


def test_filter_fit_refuses_an_inductor():
    f = np.geomspace(1e4, 3e8, 90)
    with pytest.raises(FigureError):
        figures.fit_filter(f, 1j * 2 * math.pi * f * 1e-6 + 10)


def test_impedance_file_must_be_whole(tmp_path):
    f, z = impedance()
    path = write_impedance(tmp_path / "z.data", f, z)
    lines = path.read_text().splitlines()
    (tmp_path / "short.data").write_text("\n".join(line.split(maxsplit=2)[2] for line in lines))
    (tmp_path / "garbled.data").write_text("\n".join(lines[:40] + ["1e6 nan 1e6 3"] + lines[41:]))
    for name in ("short.data", "garbled.data", "missing.data"):
        with pytest.raises(FigureError):
            figures.read_impedance(tmp_path / name)


# BAND SEARCH

def bank(scale=1.0):
    return {band: scale * 1400e6 / (1 + 0.113 * band) for band in range(16)}


def run_search(frequencies):
    known = {}
    while True:
        band = figures.next_band(known, PARAMS, FREF)
        if band is None:
            return known
        assert band not in known
        known[band] = frequencies[band]


@pytest.mark.parametrize("scale", [0.83, 1.0, 1.27])
def test_search_keeps_the_band_nearest_each_channel(scale):
    frequencies = bank(scale)
    known = run_search(frequencies)
    _, outcome = figures.table(known, PARAMS, FREF)
    counts = sequence.band_counts({b: f / 1e6 for b, f in frequencies.items()}, PARAMS)
    for n in sequence.CHANNELS:
        target = sequence.target_count(n, PARAMS)
        best = min(abs(count - target) for count in counts.values())
        assert abs(counts[outcome.bands[n]] - target) == best
    assert len(known) < 16



@pytest.mark.parametrize("scale", [0.83, 1.0, 1.27])
def test_search_state_names_the_next_band_ahead_and_ends_channels_in_order(scale):
    frequencies = bank(scale)
    final = figures.table(run_search(frequencies), PARAMS, FREF)[1].bands
    known, ahead, ended = {}, None, []
    while True:
        need, next_ahead, decided = figures.search_state(known, PARAMS, FREF)
        if ahead is not None and need is not None:
            assert need in ahead
        # a channel's band, once given, is the whole search's, and channels end in order
        assert decided == {n: final[n] for n in decided}
        assert list(decided) == sorted(sequence.CHANNELS)[:len(decided)]
        ended.append(len(decided))
        if need is None:
            break
        assert need not in next_ahead
        known[need] = frequencies[need]
        ahead = next_ahead
    assert ended == sorted(ended) and ended[0] == 0 and ended[-1] == len(sequence.CHANNELS)


def test_search_command_prints_the_next_band_ahead_and_ended_channels(tmp_path):
    frequencies = bank()
    known, seen = {}, set()
    while True:
        need, ahead, decided = figures.search_state(known, PARAMS, FREF)
        data = {"fref": FREF, **{f"vmid_{b}": f for b, f in known.items()}}
        path = tmp_path / "figures.json"
        path.write_text(json.dumps(data))
        lines = subprocess.run([sys.executable, "-m", "model.figures", "search", str(path)], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.splitlines()
        bands = [f"band_{n} = {b}" for n, b in sorted(decided.items())]
        if need is None:
            assert lines == bands
            break
        assert lines == [f"need = {need}"] + [f"ahead = {b}" for b in ahead] + bands
        seen |= {name for name, items in (("ahead", ahead), ("decided", decided)) if items}
        known[need] = frequencies[need]
    assert seen == {"ahead", "decided"}

def test_worst_residual_takes_the_wider_step_on_either_side():
    n, target = 18, 900e6
    narrow_above = {4: 930e6, 5: 905e6, 6: 860e6}
    narrow_below = {4: 960e6, 5: 905e6, 6: 880e6}
    count = 25e6 / target
    assert figures.worst_residual(narrow_above, 5, n, PARAMS) == pytest.approx(45e6 / 2 / target + count)
    assert figures.worst_residual(narrow_below, 5, n, PARAMS) == pytest.approx(25e6 / 2 / target + count)
    # a band below the target looks across to the one above
    assert figures.worst_residual({4: 930e6, 5: 890e6}, 5, n, PARAMS) == pytest.approx(20e6 / target + count)


# TUNING

def test_tuning_curve_slope_and_lock_point():
    tuning = figures.tuning_curve([1.25, 0.45, 0.85], [1.1e9, 0.7e9, 0.9e9])
    assert tuning.slope(0.85) == pytest.approx(0.5e9, rel=1e-6)
    assert float(tuning(2.0)) == pytest.approx(1.1e9)
    with pytest.raises(FigureError):
        figures.tuning_curve([0.45, 0.45], [1e9, 1.1e9])


def test_pump_with_a_swapped_sign_fails():
    measured = {"pump_vctrl": [0.45, 1.25], "pump_up_a": [100e-6, 98e-6], "pump_dn_a": [-100e-6, -99e-6]}
    with pytest.raises(FigureError):
        figures.pump_at(measured, 0.8)
    measured["pump_dn_a"] = [100e-6, 96e-6]
    assert figures.pump_at(measured, 0.85) == pytest.approx((99e-6, 98e-6))


def test_gain_figures_of_a_known_loop():
    p = figures.loop.LoopParams(fref=FREF, n=20, kvco=450e6, icp_up=100e-6, icp_dn=90e-6,
                                r=6.0e3, c1=56.8e-12, c2=2.4e-12)
    assert figures.gain_figures(p) == pytest.approx((45.0, 540.0))
    # the weaker side sets the gain, whichever it is
    swapped = dataclasses.replace(p, icp_up=90e-6, icp_dn=100e-6)
    assert figures.gain_figures(swapped) == pytest.approx((45.0, 540.0))
    # Kvco/f is taken at the channel's own frequency
    low = dataclasses.replace(p, n=16)
    assert figures.gain_figures(low)[0] == pytest.approx(56.25)


def test_gain_figures_need_a_whole_loop():
    with pytest.raises(ValueError):
        figures.gain_figures(figures.loop.LoopParams(fref=FREF, n=20, kvco=math.nan, icp_up=100e-6,
                                                     icp_dn=100e-6, r=6.0e3, c1=56.8e-12, c2=2.4e-12))


# SUPPLY RIPPLE

def modulated_edges(jitter, phase, frequency=10e6, carrier=900e6, stop=130e-9, delay=0.0):
    t = np.arange(0, stop * carrier) / carrier
    return t + delay + jitter * np.cos(2 * math.pi * frequency * t + phase)


def test_edge_phasor_reads_amplitude_and_phase():
    phasor = figures.edge_phasor(modulated_edges(3e-12, 0.7), 10e6)
    assert abs(phasor) == pytest.approx(3e-12, rel=0.02)
    assert np.angle(phasor) == pytest.approx(0.7, abs=0.03)
    drift = modulated_edges(3e-12, 0.7) + 1e-5 * np.arange(117) ** 2 * 1e-12
    assert abs(figures.edge_phasor(drift, 10e6)) == pytest.approx(3e-12, rel=0.02)


def settling_edges(jitter, phase, settle=2e-3, tau=40e-9, carrier=900e6, start=30e-9, stop=130e-9):
    """Edges from start with a ripple displacement and an exponential settling of the frequency by settle."""
    t = np.arange(math.ceil(start * carrier), stop * carrier) / carrier
    drift = settle * tau * (np.exp(-t / tau) - np.exp(-start / tau))
    return t + jitter * np.cos(2 * math.pi * 10e6 * t + phase) + drift


def test_difference_phasor_takes_out_the_settling():
    expected = 1e-12 * np.exp(0.7j)
    phasor = figures.difference_phasor(settling_edges(1e-12, 0.7), settling_edges(0, 0), 10e6)
    assert abs(phasor - expected) < 0.03 * abs(expected)
    # a quadratic alone takes the settling for ripple
    assert abs(figures.edge_phasor(settling_edges(1e-12, 0.7), 10e6) - expected) > 0.5 * abs(expected)


def test_difference_phasor_keeps_sign_and_size():
    expected = 1e-12 * np.exp(0.7j)
    quiet = settling_edges(0, 0)
    swapped = figures.difference_phasor(settling_edges(-1e-12, 0.7), quiet, 10e6)
    doubled = figures.difference_phasor(settling_edges(2e-12, 0.7), quiet, 10e6)
    assert abs(swapped + expected) < 0.03 * abs(expected)
    assert abs(doubled - 2 * expected) < 0.06 * abs(expected)
    # the runs given the other way round
    reversed_order = figures.difference_phasor(quiet, settling_edges(1e-12, 0.7), 10e6)
    assert abs(reversed_order + expected) < 0.03 * abs(expected)


def test_difference_phasor_pairs_a_train_that_starts_one_edge_later():
    expected = 1e-12 * np.exp(0.7j)
    ripple = settling_edges(1e-12, 0.7)
    quiet = settling_edges(0, 0)
    for edges, reference in ((ripple[1:], quiet), (ripple, quiet[1:]), (ripple[:-3], quiet)):
        assert abs(figures.difference_phasor(edges, reference, 10e6) - expected) < 0.03 * abs(expected)


def test_difference_phasor_refuses_runs_that_do_not_pair():
    ripple = settling_edges(1e-12, 0.7)
    # another carrier drifts a whole period away within the window
    with pytest.raises(FigureError):
        figures.difference_phasor(ripple, settling_edges(0, 0, carrier=910e6), 10e6)
    with pytest.raises(FigureError):
        figures.difference_phasor(ripple, settling_edges(0, 0)[:10], 10e6)
    with pytest.raises(FigureError):
        figures.difference_phasor(ripple, np.array([]), 10e6)


def test_ripple_jitter_passes_the_buffer_whole_and_the_tank_through_the_loop():
    quiet = (modulated_edges(0, 0.0), modulated_edges(0, 0.0, delay=80e-12))
    tank = modulated_edges(4e-12, 0.0)
    lo = modulated_edges(4e-12, 0.0, delay=80e-12) + modulated_edges(1e-12, math.pi / 2) - modulated_edges(0, 0)
    jitter = figures.ripple_jitter((tank, lo), quiet, 10e6, 0.5)
    assert jitter["tank_s"] == pytest.approx(8e-12, rel=0.02)
    assert jitter["closed_s"] == pytest.approx(2 * abs(2e-12 + 1e-12j), rel=0.02)
    assert figures.ripple_jitter((tank, lo), quiet, 10e6, 0.0)["closed_s"] == pytest.approx(2e-12, rel=0.03)


def test_ripple_file_edges(tmp_path):
    step = 5e-12
    time = np.arange(0, 130e-9, step)
    phase = 2 * math.pi * 900e6 * time + 2 * math.pi * 900e6 * 3e-12 * np.sin(2 * math.pi * 10e6 * time)
    tank = 0.3 * np.sin(phase)
    lo = 0.9 + 0.9 * np.tanh(5 * np.sin(phase - 0.5))
    path = tmp_path / "ripple.data"
    np.savetxt(path, np.column_stack([time, tank, time, lo]))
    tank_edges, lo_edges = figures.read_ripple(path, 0.9)
    assert np.median(np.diff(tank_edges)) == pytest.approx(1 / 900e6, rel=1e-4)
    # the phase leads by 3 ps of sine, so the edges move by minus that
    assert abs(figures.edge_phasor(tank_edges, 10e6)) == pytest.approx(3e-12, rel=0.03)
    assert abs(figures.edge_phasor(lo_edges, 10e6)) == pytest.approx(3e-12, rel=0.03)

    doubled = tmp_path / "gap.data"
    keep = (time < 50e-9) | (time > 52e-9)
    np.savetxt(doubled, np.column_stack([time[keep], tank[keep], time[keep], lo[keep]]))
    with pytest.raises(FigureError):
        figures.edge_phasor(figures.read_ripple(doubled, 0.9)[0], 10e6)
    np.savetxt(tmp_path / "three.data", np.column_stack([time, tank, time]))
    with pytest.raises(FigureError):
        figures.read_ripple(tmp_path / "three.data", 0.9)


def ripple_file(path, jitter, settle=2e-3):
    step = 5e-12
    time = np.arange(30e-9, 130e-9, step)
    tau = 40e-9
    phase = 2 * math.pi * 900e6 * (time - settle * tau * (np.exp(-time / tau) - np.exp(-30e-9 / tau))
                                   - jitter * np.cos(2 * math.pi * 10e6 * time + 0.7))
    tank = 0.3 * np.sin(phase)
    lo = 0.9 + 0.9 * np.tanh(5 * np.sin(phase - 0.5))
    np.savetxt(path, np.column_stack([time, tank, time, lo]))
    return path


def test_ripple_files_give_the_known_jitter(tmp_path):
    ripple = figures.read_ripple(ripple_file(tmp_path / "ripple.data", 1e-12), 0.9)
    quiet = figures.read_ripple(ripple_file(tmp_path / "quiet.data", 0), 0.9)
    jitter = figures.ripple_jitter(ripple, quiet, 10e6, 1.0)
    assert jitter["tank_s"] == pytest.approx(2e-12, rel=0.03)
    assert jitter["open_s"] == pytest.approx(2e-12, rel=0.03)


def test_report_needs_a_readable_quiet_run(tmp_path):
    ripple = ripple_file(tmp_path / "ripple.data", 1e-12)
    garbled = tmp_path / "garbled.data"
    garbled.write_text("0 0.1 0 0.9\n1e-12 0.2 1e-12 zero\n")
    for quiet in (None, tmp_path / "missing.data", garbled):
        with pytest.raises(FigureError):
            figures.report(measured(), ripple, quiet, phases=(0,))


def test_report_command_fails_on_a_garbled_quiet_run(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(measured()))
    ripple = ripple_file(tmp_path / "ripple.data", 1e-12)
    (tmp_path / "cut.data").write_text("0 0.1 0 0.9\n1e-12 0.2\n")
    result = subprocess.run([sys.executable, "-m", "model.figures", "report", str(path), "--ripple", str(ripple),
                             "--quiet", str(tmp_path / "cut.data")], capture_output=True, text=True, cwd=ROOT,
                            timeout=60)
    assert result.returncode == 1
    assert "figures:" in result.stderr


# MEASURED FIGURES FILE

def test_load_refuses_garbled_figures(tmp_path):
    (tmp_path / "nan.json").write_text('{"fref": NaN}')
    (tmp_path / "text.json").write_text('{"fref": "fifty"}')
    (tmp_path / "cut.json").write_text('{"fref": 5')
    for name in ("nan.json", "text.json", "cut.json", "missing.json"):
        with pytest.raises(FigureError):
            figures.load(tmp_path / name)
    with pytest.raises(FigureError):
        figures.need({"fref": 50e6}, "vmid")


def measured(scale=1.0, other_scale=1.08):
    vmid = 0.846
    levels = [0.45, vmid - 0.05, vmid, vmid + 0.05, 1.25]
    result = {"fref": FREF, "vdd": 1.8, "vmid": vmid, "ripple_hz": 10e6,
              "pump_vctrl": [0.45, 0.85, 1.25], "pump_up_a": [100e-6] * 3, "pump_dn_a": [100e-6] * 3,
              "filter_r": 6.0e3, "filter_c1": 56.8e-12, "filter_c2": 2.4e-12, "detector_delay_s": 230e-12,
              "divider_delay_s": 520e-12, "tune_pole_s": 2e-9, "reset_s": 210e-12,
              "t_vreg_ok_s": 2.5e-6, "psrr_db": 30.0}
    for band, f in bank(scale).items():
        result[f"vmid_{band}"] = f
        result[f"other_vmid_{band}"] = f * other_scale
        result[f"tuning_{band}_vctrl"] = levels
        result[f"tuning_{band}_f"] = [f * (1 + 0.45 * (v - vmid)) for v in levels]
    return result


def test_report_prints_every_figure_once_a_channel_or_hop(tmp_path, monkeypatch):
    # Short runs keep the test quick; these hops settle in under 2.5 us
    hop_time = figures.loop.hop_time
    monkeypatch.setattr(figures.loop, "hop_time", lambda *args, **options: hop_time(*args, cycles=125, **options))
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(measured()))
    lines = figures.report(figures.load(path), phases=(0,))
    names = [name for name, _ in lines]
    assert names.count("bw_mhz") == 5 and names.count("pm_deg") == 5 and names.count("bw3db_mhz") == 5
    assert names.count("kvco_f_pct_v") == 5 and names.count("icp_r_mv") == 5
    assert names.count("hop_us") == 8 and names.count("hop_stale_us") == 8
    values = dict(lines)
    assert values["unserved_channels"] == 0 and values["unserved_first"] == 0
    assert "unserved_channel" not in names
    assert 1.0 < values["bw_mhz"] < 3.5
    # 45 %/V of the band's own frequency at vmid, read at the channel within a band step
    assert all(40 < v < 50 for name, v in lines if name == "kvco_f_pct_v")
    assert values["icp_r_mv"] == pytest.approx(600.0)
    assert values["bw3db_mhz"] > values["bw_mhz"]
    assert 0.2 < values["hop_us"] < 4
    # 8 % stale against 11 % of fine range still locks, but takes longer than a fresh table
    stale = [v for name, v in lines if name == "hop_stale_us"]
    fresh = [v for name, v in lines if name == "hop_us"]
    assert max(stale) > max(fresh)
    assert 8 < values["cold_start_us"] < 20


def test_report_without_the_pump_fails():
    incomplete = measured()
    del incomplete["pump_up_a"]
    with pytest.raises(FigureError):
        figures.report(incomplete, phases=(0,))


def test_stale_table_beyond_the_fine_range_waits_for_a_new_search(tmp_path, monkeypatch):
    hop_time = figures.loop.hop_time
    monkeypatch.setattr(figures.loop, "hop_time", lambda *args, **options: hop_time(*args, cycles=125, **options))
    lines = figures.report(measured(other_scale=1.3), phases=(0,))
    stale = [v for name, v in lines if name == "hop_stale_us"]
    timeout = PARAMS["LOCK_TIMEOUT_CYCLES"] / FREF * 1e6
    assert min(stale) > timeout
    assert max(v for name, v in lines if name == "hop_us") < 4


# SERVED CHANNELS

def lock_at(result, band, n, vlock, gain=0.45):
    """Set a band's tuning curve so that channel n lies on it at vlock."""
    vmid = result["vmid"]
    middle = n * FREF / (1 + gain * (vlock - vmid))
    result[f"tuning_{band}_f"] = [middle * (1 + gain * (v - vmid)) for v in result[f"tuning_{band}_vctrl"]]
    return result


def kept_bands(result):
    return figures.table(figures.bands_at(result, "vmid"), PARAMS, FREF)[1]


def test_every_channel_is_served_on_the_nominal_bank():
    result = measured()
    assert figures.unserved(result, kept_bands(result), FREF) == []


def test_search_fails_only_channel_16_on_a_fast_bank():
    result = measured(1.7)
    outcome = kept_bands(result)
    assert outcome.failed == {16}
    assert figures.unserved(result, outcome, FREF) == [16]


@pytest.mark.parametrize("vlock, missed", [(0.44, [18]), (0.46, []), (1.24, []), (1.26, [18])])
def test_lock_voltage_must_lie_within_the_control_range(vlock, missed):
    result = measured()
    outcome = kept_bands(result)
    assert outcome.bands[18] == 5 and list(outcome.bands.values()).count(5) == 1
    lock_at(result, 5, 18, vlock)
    assert figures.unserved(result, outcome, FREF) == missed


def test_unserved_channels_from_the_search_and_the_range_in_either_order():
    # the search fails the lower channel and the range the higher one
    result = lock_at(measured(1.7), 13, 19, 1.3)
    assert kept_bands(result).bands[19] == 13
    assert figures.unserved(result, kept_bands(result), FREF) == [16, 19]

    # the range fails the lower channel and the search the higher ones
    result = lock_at(measured(0.62), 0, 17, 0.44)
    outcome = kept_bands(result)
    assert outcome.bands[17] == 0 and outcome.failed == {19, 20}
    assert figures.unserved(result, outcome, FREF) == [17, 19, 20]


def test_unserved_needs_the_whole_control_range_of_every_kept_band():
    short = measured()
    short["tuning_5_vctrl"] = [0.5, 0.796, 0.846, 0.896, 1.25]
    missing = measured()
    del missing["tuning_4_f"]
    for result in (short, missing):
        with pytest.raises(FigureError):
            figures.unserved(result, kept_bands(result), FREF)


def fixed_hops(monkeypatch, times):
    """Hop times by channel in place of the loop's settling runs."""
    monkeypatch.setattr(figures, "hop_figures",
                        lambda measured_figures, prefix, bands, *rest: {n: times[n] for n in bands})


@pytest.mark.parametrize("times", [
    {16: 9e-6, 17: 1e-6, 18: 2e-6, 19: 3e-6, 20: 4e-6},
    {16: 1e-6, 17: 4e-6, 18: 3e-6, 19: 2e-6, 20: 9e-6},
])
def test_report_leaves_out_an_unserved_channel_16(monkeypatch, times):
    fixed_hops(monkeypatch, times)
    result = measured(1.7)
    lines = figures.report(result, phases=(0,))
    values = dict(lines)
    assert values["unserved_channels"] == 1 and values["unserved_first"] == 16
    assert [v for name, v in lines if name == "unserved_channel"] == [16]
    names = [name for name, _ in lines]
    assert names.count("bw_mhz") == 4 and names.count("pm_deg") == 4
    assert [v for name, v in lines if name == "band"] == [15, 14, 13, 12]
    expected = [times[n] * 1e6 for n in (17, 18, 19, 20, 19, 18, 17)]
    assert [v for name, v in lines if name == "hop_us"] == pytest.approx(expected)
    assert [v for name, v in lines if name == "hop_stale_us"] == pytest.approx(expected)
    assert names.count("stale_residual_pct") == 4

    # the cold start releases on channel 17 and waits for the slowest served acquisition
    counts = sequence.band_counts({b: f / 1e6 for b, f in figures.bands_at(result, "vmid").items()}, PARAMS)
    start = sequence.cold_start(counts, PARAMS, math.ceil(result["t_vreg_ok_s"] * FREF), channel=17)
    acquire = max(times[n] for n in (17, 18, 19, 20)) - sequence.hop(PARAMS)["release"] / FREF
    assert values["cold_start_us"] == pytest.approx((start["release"] / FREF + acquire) * 1e6)


def test_report_takes_loop_figures_on_served_channels(monkeypatch):
    # real settling on a fast bank, with short runs to keep the test quick
    hop_time = figures.loop.hop_time
    monkeypatch.setattr(figures.loop, "hop_time", lambda *args, **options: hop_time(*args, cycles=125, **options))
    lines = figures.report(measured(1.7), phases=(0,))
    names = [name for name, _ in lines]
    assert dict(lines)["unserved_channels"] == 1
    assert names.count("hop_us") == 7 and names.count("hop_stale_us") == 7
    assert all(0.2 < v < 4 for name, v in lines if name == "hop_us")
    assert 8 < dict(lines)["cold_start_us"] < 20


def test_report_fails_with_no_channel_served(monkeypatch):
    fixed_hops(monkeypatch, dict.fromkeys(sequence.CHANNELS, 1e-6))
    result = measured()
    for band in range(16):
        result[f"tuning_{band}_f"] = [2 * f for f in result[f"tuning_{band}_f"]]
    with pytest.raises(FigureError, match="no channel is served"):
        figures.report(result, phases=(0,))


def test_report_fails_the_ripple_figure_with_channel_18_unserved(tmp_path, monkeypatch):
    fixed_hops(monkeypatch, dict.fromkeys(sequence.CHANNELS, 1e-6))
    ripple = ripple_file(tmp_path / "ripple.data", 1e-12)
    quiet = ripple_file(tmp_path / "quiet.data", 0)
    with pytest.raises(FigureError, match="channel 18"):
        figures.report(lock_at(measured(), 5, 18, 1.3), ripple, quiet, phases=(0,))
    lines = figures.report(measured(), ripple, quiet, phases=(0,))
    assert dict(lines)["ripple_jitter_ps"] > 0


def test_report_command_prints_the_unserved_channels(tmp_path, monkeypatch, capsys):
    fixed_hops(monkeypatch, dict.fromkeys(sequence.CHANNELS, 1e-6))
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(lock_at(measured(1.7), 13, 19, 1.3)))
    assert figures.main(["report", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:4] == ["unserved_channels = 2", "unserved_first = 16", "unserved_channel = 16",
                         "unserved_channel = 19"]


# CHANNELS SIDE BY SIDE

def test_side_by_side_keeps_order_and_closures():
    offset = 7
    assert figures.side_by_side(lambda n: n * n + offset, [3, 1, 2]) == [16, 8, 11]
    assert figures.side_by_side(lambda n: -n, [5]) == [-5]


def test_side_by_side_passes_errors_on():
    def broken(n):
        if n == 2:
            raise ValueError("channel 2")
        return n

    with pytest.raises(ValueError, match="channel 2"):
        figures.side_by_side(broken, [1, 2, 3])


def test_cpu_seconds_counts_the_workers():
    before = figures.cpu_seconds()
    figures.side_by_side(lambda n: sum(k * k for k in range(n)), [2_000_000, 2_000_000])
    assert figures.cpu_seconds() - before > 0.05
