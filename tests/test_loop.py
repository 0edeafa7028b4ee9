import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model.loop import (LoopParams, TimeLoop, agreement_pct, band_residual, band_tuning, bandwidth_3db,
                        closed_loop, crossover, hop_time, linear_step_response, linear_tuning, open_loop,
                        read_band_table, run, settle_time, static_phase_deg, step_response, worst_hop_time)

CASES = Path(__file__).resolve().parent / "cases"
FREF = 50e6


def today(**changes):
    p = LoopParams(fref=FREF, n=20, kvco=430e6, icp_up=100e-6, icp_dn=100e-6, r=6.0e3, c1=56.8e-12,
                   c2=2.4e-12, delay=300e-12, tune_pole=2e-9, reset=200e-12)
    return replace(p, **changes)


def textbook(**changes):
    # C2 = 0, no delay and no tune pole, with the crossover near a thousandth of the reference
    p = LoopParams(fref=FREF, n=20, kvco=430e6, icp_up=100e-6, icp_dn=100e-6, r=150.0, c1=60e-9, c2=0.0)
    return replace(p, **changes)


def textbook_crossover(p):
    k = p.icp_up * p.kvco / p.n
    square = ((k * p.r) ** 2 + math.sqrt((k * p.r) ** 4 + 4 * (k / p.c1) ** 2)) / 2
    wc = math.sqrt(square)
    return wc / (2 * math.pi), math.degrees(math.atan(wc * p.r * p.c1))


# OPEN LOOP AGAINST THE TEXTBOOK LOOP

def test_crossover_and_margin_match_textbook():
    p = textbook()
    fc, pm = crossover(p)
    fc_book, pm_book = textbook_crossover(p)
    assert fc == pytest.approx(fc_book, rel=0.01)
    assert pm == pytest.approx(pm_book, abs=0.5)


def test_crossover_follows_pump_current_gain_and_ratio():
    base, _ = crossover(textbook())
    for changed in (textbook(icp_up=200e-6, icp_dn=200e-6), textbook(kvco=860e6), textbook(n=10)):
        fc, _ = crossover(changed)
        assert fc == pytest.approx(textbook_crossover(changed)[0], rel=0.01)
        assert 1.8 < fc / base < 2.05

    fc_today, _ = crossover(today())
    doubled, _ = crossover(today(icp_up=200e-6, icp_dn=200e-6))
    assert doubled == pytest.approx(crossover(today(kvco=860e6))[0], rel=1e-9)
    assert 1.6 < doubled / fc_today < 2.0


def test_delay_of_whole_cycles_is_a_sample_delay():
    p = today()
    f = np.array([0.3e6, 2e6, 9e6])
    late = open_loop(replace(p, delay=p.delay + 2 / FREF), f)
    assert np.allclose(late, open_loop(p, f) * np.exp(-2j * 2 * math.pi * f / FREF), rtol=1e-9)


def test_delay_within_a_cycle_costs_less_than_a_continuous_delay():
    # The kick through R reaches the next sample whether it lands early or late in the cycle
    fc, pm = crossover(today(delay=0.0))
    _, pm_late = crossover(today(delay=1e-9))
    continuous = 360 * fc * 1e-9
    assert 0.3 * continuous < pm - pm_late < continuous


def test_open_loop_is_type_two_in_band():
    p = today()
    gain = open_loop(p, 1e3)
    assert abs(gain.imag) < 0.1 * abs(gain.real) and gain.real < 0
    assert abs(open_loop(p, 2e3)) == pytest.approx(abs(gain) / 4, rel=0.02)


def test_bandwidth_3db_above_crossover():
    p = today()
    fc, _ = crossover(p)
    f3 = bandwidth_3db(p)
    gain = open_loop(p, f3)
    assert abs(gain / (1 + gain)) == pytest.approx(math.sqrt(0.5), rel=1e-6)
    assert 1.2 < f3 / fc < 1.8


# NOISE TRANSFERS

