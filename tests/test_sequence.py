from pathlib import Path

import pytest

from model import sequence

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARAMS_FILE = ROOT / "rtl" / "pll_control_params.svh"


@pytest.fixture
def params():
    return sequence.read_params(PARAMS_FILE)


# READING THE STEP LENGTHS

def test_reads_the_rtl_step_lengths(params):
    assert params["FAST_START_CYCLES"] == 25
    assert params["VREG_TIMEOUT_CYCLES"] == 200
    assert params["IB_OSC_SETTLE_CYCLES"] == 64
    assert params["BAND_COUNT_CYCLES"] == 32
    assert params["LOCK_TIMEOUT_CYCLES"] == 300
    assert set(sequence.REQUIRED) <= set(params)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        sequence.read_params(CASES / "no_such_params.svh")


def test_garbled_line_fails():
    with pytest.raises(ValueError, match=r"params_garbled.svh:4"):
        sequence.read_params(CASES / "params_garbled.svh")


def test_missing_name_fails():
    with pytest.raises(ValueError, match="LOCK_TIMEOUT_CYCLES"):
        sequence.read_params(CASES / "params_short.svh")


def test_name_given_twice_fails(tmp_path):
    text = PARAMS_FILE.read_text() + "localparam int PRESET_CYCLES = 6;\n"
    path = tmp_path / "twice.svh"
    path.write_text(text)
    with pytest.raises(ValueError, match="twice"):
        sequence.read_params(path)


# BAND SEARCH

def test_counts_of_the_channels(params):
    assert [sequence.target_count(n, params) for n in sequence.CHANNELS] == [32, 34, 36, 38, 40]
    assert sequence.band_counts({0: 1000.0, 1: 800.0, 2: 812.6}, params) == {0: 40, 1: 32, 2: 33}


def test_search_shares_its_counts(params):
    counts = {band: 60 - 2 * band for band in range(16)}
    result = sequence.search(counts, params)
    assert result.bands == {16: 14, 17: 13, 18: 12, 19: 11, 20: 10}
    assert result.visits == [7, 11, 13, 14, 15, 12, 9, 10]
    assert result.failed == set()
    assert result.cycles == 5 * 3 + 8 * 41 + 1


@pytest.mark.parametrize("upper_count, lower_count, nearest", [(35, 30, 11), (33, 29, 10)])
def test_search_keeps_the_nearer_band(params, upper_count, lower_count, nearest):
    counts = {band: 60 - 2 * band for band in range(16)}
    counts[10], counts[11] = upper_count, lower_count
    for band in range(12, 16):
        counts[band] = lower_count - band
    assert sequence.search(counts, params, channels=(16,)).bands[16] == nearest


# FINE_RANGE_PER_64 of 4 keeps a count within 2 of 40 and of 32
@pytest.mark.parametrize("top, failed", [(39, False), (38, False), (37, True), (36, True), (30, True)])
def test_end_band_short_of_the_target(params, top, failed):
    counts = {band: top - band for band in range(16)}
    result = sequence.search(counts, {**params, "FINE_RANGE_PER_64": 4}, channels=(20,))
    assert result.bands[20] == 0
    assert (20 in result.failed) == failed


def test_bottom_end_band(params):
    counts = {band: 80 - band for band in range(16)}
    assert sequence.search(counts, params, channels=(16,)).bands[16] == 15
    assert 16 in sequence.search(counts, params, channels=(16,)).failed
    counts = {band: 49 - band for band in range(16)}
    assert sequence.search(counts, params, channels=(16,)).failed == set()
    counts = {band: 50 - band for band in range(16)}
    assert sequence.search(counts, params, channels=(16,)).failed == {16}


# CYCLES

def test_cold_start_cycles(params):
    counts = {band: 60 - 2 * band for band in range(16)}
    result = sequence.cold_start(counts, params, vreg_ok_cycle=140, channel=18)
    # seen at 143 through the synchroniser, then 64 cycles of settling
    assert result["fast_start_end"] == 207
    assert result["trim_start"] == 208
    assert result["search_start"] == 208 + 64 + 1
    # preset falls on the falling edge after the sequencer's edge
    assert result["release"] == 208 + 64 + 1 + 344 + 1 + 5 - 1 + 0.5
    assert result["bands"][18] == 12


@pytest.mark.parametrize("vreg_ok_cycle, fast_end", [(0, 25), (6, 25), (21, 25), (22, 89), (30, 97)])
def test_fast_start_never_ends_before_its_minimum(params, vreg_ok_cycle, fast_end):
    counts = {band: 60 - 2 * band for band in range(16)}
    result = sequence.cold_start(counts, params, vreg_ok_cycle=vreg_ok_cycle)
    assert result["fast_start_end"] == fast_end
    assert result["trim_start"] == fast_end + 1


