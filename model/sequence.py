import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Cycles count rising edges of clk_ref. A cold start is counted from the edge that raises enable
# and a hop from the edge after which the channel word changes. The arithmetic follows the state
# machine of rtl/pll_control.sv, and the logic bench fails wherever the two disagree. The preset
# port follows the sequencer on the next falling edge of clk_ref, so its rise and release fall
# half a cycle after the rising edge that decides them.

CHANNELS = (16, 17, 18, 19, 20)
BANDS = 16
SEARCH_MODULUS = 16  # divider ratio while bands are counted (swallow 0)

# Single-cycle states of the sequencer around its counted steps
PICK_CYCLES = 1   # choose the next channel of the search
SCAN_CYCLES = 1   # bounds from the counts already taken
STEP_CYCLES = 1   # pick the next band, or decide the channel
HOP_CYCLES = 1    # load the table, with its shift
REQUEST_CYCLES = 2  # take a channel request, then leave the lock detector
PRESET_DELAY = 0.5  # preset port after the sequencer's edge
BYPASS_CYCLES = 1   # fast_start falls an edge before the first trim code

REQUIRED = (
    "FAST_START_CYCLES", "VREG_TIMEOUT_CYCLES", "IB_OSC_SETTLE_CYCLES", "TRIM_STEP_CYCLES", "BAND_SETTLE_CYCLES",
    "BAND_COUNT_CYCLES", "PRESET_CYCLES", "LOCK_WINDOW_CYCLES", "LOCK_WINDOWS", "PHASE_OK_CYCLES",
    "LOCK_TIMEOUT_CYCLES", "SHIFT_HOLD_CYCLES", "SYNC_STAGES", "CHANNEL_STABLE_CYCLES",
    "FINE_RANGE_PER_64", "TRIM_BAND", "TRIM_RESET", "TRIM_HEADROOM",
)
TRIM_STEPS = 4

_LINE = re.compile(r"^localparam\s+int\s+([A-Z][A-Z0-9_]*)\s*=\s*(\d+)\s*;\s*(//.*)?$")


def read_params(path):
    """Read the step lengths of the logic from a pll_control_params.svh file.

    Every line must be blank, a // comment, or `localparam int NAME = VALUE;`. Returns a dict
    of NAME to int. A missing file, a line of any other form, a name given twice or a name of
    REQUIRED left out raises an error.
    """
    path = Path(path)
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        match = _LINE.match(text)
        if not match:
            raise ValueError(f"{path}:{number}: not a localparam int line: {line!r}")
        name, value = match.group(1), int(match.group(2))
        if name in params:
            raise ValueError(f"{path}:{number}: {name} is given twice")
        params[name] = value
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return params


def target_count(channel, params):
    """Count of divider edges that a band exactly on channel N gives in one band count."""
    return channel * params["BAND_COUNT_CYCLES"] // SEARCH_MODULUS


def band_counts(frequencies_mhz, params, f_ref_mhz=50.0):
    """Nominal band counts from each band's frequency at vmid (MHz), rounded to whole edges.

    A real count falls on either side of the exact value, depending on the divider's phase.
    """
    scale = params["BAND_COUNT_CYCLES"] / (SEARCH_MODULUS * f_ref_mhz)
    return {band: int(round(f * scale)) for band, f in frequencies_mhz.items()}


@dataclass
class Search:
    """Outcome of one band search: chosen band and failure of each channel searched, the bands
    counted in order, and the search's length in cycles from its first PICK edge to the last."""
    bands: dict = field(default_factory=dict)
    failed: set = field(default_factory=set)
    visits: list = field(default_factory=list)
    cycles: int = 0