def test_noise_transfers_in_band_and_out_of_band():
    p = today(icp_up=90e-6)
    fc, _ = crossover(p)
    low, high = fc / 300, 0.45 * FREF
    transfers = closed_loop(p, np.array([low, high]), kvreg=150e6)

    assert abs(transfers["reference"][0]) == pytest.approx(p.n, rel=0.01)
    assert abs(transfers["reference"][1]) < 0.1 * p.n
    assert abs(transfers["oscillator"][0]) < 1e-3
    assert abs(transfers["oscillator"][1]) == pytest.approx(1.0, abs=0.1)
    # In band the loop cancels the noise current with the weaker pump side
    assert abs(transfers["pump"][0]) == pytest.approx(2 * math.pi * p.n / 90e-6, rel=0.01)
    # In band the loop turns a voltage into the current that charges the capacitors
    w = 2 * math.pi * low
    assert abs(transfers["resistor"][0]) == pytest.approx(2 * math.pi * p.n * w * p.c1 / 90e-6, rel=0.02)
    assert abs(transfers["vreg"][0]) == pytest.approx(
        2 * math.pi * 150e6 * w * p.n * (p.c1 + p.c2) / (90e-6 * p.kvco), rel=0.02)
    assert abs(transfers["vreg"][1]) == pytest.approx(150e6 / high, rel=0.1)
    assert "vreg" not in closed_loop(p, low)


# TIME LOOP AGAINST THE TEXTBOOK STEP RESPONSE

def test_phase_step_matches_second_order_response():
    # omega_n near 2 pi 100 kHz and zeta near 0.7
    k = 100e-6 * 430e6 / 20
    wn = 2 * math.pi * 100e3
    c1 = k / wn ** 2
    r = 2 * 0.7 / math.sqrt(k * c1)
    p = textbook(r=r, c1=c1)
    zeta = r / 2 * math.sqrt(k * c1)
    wd = wn * math.sqrt(1 - zeta ** 2)

    step = 10.0
    response = step_response(p, 400, step)
    t = np.arange(400) / FREF
    book = step * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    assert np.max(np.abs(response - book)) < 0.025 * step
    assert np.min(response) == pytest.approx(np.min(book), abs=0.02 * step)


def test_time_loop_follows_behavioural_ngspice_loop():
    # The deck's oscillator runs at 980 MHz at vmid (0.846 V) with 250 MHz/V
    data = np.loadtxt(CASES / "behavioural_step.txt")
    assert data.shape == (150, 2) and np.array_equal(data[:, 0], np.arange(1, 151))
    measured = data[:, 1] * 1e-12 * FREF * 360
    locked = np.mean(measured[-20:])

    p = LoopParams(fref=FREF, n=20, kvco=250e6, icp_up=100e-6, icp_dn=100e-6, r=9.4e3, c1=47e-12,
                   c2=1.6e-12, delay=47e-12, reset=220e-12)
    tuning = linear_tuning(p, 0.846, f0=980e6)
    model = step_response(p, 150, measured[0] - locked, tuning=tuning, vctrl=0.846)
    assert np.max(measured) - locked > 25.0
    assert agreement_pct(model, measured, 40.0, offset_deg=locked) < 1.0


def test_time_loop_matches_sampled_linear_loop():
    p = today(reset=0.0)
    for delay in (0.0, 300e-12, 5e-9):
        q = replace(p, delay=delay)
        assert np.max(np.abs(step_response(q, 60, 1.0) - linear_step_response(q, 60, 1.0))) < 1e-3


def test_phase_step_correction_sign():
    p = today()
    for step in (20.0, -20.0):
        loop = TimeLoop(p, linear_tuning(p, 0.9), phase_deg=step)
        first = loop.step()
        second = loop.step()
        assert math.copysign(1, first["phase_deg"]) == math.copysign(1, step)
        assert abs(second["phase_deg"]) < abs(first["phase_deg"]) - 2.0
        if step > 0:
            assert first["up_s"] > first["dn_s"] + 0.8 * step / 360 / FREF and first["ppm"] > 0
        else:
            assert first["dn_s"] > first["up_s"] + 0.8 * -step / 360 / FREF and first["ppm"] < 0


