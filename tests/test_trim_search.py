import numpy as np
import pytest

from model import sequence, trim_search
from model.edges import WaveformError

ROOT = sequence.Path(__file__).resolve().parents[1]
PARAMS = sequence.read_params(ROOT / "rtl" / "pll_control_params.svh")
VDD = 1.8
DT = 20e-12
PERIOD = 250   # samples of 20 ps, a 200 MHz reference
DELAY = 20     # samples from an edge to the logic's outputs
SETTLE = 500   # samples from a code change to amp_ok
FIRST = 29     # edge of the first trim code, one after the edge that lowers fast_start


def edge(index):
    return PERIOD // 2 + PERIOD * index


def held(length, changes, start):
    """A piecewise constant array that takes each (sample, value) of changes from its sample on."""
    wave = np.full(length, start, dtype=float)
    for sample, value in changes:
        wave[sample:] = value
    return wave


def run(codes, failing, kept, lowest, edges=FIRST + 76, search=True):
    """The vectors of a trim bench run: codes of the four steps, failing code after each decision, the kept
    code, and amp_ok high from code lowest upward. The tank's peak is 0.1 V plus 20 mV a code and its
    frequency 1 GHz plus 10 MHz a code, so every code has its own."""
    step = PARAMS["TRIM_STEP_CYCLES"]
    length = edge(edges) + PERIOD // 2
    index = np.arange(length)
    time = index * DT
    waves = {}
    waves["clk_ref"] = np.where((index >= PERIOD // 2) & ((index - PERIOD // 2) % PERIOD < PERIOD // 2), VDD, 0.0)
    waves["fast_start"] = VDD * held(length, [(edge(3) + DELAY, 1), (edge(FIRST - 1) + DELAY, 0)], 0)
    trim = held(length, [(edge(FIRST + k * step) + DELAY, code) for k, code in enumerate(list(codes) + [kept])], 15)
    failed = held(length, [(edge(FIRST + (k + 1) * step) + DELAY, code) for k, code in enumerate(failing)], 0)
    band = held(length, [(edge(FIRST + 4 * step + 3) + DELAY, 7)] if search else [], 8)
    for names, code in ((trim_search.TRIM, trim), (trim_search.BAND, band), (trim_search.FAILING, failed)):
        for bit, name in zip((3, 2, 1, 0), names):
            waves[name] = VDD * ((code.astype(int) >> bit) & 1)
    late = np.concatenate((np.full(SETTLE, 15.0), trim[:-SETTLE]))
    waves["amp_ok"] = VDD * (late >= lowest)
    waves["tank"] = (0.1 + 0.02 * trim) * np.sin(2 * np.pi * np.cumsum((1e9 + 10e6 * trim) * DT))
    waves["fixgate"] = np.full(length, 0.68)
    waves["ifix"] = np.full(length, 0.6805)
    return time, waves


def steps(time, waves):
    return trim_search.trim_steps(time, waves, VDD, PARAMS)


# STOP EDGE

def test_search_edge_follows_the_step_lengths():
    # 25 cycles of fast_start, the bypass edge, 4 steps of 16, then pick, scan and the first band step
    assert trim_search.search_edge(PARAMS) == 25 + 1 + 64 + 1 + 1 + 1
    assert trim_search.search_edge(dict(PARAMS, TRIM_STEP_CYCLES=8)) == 25 + 1 + 32 + 3


def test_stop_edge_ends_after_the_kept_codes_window():
    # the decision at 25 + 1 + 64, then 6 cycles of settling and 4 of window
    assert trim_search.stop_edge(PARAMS) == 25 + 1 + 64 + 6 + 4 + 1
    assert trim_search.stop_edge(PARAMS, 8) == 25 + 1 + 64 + 6 + 8 + 1


# CODES FROM BIT LEVELS

def test_code_is_read_most_significant_bit_first():
    time = np.array([0.0, 1e-9])
    waves = {name: np.full(2, VDD * level) for name, level in zip(trim_search.TRIM, (1, 0, 1, 1))}
    assert trim_search.code_at(time, waves, trim_search.TRIM, 0.5e-9, VDD) == 11
    assert trim_search.code_at(time, waves, trim_search.TRIM[::-1], 0.5e-9, VDD) == 13


def test_code_fails_on_a_bit_between_levels_or_missing():
    time = np.array([0.0, 1e-9])
    waves = {name: np.full(2, VDD) for name in trim_search.TRIM}
    waves["trim1"] = np.array([0.0, VDD])
    with pytest.raises(WaveformError, match="trim1 is 0.900 V"):
        trim_search.code_at(time, waves, trim_search.TRIM, 0.5e-9, VDD)
    del waves["trim1"]
    with pytest.raises(WaveformError, match="no vector trim1"):
        trim_search.code_at(time, waves, trim_search.TRIM, 0.5e-9, VDD)


# SEARCH

def test_every_code_passing_keeps_code_1():
    figures = steps(*run([8, 4, 2, 1], [0, 0, 0, 0], kept=1, lowest=1))
    assert [figures[f"step{k}_code"] for k in range(1, 5)] == [8, 4, 2, 1]
    assert [figures[f"step{k}_amp_ok"] for k in range(1, 5)] == [1, 1, 1, 1]
    assert figures["lowest_code"] == 1
    assert figures["kept_code"] == 1
    assert figures["amp_kept_v"] == pytest.approx(0.12, abs=1e-3)
    assert figures["f_kept_hz"] == pytest.approx(1.01e9, rel=1e-3)
    assert figures["step1_amp_v"] == pytest.approx(0.26, abs=1e-3)
    assert figures["fixgate_v"] == pytest.approx(0.68)
    assert figures["fixgate_offset_v"] == pytest.approx(-0.5e-3)
    # amp_ok never moves, so it holds from each step's first edge to its sample, 14 cycles
    assert figures["amp_ok_steady_s"] == pytest.approx(14 * PERIOD * DT, abs=2 * DT)


def test_a_failing_last_step_keeps_the_code_of_an_earlier_step():
    figures = steps(*run([8, 4, 6, 5], [0, 4, 4, 5], kept=6, lowest=6))
    assert [figures[f"step{k}_code"] for k in range(1, 5)] == [8, 4, 6, 5]
    assert [figures[f"step{k}_amp_ok"] for k in range(1, 5)] == [1, 0, 1, 0]
    assert figures["lowest_code"] == 6
    assert figures["kept_code"] == 6
    # the kept code's own tank after the decision, not the last step's code 5
    assert figures["f_kept_hz"] == pytest.approx(1.06e9, rel=1e-3)
    assert figures["amp_kept_v"] == pytest.approx(0.22, abs=1e-3)
    # amp_ok turns 10.4 ns into steps 2 to 4
    assert figures["amp_ok_steady_s"] == pytest.approx((14 * PERIOD - DELAY - SETTLE) * DT, abs=2 * DT)


def test_codes_from_the_top_keep_15():
    figures = steps(*run([8, 12, 14, 15], [8, 12, 14, 14], kept=15, lowest=15))
    assert [figures[f"step{k}_amp_ok"] for k in range(1, 5)] == [0, 0, 0, 1]
    assert figures["lowest_code"] == 15


def test_a_kept_code_that_no_step_ran_is_measured_after_the_decision():
    # the headroom keeps 15 after four passing steps
    figures = steps(*run([8, 4, 2, 1], [0, 0, 0, 0], kept=15, lowest=1))
    assert figures["lowest_code"] == 1
    assert figures["kept_code"] == 15
    assert figures["amp_kept_v"] == pytest.approx(0.40, abs=1e-3)
    assert figures["f_kept_hz"] == pytest.approx(1.15e9, rel=1e-3)


def test_a_run_that_ends_before_the_kept_window_fails():
    with pytest.raises(WaveformError, match="ends before the kept code's window"):
        steps(*run([8, 4, 2, 1], [0, 0, 0, 0], kept=15, lowest=1, edges=FIRST + 70))


def test_a_trim_that_moves_in_the_kept_window_fails():
    time, waves = run([8, 4, 2, 1], [0, 0, 0, 0], kept=15, lowest=1)
    waves["trim3"][edge(FIRST + 66):] = 0.0
    with pytest.raises(WaveformError, match="leaves the kept code 15"):
        steps(time, waves)


def test_no_passing_code_fails():
    with pytest.raises(WaveformError, match="no code gives amp_ok"):
        steps(*run([8, 12, 14, 15], [8, 12, 14, 15], kept=15, lowest=16, search=False))


# MISSING OR GARBLED RUNS

def test_a_run_that_ends_early_fails():
    with pytest.raises(WaveformError, match="holds 3 of the 4 trim decisions"):
        steps(*run([8, 4, 2, 1], [0, 0, 0, 0], kept=1, lowest=1, edges=FIRST + 60))


def test_a_search_that_never_starts_fails():
    with pytest.raises(WaveformError, match="band search does not start"):
        steps(*run([8, 4, 2, 1], [0, 0, 0, 0], kept=1, lowest=1, search=False))


def test_fast_start_that_never_falls_fails():
    time, waves = run([8, 4, 2, 1], [0, 0, 0, 0], kept=1, lowest=1)
    waves["fast_start"][edge(3) + DELAY:] = VDD
    with pytest.raises(WaveformError, match="fast_start never falls"):
        steps(time, waves)


def test_amp_ok_between_levels_at_a_sample_fails():
    time, waves = run([8, 4, 2, 1], [0, 0, 0, 0], kept=1, lowest=1)
    sample = edge(FIRST + 2 * PARAMS["TRIM_STEP_CYCLES"] - PARAMS["SYNC_STAGES"])
    waves["amp_ok"][sample - 10:sample + 10] = 0.5 * VDD
    with pytest.raises(WaveformError, match="amp_ok is 0.900 V at the sample of step 2"):
        steps(time, waves)


def test_amp_ok_against_the_logic_fails():
    time, waves = run([8, 4, 6, 5], [0, 4, 4, 5], kept=6, lowest=6)
    waves["amp_ok"][:] = VDD
    with pytest.raises(WaveformError, match="step 2 at code 4: amp_ok is 1"):
        steps(time, waves)


def test_a_failing_code_of_neither_kind_fails():
    with pytest.raises(WaveformError, match="step 2 at code 4: failing code 0 then 3"):
        steps(*run([8, 4, 6, 5], [0, 3, 3, 5], kept=6, lowest=6))


def test_a_missing_vector_fails():
    time, waves = run([8, 4, 2, 1], [0, 0, 0, 0], kept=1, lowest=1)
    del waves["fixgate"]
    with pytest.raises(WaveformError, match="no vector fixgate"):
        steps(time, waves)


# COMMAND LINE

def write_wrdata(path, time, waves):
    data = np.column_stack([column for name in trim_search.COLUMNS for column in (time, waves[name])])
    np.savetxt(path, data[::5], fmt="%.9e")
    return path


def test_command_prints_figures(tmp_path, capsys):
    path = write_wrdata(tmp_path / "trim.data", *run([8, 4, 6, 5], [0, 4, 4, 5], kept=6, lowest=6))
    params = ROOT / "rtl" / "pll_control_params.svh"
    assert trim_search.main(["steps", str(path), "--params", str(params), "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "kept_code = 6\n" in printed
    assert "step2_amp_ok = 0\n" in printed


def test_command_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "trim.data"
    path.write_text("1e-9 0.0 2e-9\n")
    params = ROOT / "rtl" / "pll_control_params.svh"
    assert trim_search.main(["steps", str(path), "--params", str(params), "--vdd", str(VDD)]) == 1
    assert "trim_search:" in capsys.readouterr().err