def search(counts, params, channels=CHANNELS):
    """Binary band search of the given channels with shared counts, as the logic runs it.

    counts maps each band (0 to 15, a higher code is lower in frequency) to the count that the
    logic would measure for it. The cycles include the final PICK that finds nothing left.
    """
    measure = STEP_CYCLES + params["BAND_SETTLE_CYCLES"] + params["BAND_COUNT_CYCLES"]
    taken = {}
    result = Search()
    for channel in sorted(channels):
        target = target_count(channel, params)
        lower, upper = 0, BANDS + 1
        for band, count in taken.items():
            if count >= target:
                lower = max(lower, band + 1)
            else:
                upper = min(upper, band + 1)
        result.cycles += PICK_CYCLES + SCAN_CYCLES
        while upper > lower + 1:
            band = (lower + upper) // 2 - 1
            count = counts[band]
            taken[band] = count
            result.visits.append(band)
            result.cycles += measure
            if count >= target:
                lower = band + 1
            else:
                upper = band + 1
        result.cycles += STEP_CYCLES
        if lower == 0:
            chosen = upper - 1
        elif upper == BANDS + 1:
            chosen = lower - 1
        elif abs(taken[lower - 1] - target) <= abs(taken[upper - 1] - target):
            chosen = lower - 1
        else:
            chosen = upper - 1
        result.bands[channel] = chosen
        if abs(taken[chosen] - target) * 64 > target * params["FINE_RANGE_PER_64"]:
            result.failed.add(channel)
    result.cycles += PICK_CYCLES
    return result


def trim_cycles(params):
    """Cycles of the amplitude trim, from the edge that sets its first code to its decision."""
    return TRIM_STEPS * params["TRIM_STEP_CYCLES"]


def trim_code(threshold, params):
    """Code that the trim keeps when amp_ok holds from code `threshold` upward: TRIM_HEADROOM above the
    lowest passing code, up to 15. None when no code reaches amp_ok (threshold above 15). Code 0 is never
    tried, so a threshold of 0 counts as a lowest passing code of 1."""
    if threshold > 15:
        return None
    return min(max(threshold, 1) + params["TRIM_HEADROOM"], 15)


# The lowest code with amp_ok at band 8 and vmid that the benches take for the transistors. The trim
# bench runs the search on transistors at each corner and prints how far its kept code lies from theirs.
LOWEST_TRIM = 1


def kept_trim(params, lowest=LOWEST_TRIM):
    """Code that the trim keeps, and that the benches run the oscillator at, for a lowest passing code
    (see trim_code). A lowest code above 15 raises an error."""
    code = trim_code(lowest, params)
    if code is None:
        raise ValueError(f"no code reaches amp_ok from a lowest passing code of {lowest}")
    return code


def vreg_seen(params, vreg_ok_cycle):
    """Edge at which the logic sees vreg_ok through its synchroniser, when vreg_ok rises after
    edge vreg_ok_cycle, or None when the wait times out first."""
    seen = vreg_ok_cycle + params["SYNC_STAGES"] + 1
    if seen > vreg_timeout(params):
        return None
    return seen


def fast_start_end(params, vreg_ok_cycle):
    """Edge that lowers fast_start: IB_OSC_SETTLE_CYCLES after vreg_ok is seen, and never before
    edge FAST_START_CYCLES. A vreg_ok seen before that edge means a regulator already running, which
    needs no settling. None when the wait for vreg_ok times out."""
    seen = vreg_seen(params, vreg_ok_cycle)
    if seen is None:
        return None
    if seen < params["FAST_START_CYCLES"]:
        return params["FAST_START_CYCLES"]
    return seen + params["IB_OSC_SETTLE_CYCLES"]


def trim_start(params, vreg_ok_cycle):
    """Edge that sets the first trim code of a cold start, or None on a vreg_ok timeout."""
    end = fast_start_end(params, vreg_ok_cycle)
    return None if end is None else end + BYPASS_CYCLES


def vreg_timeout(params):
    """Edge at which a wait for vreg_ok that never ends sets cal_fail and lowers fast_start."""
    return params["FAST_START_CYCLES"] + params["VREG_TIMEOUT_CYCLES"]