def test_frequency_offset_is_pulled_in():
    p = today()
    for ppm in (2000.0, -2000.0):
        response = step_response(p, 150, 0.0, freq_offset_ppm=ppm)
        # A fast LO makes the divider edge early, so the error starts negative
        assert math.copysign(1, response[3]) == -math.copysign(1, ppm)
        assert abs(response[-1]) < 0.05


def test_unequal_currents_in_both_orders():
    strong_up = today(icp_up=110e-6, icp_dn=90e-6)
    strong_dn = today(icp_up=90e-6, icp_dn=110e-6)
    assert static_phase_deg(strong_up) == pytest.approx(-20e-6 * 200e-12 / 90e-6 * FREF * 360)
    assert static_phase_deg(strong_dn) == pytest.approx(20e-6 * 200e-12 / 90e-6 * FREF * 360)

    for p in (strong_up, strong_dn):
        loop = TimeLoop(p, linear_tuning(p, 0.9), phase_deg=2.0)
        records = run(loop, 150)
        assert np.mean(records["phase_deg"][-20:]) == pytest.approx(static_phase_deg(p), abs=0.01)
        # Small-signal gain is the weaker side in both orders
        assert crossover(p)[0] == pytest.approx(crossover(today(icp_up=90e-6, icp_dn=90e-6))[0], rel=1e-9)


def test_large_steps_use_their_own_pump_side():
    strong_up = today(icp_up=110e-6, icp_dn=90e-6)
    strong_dn = today(icp_up=90e-6, icp_dn=110e-6)
    # A lagging divider is corrected by up, a leading one by down
    assert step_response(strong_up, 2, 30.0)[1] < step_response(strong_dn, 2, 30.0)[1]
    assert step_response(strong_dn, 2, -30.0)[1] > step_response(strong_up, 2, -30.0)[1]


def test_preset_holds_the_filter_and_release_locks():
    p = today()
    tuning = linear_tuning(p, 0.85, p.n * FREF * 1.01)
    loop = TimeLoop(p, tuning, vctrl=0.85)
    loop.preset(0.85)
    held = run(loop, 5)
    assert np.all(held["vctrl"] == 0.85) and np.all(held["up_s"] == 0) and np.all(held["dn_s"] == 0)
    assert np.all(np.abs(held["ppm"] - 1e4) < 1.0)
    loop.release()
    after = run(loop, 200)
    assert after["vctrl"][-1] == pytest.approx(0.85 - 0.01 * p.n * FREF / p.kvco, abs=1e-4)
    assert np.all(after["count"][-50:] == 1)


@pytest.mark.parametrize("at, slips", [(None, False), (-1e-12, False), (0.0, True)])
def test_release_against_a_lagging_divider(at, slips):
    # A release just after the reference edge lets the divider edge 10 degrees later reach the detector first
    p = today()
    loop = TimeLoop(p, linear_tuning(p, 0.85), vctrl=0.85, phase_deg=10.0)
    loop.preset(0.85)
    loop.release(at=at)
    records = run(loop, 80)
    if slips:
        assert records["up_s"][0] == 0 and records["dn_s"][0] > 0.4 / FREF
        assert records["count"].min() == 0 and records["count"].sum() == 79
    else:
        # up for the 10 degrees, both for the reset width
        assert records["dn_s"][0] == pytest.approx(p.reset)
        assert records["up_s"][0] == pytest.approx(p.reset + 10.0 / 360 / FREF, rel=0.02)
        assert np.all(records["count"] == 1)
    assert abs(records["phase_deg"][-1]) < 1.0


def test_release_is_cleared_by_a_new_preset():
    p = today()
    loop = TimeLoop(p, linear_tuning(p, 0.85), vctrl=0.85, phase_deg=10.0)
    loop.preset(0.85)
    loop.release(at=0.5 / FREF)
    loop.preset(0.85)
    held = run(loop, 3)
    assert np.all(held["up_s"] == 0) and np.all(held["dn_s"] == 0)


