import argparse
import sys

import numpy as np

from model import sequence
from model.edges import WaveformError, crossings, read_wrdata

# Edges are rising edges of clk_ref, counted from 0. Codes are read half a cycle after an edge, where the
# logic's outputs have settled, and amp_ok at the edge that loads the first synchroniser stage.

COLUMNS = ("clk_ref", "amp_ok", "fast_start", "trim3", "trim2", "trim1", "trim0", "band3", "band2", "band1",
           "band0", "failing3", "failing2", "failing1", "failing0", "tank", "fixgate", "ifix")
TRIM = ("trim3", "trim2", "trim1", "trim0")
BAND = ("band3", "band2", "band1", "band0")
FAILING = ("failing3", "failing2", "failing1", "failing0")

LOW = 0.2   # of vdd, the highest logic low
HIGH = 0.8  # of vdd, the lowest logic high

# The kept code's tank is measured at band TRIM_BAND from KEPT_SETTLE_CYCLES after the decision, once the tank's
# peak has settled (about 30 ns at 200 MHz), over window_cycles
KEPT_SETTLE_CYCLES = 6
KEPT_WINDOW_CYCLES = 4


def search_edge(params):
    """Edge at which the band search first moves the band off TRIM_BAND, counted from the edge that raises
    enable, with vreg_ok high before that edge."""
    first_code = sequence.trim_start(params, -1)
    return (first_code + sequence.trim_cycles(params) + 1 + sequence.PICK_CYCLES
            + sequence.SCAN_CYCLES)


def stop_edge(params, window_cycles=KEPT_WINDOW_CYCLES):
    """Edge, counted like search_edge, after which the kept code's window has ended."""
    decision = sequence.trim_start(params, -1) + sequence.trim_cycles(params)
    return max(decision + KEPT_SETTLE_CYCLES + window_cycles, search_edge(params)) + 1


def logic_level(value, vdd):
    """1 or 0 for a level above HIGH or below LOW of vdd, None between."""
    if value >= HIGH * vdd:
        return 1
    if value <= LOW * vdd:
        return 0
    return None


def code_at(time, waves, names, at, vdd):
    """Code of the bit vectors names, most significant first, at time at."""
    code = 0
    for name in names:
        if name not in waves:
            raise WaveformError(f"no vector {name}")
        value = float(np.interp(at, time, waves[name]))
        bit = logic_level(value, vdd)
        if bit is None:
            raise WaveformError(f"{name} is {value:.3f} V at {at * 1e9:.3f} ns, neither high nor low")
        code = 2 * code + bit
    return code


def codes(waves, names, vdd):
    """Code of the bit vectors names at every sample, each bit against half of vdd."""
    code = np.zeros(len(waves[names[0]]), dtype=int)
    for name in names:
        code = 2 * code + (waves[name] >= 0.5 * vdd)
    return code