def cold_start(counts, params, vreg_ok_cycle, channel=16):
    """Cycles of a cold start, counted from the edge at which enable rises.

    counts: band to measured count (see search). vreg_ok_cycle: the edge after which vreg_ok
    rises. channel: the channel word at reset. Returns a dict with fast_start_end, trim_start,
    search_start, release (the time at which preset falls, in cycles, or None when the channel
    cannot be reached), bands, failed and visits. Raises ValueError on a vreg_ok timeout.
    """
    first_code = trim_start(params, vreg_ok_cycle)
    if first_code is None:
        raise ValueError("vreg_ok comes after the timeout")
    search_start = first_code + trim_cycles(params) + 1
    outcome = search(counts, params)
    hop_start = search_start + outcome.cycles
    release = hop_start + HOP_CYCLES + params["PRESET_CYCLES"] - 1 + PRESET_DELAY
    return {
        "fast_start_end": first_code - BYPASS_CYCLES,
        "trim_start": first_code,
        "search_start": search_start,
        "release": None if channel in outcome.failed else release,
        "bands": outcome.bands,
        "failed": outcome.failed,
        "visits": outcome.visits,
    }


def hop(params):
    """Cycles of a hop to another channel, from the edge after which the channel word changes:
    request (the edge that takes the word and lowers lock), preset_rise and release (the times at
    which preset rises and falls)."""
    request = params["SYNC_STAGES"] + params["CHANNEL_STABLE_CYCLES"] + 1
    preset_rise = request + REQUEST_CYCLES + PRESET_DELAY
    return {"request": request, "preset_rise": preset_rise, "release": preset_rise + params["PRESET_CYCLES"]}


def relock(counts, params, channel):
    """Cycles of a new search of one channel (after lol, a lock timeout or a recalibration of
    one channel), from the edge that sets the first trim code to the release."""
    outcome = search(counts, params, channels=(channel,))
    release = (trim_cycles(params) + 1 + outcome.cycles + HOP_CYCLES + params["PRESET_CYCLES"] - 1
               + PRESET_DELAY)
    return {"release": release, "band": outcome.bands[channel], "failed": channel in outcome.failed,
            "visits": outcome.visits}


def lock_timeout(params):
    """Edge at which a release that never locks starts a new trim, counted from the release. The
    timeout runs from the sequencer's edge, half a cycle before the port falls. When the release
    came from a search that a lock timeout started, the entry is marked failed at this edge instead,
    and cal_fail rises with it."""
    return params["LOCK_TIMEOUT_CYCLES"] - PRESET_DELAY


def research(counts, params, channel):
    """Cycles of a new search of one channel after no lock, counted from its release: trim_start
    (the lock timeout) and the next release, with the band that the search keeps."""
    trim_start = lock_timeout(params)
    outcome = relock(counts, params, channel)
    return {"trim_start": trim_start, "release": trim_start + outcome["release"], "band": outcome["band"]}


def manual_start(params, vreg_ok_cycle):
    """Release of a start in manual mode, counted from the edge at which enable rises."""
    return trim_start(params, vreg_ok_cycle) + HOP_CYCLES + params["PRESET_CYCLES"] + PRESET_DELAY


def time_us(cycles, f_ref_hz=50e6):
    """Reference cycles as microseconds."""
    return cycles / f_ref_hz * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sequence")
    commands = parser.add_subparsers(dest="command", required=True)
    kept = commands.add_parser("kept-trim", help="the trim code that the logic keeps")
    kept.add_argument("--params", default=str(Path(__file__).resolve().parents[1] / "rtl" / "pll_control_params.svh"))
    kept.add_argument("--lowest", type=int, default=LOWEST_TRIM, help="lowest code with amp_ok")
    args = parser.parse_args(argv)
    params = read_params(args.params)
    print(f"kept_trim = {kept_trim(params, args.lowest)}")
    print(f"trim_band = {params['TRIM_BAND']}")
    print(f"trim_reset = {params['TRIM_RESET']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