def test_charge_on_c1_pulls_vctrl():
    p = today()
    loop = TimeLoop(p, linear_tuning(p, 0.9), vctrl=0.9, v_c1=0.85)
    first = loop.step()
    assert 0.85 < first["vctrl"] < 0.9 and first["v_c1"] > 0.85 and first["ppm"] < 0
    with pytest.raises(ValueError):
        TimeLoop(textbook(), linear_tuning(textbook(), 0.9), vctrl=0.9, v_c1=0.85)


def test_divider_counts_at_band_measurement_speed():
    p = today()
    loop = TimeLoop(p, lambda v: 1.8e9 + 0 * v, vctrl=0.85)
    loop.preset(0.85)
    assert sum(loop.step()["count"] for _ in range(32)) == pytest.approx(32 * 1.8e9 / (p.n * FREF), abs=1)


# SETTLING AND HOPS

def test_settle_time_known_answer():
    times = np.arange(6.0)
    assert settle_time(times, [30, 6, 4, -4, 1, 0], [0] * 6) == 2.0
    assert settle_time(times, [0] * 6, [500, 60, 40, -40, 1, 0]) == 2.0
    assert settle_time(times, [0] * 6, [0, 0, 0, 0, 0, 60]) == math.inf
    assert settle_time(times, [0, 0, 0, np.nan, 0, 0], [0] * 6) == 4.0
    with pytest.raises(ValueError):
        settle_time(times, [0] * 5, [0] * 6)


def test_hop_grows_with_residual_and_fails_beyond_the_tuning_range():
    p = today()
    small = hop_time(p, 0.01, 0.85)
    large = hop_time(p, 0.07, 0.85)
    assert 0.1e-6 < small < large < 6e-6

    table = {0: (np.array([0.45, 1.25]), np.array([0.85e9, 1.15e9]))}
    assert hop_time(p, 0.2, 0.85, tuning=band_tuning(table, 0)) == math.inf


def test_hop_on_a_band_curve_as_it_is():
    p = today()
    table = {0: (np.array([0.45, 0.85, 1.25]), np.array([0.85e9, 1.01e9, 1.15e9]))}
    curve = band_tuning(table, 0)
    short = {"cycles": 150}
    assert hop_time(p, None, 0.85, tuning=curve, **short) == pytest.approx(
        hop_time(p, 0.01, 0.85, tuning=curve, **short))
    with pytest.raises(ValueError):
        hop_time(p, None, 0.85)
    with pytest.raises(ValueError):
        hop_time(p, 0.01, 0.85, cycles=20, hold=20)
    assert worst_hop_time(p, None, 0.85, tuning=curve, phases=(0.0,), **short) == hop_time(
        p, None, 0.85, tuning=curve, **short)


# COMPARISON WITH THE TRANSISTOR RUN

def test_agreement_known_answer_in_both_orders():
    assert agreement_pct([10, 5, 0], [10, 4, 1.5], 10) == pytest.approx(15.0)
    assert agreement_pct([10, 4, 1.5], [10, 5, 0], -10) == pytest.approx(15.0)
    assert agreement_pct([10, 5, 0], [10.8, 4.8, 2.3], 10, offset_deg=0.8) == pytest.approx(15.0)


@pytest.mark.parametrize("model, measured, step", [
    ([1, 2], [1, 2, 3], 10),
    ([1, np.nan], [1, 2], 10),
    ([], [], 10),
    ([1, 2], [1, 2], 0),
    ([1, 2], [1, 2], np.nan),
    ([[1, 2]], [[1, 2]], 10),
])
def test_agreement_refuses_garbled_input(model, measured, step):
    with pytest.raises(ValueError):
        agreement_pct(model, measured, step)


# BAND TABLE

def write_table(path, rows):
    path.write_text("band,vctrl_v,f_mhz\n" + "".join(f"{b},{v},{f}\n" for b, v, f in rows))
    return path