def mean(time, value, start, stop):
    """Time average of value from start to stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def oscillation(time, tank, start, stop):
    """Differential peak (half the peak-to-peak) and frequency of the tank from start to stop."""
    inside = (time >= start) & (time <= stop)
    rises = crossings(time[inside], tank[inside], 0.0)
    if len(rises) < 3:
        raise WaveformError(f"{len(rises)} tank cycles from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, three needed")
    amplitude = 0.5 * (np.max(tank[inside]) - np.min(tank[inside]))
    return float(amplitude), float((len(rises) - 1) / (rises[-1] - rises[0]))


def trim_steps(time, waves, vdd, params, window_cycles=KEPT_WINDOW_CYCLES):
    """The trim search of pll_control as the run shows it.

    The first code is set one edge after the edge that lowers fast_start, and each step of
    TRIM_STEP_CYCLES ends at the edge that decides it. A decision is read from the logic's failing
    code, which takes the step's code when amp_ok was low, and must agree with amp_ok at its sample,
    SYNC_STAGES edges before the decision. The tank is measured over the last window_cycles of every step,
    and at the kept code over window_cycles from KEPT_SETTLE_CYCLES after the last decision, where the bench
    holds the tank at band TRIM_BAND while the logic's band search starts. Returns a dict of figures.
    """
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise WaveformError(f"no vector {' '.join(missing)}")
    step = params["TRIM_STEP_CYCLES"]
    sync = params["SYNC_STAGES"]
    band = params["TRIM_BAND"]
    steps = sequence.TRIM_STEPS
    if not 3 <= window_cycles <= step:
        raise WaveformError(f"a window of {window_cycles} cycles does not fit a step of {step}")
    half = 0.5 * vdd

    clock = crossings(time, waves["clk_ref"], half)
    falls = crossings(time, waves["fast_start"], half, rising=False)
    if len(falls) == 0:
        raise WaveformError("fast_start never falls, so no trim code is set")
    first = int(np.searchsorted(clock, falls[0])) - 1 + sequence.BYPASS_CYCLES
    if first < sequence.BYPASS_CYCLES:
        raise WaveformError("fast_start falls before the first clk_ref edge")
    last = first + steps * step
    kept_end = last + KEPT_SETTLE_CYCLES + window_cycles
    if last + 1 >= len(clock):
        decided = max(0, (len(clock) - 2 - first) // step)
        raise WaveformError(f"the run holds {decided} of the {steps} trim decisions")

    def after(edge):
        return 0.5 * (clock[edge] + clock[edge + 1])

    trim_band = codes(waves, BAND, vdd)
    during = (time >= clock[first]) & (time <= clock[last])
    if np.any(trim_band[during] != band):
        raise WaveformError(f"the band leaves {band} during the trim")

    amp_ok = waves["amp_ok"]
    turns = np.sort(np.concatenate((crossings(time, amp_ok, half), crossings(time, amp_ok, half, rising=False))))
    figures = {}
    visited = []
    steady = None
    for k in range(1, steps + 1):
        start = first + (k - 1) * step
        decision = first + k * step
        code = code_at(time, waves, TRIM, after(start), vdd)
        before = code_at(time, waves, FAILING, after(decision - 1), vdd)
        failing = code_at(time, waves, FAILING, after(decision), vdd)
        if failing == code:
            taken = 0
        elif failing == before:
            taken = 1
        else:
            raise WaveformError(f"step {k} at code {code}: failing code {before} then {failing}, no decision")

        sample = clock[decision - sync]
        value = float(np.interp(sample, time, amp_ok))
        seen = logic_level(value, vdd)
        if seen is None:
            raise WaveformError(f"amp_ok is {value:.3f} V at the sample of step {k}, neither high nor low")
        if seen != taken:
            raise WaveformError(f"step {k} at code {code}: amp_ok is {seen} at its sample, the logic took {taken}")
        moved = turns[(turns > clock[start]) & (turns <= sample)]
        held = sample - (moved[-1] if len(moved) else clock[start])
        steady = held if steady is None else min(steady, held)

        figures[f"step{k}_code"] = code
        figures[f"step{k}_amp_ok"] = taken
        figures[f"step{k}_amp_v"] = oscillation(time, waves["tank"], clock[decision - window_cycles], clock[decision])[0]
        visited.append(code)

    if failing == 15:
        raise WaveformError(f"no code gives amp_ok (codes {' '.join(map(str, visited))}), so the trim fails")
    if not np.any((time > clock[last]) & (trim_band != band)):
        raise WaveformError(f"the band search does not start by the end of the run at {time[-1] * 1e9:.3f} ns")
    kept = code_at(time, waves, TRIM, after(last), vdd)
    if kept_end >= len(clock):
        raise WaveformError(f"the run ends before the kept code's window, {kept_end - last} edges after the decision")
    start = clock[kept_end - window_cycles]
    stop = clock[kept_end]
    held = (time >= clock[last] + 0.5 * (clock[last + 1] - clock[last])) & (time <= stop)
    if np.any(codes(waves, TRIM, vdd)[held] != kept):
        raise WaveformError(f"the trim leaves the kept code {kept} before its window ends")
    amplitude, frequency = oscillation(time, waves["tank"], start, stop)
    fixgate = mean(time, waves["fixgate"], start, stop)

    figures.update({
        "lowest_code": failing + 1,
        "kept_code": kept,
        "amp_kept_v": amplitude,
        "f_kept_hz": frequency,
        "fixgate_v": fixgate,
        "fixgate_offset_v": fixgate - mean(time, waves["ifix"], start, stop),
        "amp_ok_steady_s": steady,
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.trim_search")
    commands = parser.add_subparsers(dest="command", required=True)
    stop = commands.add_parser("stop", help="edges from enable to the band search and to the kept code's window end")
    stop.add_argument("--params", required=True)
    steps = commands.add_parser("steps", help="codes, decisions and the kept code's tank from a trim bench run")
    steps.add_argument("file")
    steps.add_argument("--params", required=True)
    steps.add_argument("--vdd", type=float, required=True)
    steps.add_argument("--columns", default=" ".join(COLUMNS), help="vector names in the order of wrdata")
    steps.add_argument("--window", type=int, default=4, help="reference cycles of the kept code measured")
    args = parser.parse_args(argv)

    try:
        params = sequence.read_params(args.params)
        if args.command == "stop":
            figures = {"search_edge": search_edge(params), "stop_edge": stop_edge(params)}
        else:
            time, waves = read_wrdata(args.file, args.columns.split())
            figures = trim_steps(time, waves, args.vdd, params, args.window)
    except (ValueError, OSError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