def test_vreg_timeout(params):
    assert sequence.vreg_timeout(params) == 225
    assert sequence.vreg_seen(params, 222) == 225
    assert sequence.fast_start_end(params, 222) == 289
    assert sequence.vreg_seen(params, 223) is None
    assert sequence.fast_start_end(params, 223) is None
    assert sequence.trim_start(params, 223) is None
    with pytest.raises(ValueError):
        sequence.cold_start({band: 40 for band in range(16)}, params, vreg_ok_cycle=500)


def test_unreachable_start_channel_has_no_release(params):
    counts = {band: 30 - band for band in range(16)}
    assert sequence.cold_start(counts, params, vreg_ok_cycle=140, channel=20)["release"] is None


def test_hop_and_relock(params):
    assert sequence.hop(params) == {"request": 5, "preset_rise": 7.5, "release": 12.5}
    counts = {band: 60 - 2 * band for band in range(16)}
    result = sequence.relock(counts, params, 18)
    assert result["band"] == 12
    assert result["release"] == 64 + 1 + (3 + 4 * 41 + 1) + 1 + 5 - 1 + 0.5
    # The timeout counts from the sequencer's edge, so release to release is whole cycles
    assert sequence.lock_timeout(params) == 299.5
    assert sequence.research(counts, params, 18) == {"trim_start": 299.5, "release": 299.5 + result["release"],
                                                     "band": 12}
    assert sequence.research(counts, params, 18)["release"] == 300 + 64 + 1 + (3 + 4 * 41 + 1) + 1 + 5 - 1
    assert sequence.manual_start(params, 140) == 208 + 1 + 5 + 0.5
    # with vreg_ok seen before FAST_START_CYCLES the regulator was already up, so there is no settling wait
    assert sequence.manual_start(params, 0) == 26 + 1 + 5 + 0.5


@pytest.mark.parametrize("lowest, headroom, kept", [(1, 14, 15), (1, 4, 5), (0, 4, 5), (6, 4, 10), (12, 4, 15),
                                                   (15, 0, 15), (3, 0, 3), (0, 0, 1)])
def test_trim_code_keeps_the_headroom(params, lowest, headroom, kept):
    assert sequence.trim_code(lowest, {**params, "TRIM_HEADROOM": headroom}) == kept


def test_trim_code_with_no_passing_code(params):
    assert sequence.trim_code(16, params) is None
    assert sequence.trim_code(16, {**params, "TRIM_HEADROOM": 0}) is None


def test_trim_code_needs_its_headroom(params):
    short = {name: value for name, value in params.items() if name != "TRIM_HEADROOM"}
    with pytest.raises(KeyError, match="TRIM_HEADROOM"):
        sequence.trim_code(1, short)


def test_missing_headroom_fails(tmp_path):
    text = "".join(line + "\n" for line in PARAMS_FILE.read_text().splitlines() if "TRIM_HEADROOM" not in line)
    path = tmp_path / "no_headroom.svh"
    path.write_text(text)
    with pytest.raises(ValueError, match="missing TRIM_HEADROOM"):
        sequence.read_params(path)


def test_kept_trim_follows_the_lowest_passing_code(tmp_path, capsys):
    params = sequence.read_params(PARAMS_FILE)
    assert params["TRIM_HEADROOM"] == 14
    assert sequence.kept_trim(params, 1) == 15
    assert sequence.kept_trim({**params, "TRIM_HEADROOM": 4}, 1) == 5
    assert sequence.kept_trim({**params, "TRIM_HEADROOM": 4}, 7) == 11
    with pytest.raises(ValueError, match="no code reaches amp_ok"):
        sequence.kept_trim(params, 16)
    assert sequence.main(["kept-trim"]) == 0
    assert capsys.readouterr().out.split("\n")[0] == "kept_trim = 15"
    assert sequence.main(["kept-trim", "--lowest", "3"]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == [f"kept_trim = {sequence.trim_code(3, params)}",
                                                       f"trim_band = {params['TRIM_BAND']}",
                                                       f"trim_reset = {params['TRIM_RESET']}"]
    garbled = tmp_path / "params.svh"
    garbled.write_text("localparam int TRIM_BAND = eight;\n")
    with pytest.raises(ValueError):
        sequence.main(["kept-trim", "--params", str(garbled)])
    assert sequence.time_us(50) == pytest.approx(1.0)