def synthetic_rows(order):
    rows = []
    for band, f0 in zip((3, 2, 1, 0), (900.0, 950.0, 1010.0, 1060.0)):
        for v in (0.45, 0.85, 1.25):
            rows.append((band, v, f0 * (1 + 0.4 * (v - 0.85))))
    return rows if order else rows[::-1]


@pytest.mark.parametrize("order", [True, False])
def test_band_residual_known_answer(tmp_path, order):
    table = read_band_table(write_table(tmp_path / "bands.csv", synthetic_rows(order)))
    result = band_residual(table, 20, 0.85)
    assert result["band"] == 1
    assert result["residual"] == pytest.approx(0.01)
    assert result["step"] == pytest.approx(0.06)
    # One count is 16 fref / 32, which is 2.5 % at 1000 MHz
    assert result["resolution"] == pytest.approx(0.025)
    assert result["worst"] == pytest.approx(0.03 + 0.025)
    assert band_tuning(table, 1)(1.25) == pytest.approx(1010e6 * 1.16)

    # Below every band the nearest band's own miss counts
    beyond = band_residual(table, 16, 0.85)
    assert beyond["band"] == 3 and beyond["worst"] == pytest.approx(100 / 800 + 1 / 32)


@pytest.mark.parametrize("corner, vdd", [("tt", 1.8), ("slow", 1.71), ("fast", 1.89)])
def test_osc_bench_tables_cover_every_channel(corner, vdd):
    table = read_band_table(CASES / f"band_table_{corner}.csv")
    assert sorted(table) == list(range(16))
    bands = [band_residual(table, n, 0.47 * vdd)["band"] for n in range(16, 21)]
    # A higher code is lower in frequency
    assert bands == sorted(bands, reverse=True)
    for n in range(16, 21):
        result = band_residual(table, n, 0.47 * vdd)
        assert abs(result["residual"]) <= result["worst"] < 0.11


def test_band_table_refuses_garbled_files(tmp_path):
    bad = tmp_path / "bad.csv"
    bad.write_text("band,vctrl_v\n1,0.85\n")
    with pytest.raises(ValueError):
        read_band_table(bad)
    bad.write_text("band,vctrl_v,f_mhz\n1,0.85,abc\n1,0.9,1000\n")
    with pytest.raises(ValueError):
        read_band_table(bad)
    bad.write_text("band,vctrl_v,f_mhz\n1,0.85,1000\n")
    with pytest.raises(ValueError):
        read_band_table(bad)
    with pytest.raises(OSError):
        read_band_table(tmp_path / "missing.csv")


# GARBLED PARAMETERS

@pytest.mark.parametrize("change", [
    {"c1": -56.8e-12}, {"c2": -1e-12}, {"kvco": math.nan}, {"n": 0}, {"r": math.inf},
    {"icp_dn": 0.0}, {"delay": -1e-12}, {"fref": "50e6"}, {"tune_pole": None},
])
def test_garbled_parameters_raise(change):
    with pytest.raises(ValueError):
        today(**change)


def test_missing_parameter_raises():
    with pytest.raises(TypeError):
        LoopParams(fref=FREF, n=20, kvco=430e6, icp_up=100e-6, icp_dn=100e-6, r=6.0e3, c1=56.8e-12)
    with pytest.raises(ValueError):
        TimeLoop(today(delay=10e-9), linear_tuning(today(), 0.9))


def test_garbled_tuning_raises():
    p = today()
    loop = TimeLoop(p, lambda v: np.where(np.asarray(v) > 0.95, np.nan, 1e9 + 430e6 * (np.asarray(v) - 0.9)),
                    vctrl=0.9, phase_deg=60.0)
    with pytest.raises(ValueError):
        loop.step()
    with pytest.raises(ValueError):
        step_response(p, 10, 10.0, tuning=lambda v: 0 * np.asarray(v) + 2e9)
    with pytest.raises(ValueError):
        open_loop(p, [1e6, -1e6])
