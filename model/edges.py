import argparse
import math
import sys
import warnings

import numpy as np

DEFAULT_COLUMNS = ("v(clk_ref)", "v(clk_div)", "v(lo)")


class WaveformError(ValueError):
    pass


# WAVEFORM FILES

def load_wrdata(path):
    """The numbers of an ngspice wrdata file as a 2-D array, empty for an empty file."""
    try:
        # loadtxt only warns on an empty file, which the callers refuse
        with open(path) as handle, warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            return np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from error


def read_wrdata(path, names):
    """Read an ngspice wrdata file into a time array and one array per name.

    ngspice writes a time column in front of every vector, so a file of n
    vectors has 2n columns whose time columns must agree.
    """
    names = list(names)
    data = load_wrdata(path)
    if data.size == 0:
        raise WaveformError(f"{path}: no data")
    if data.shape[1] != 2 * len(names):
        raise WaveformError(
            f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {' '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")

    time = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], time):
            raise WaveformError(f"{path}: time column of {names[k]} differs")
    # XSPICE repeats a time point while its events settle; the last sample holds
    if len(time) > 1 and np.all(np.diff(time) >= 0):
        last = np.append(np.diff(time) > 0, True)
        data, time = data[last], time[last]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")

    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def join_wrdata(first, second, at):
    """Rows of two wrdata files of the same vectors, the second's times moved on by `at` (s).

    The second run was started from the first's state at its end, time `at`, so its time 0 repeats the first's
    last row and is left out. Returns the joined array.
    """
    parts = []
    for path in (first, second):
        data = load_wrdata(path)
        if data.size == 0 or data.shape[1] % 2:
            raise WaveformError(f"{path}: no time and value columns")
        if not np.all(np.isfinite(data)):
            raise WaveformError(f"{path}: non-finite value")
        parts.append(data)
    head, tail = parts
    if head.shape[1] != tail.shape[1]:
        raise WaveformError(f"{first} has {head.shape[1]} columns and {second} {tail.shape[1]}")
    if abs(head[-1, 0] - at) > 1e-15:
        raise WaveformError(f"{first} ends at {head[-1, 0]:.6g} s, not at {at:.6g} s")
    tail = tail[tail[:, 0] > 0].copy()
    if len(tail) == 0:
        raise WaveformError(f"{second}: no time after its start")
    tail[:, 0::2] += at
    return np.vstack((head, tail))


# CROSSINGS

def crossings(time, value, threshold, rising=True):
    """Times at which value crosses threshold, interpolated between samples.

    A sample exactly at the threshold counts as above it, so rising and
    falling crossings always alternate.
    """
    above = np.asarray(value) >= threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


# PHASE AND FREQUENCY

def phase_errors(ref_edges, div_edges, fref):
    """Phase error in degrees at every reference edge, against its nearest divider edge.

    Positive means the divider edge comes after the reference edge (divider lags).
    """
    if len(div_edges) == 0:
        raise WaveformError("no divider edges")
    after = np.clip(np.searchsorted(div_edges, ref_edges), 0, len(div_edges) - 1)
    before = np.clip(after - 1, 0, len(div_edges) - 1)
    late, early = div_edges[after], div_edges[before]
    nearest = np.where(np.abs(late - ref_edges) < np.abs(ref_edges - early), late, early)
    return (nearest - ref_edges) * fref * 360.0


def frequency_ppm(lo_edges, div_edges, start, stop, n, fref):
    """LO frequency error against n * fref over the divider edges in [start, stop].

    The count runs between the LO edges that launch the first and the last
    divider edge, so both ends sit at the same point of the reference cycle.
    The pump's correction moves LO edges within each cycle by several ps, and
    ends at arbitrary LO edges would read that as tens of ppm. Without LO edges
    (a behavioural oscillator) the divider edges are timed themselves, n LO
    cycles apart.
    """
    inside = div_edges[(div_edges >= start) & (div_edges <= stop)]
    if len(inside) < 2:
        raise WaveformError(f"fewer than two divider edges between {start:.4g} s and {stop:.4g} s")
    if lo_edges is None:
        frequency = n * (len(inside) - 1) / (inside[-1] - inside[0])
        return (frequency / (n * fref) - 1.0) * 1e6
    first, last = np.searchsorted(lo_edges, inside[[0, -1]]) - 1
    if first < 0:
        raise WaveformError("no LO edge before the first divider edge of the window")
    frequency = (last - first) / (lo_edges[last] - lo_edges[first])
    return (frequency / (n * fref) - 1.0) * 1e6


def cycle_ppm(ref_edges, lo_edges, n, fref):
    """LO frequency error in every reference cycle, timed at the closing reference edge.

    A cycle with fewer than two LO edges gives NaN.
    """
    first = np.searchsorted(lo_edges, ref_edges[:-1])
    last = np.searchsorted(lo_edges, ref_edges[1:]) - 1
    count = last - first
    ppm = np.full(len(count), np.nan)
    good = count >= 1
    span = lo_edges[last[good]] - lo_edges[first[good]]
    ppm[good] = (count[good] / span / (n * fref) - 1.0) * 1e6
    return ref_edges[1:], ppm


def settle_time(times, values, band, centre=0.0):
    """First time after which every value stays within centre +- band.

    Returns inf when the last value is outside the band. NaN counts as outside.
    """
    outside = np.flatnonzero(~(np.abs(np.asarray(values) - centre) <= band))
    if len(outside) == 0:
        return times[0]
    if outside[-1] == len(values) - 1:
        return math.inf
    return times[outside[-1] + 1]


# LOCK FIGURES

def usable_reference(ref_edges, fref, stop):
    """Reference edges far enough from the end that their divider edge is in the data."""
    return ref_edges[ref_edges <= stop - 0.5 / fref]


def lock_figures(ref_edges, div_edges, lo_edges, n, fref, stop, cycles=25, band=5.0, start=0.0):
    """Frequency and phase figures over the last reference cycles, and the settling time."""
    if n < 1 or cycles < 1:
        raise WaveformError(f"n and cycles must be positive (n {n}, cycles {cycles})")
    if len(ref_edges) < 3:
        raise WaveformError("fewer than three reference edges")
    # Refuse a reference more than 1 % off fref, which means swapped columns or a wrong fref
    measured = np.median(np.diff(ref_edges))
    if abs(measured * fref - 1.0) > 0.01:
        raise WaveformError(
            f"reference period {measured * 1e9:.4g} ns does not match fref {fref:.4g} Hz")

    usable = usable_reference(ref_edges, fref, stop)
    if len(usable) < cycles + 1:
        raise WaveformError(f"only {len(usable) - 1} reference cycles, {cycles} needed")
    window = usable[-(cycles + 1):]

    half = 0.5 / fref
    ppm = frequency_ppm(lo_edges, div_edges, window[0] - half, window[-1] + half, n, fref)
    phase = phase_errors(window[1:], div_edges, fref)
    mean = float(np.mean(phase))

    every_phase = phase_errors(usable, div_edges, fref)
    settle = settle_time(usable, every_phase, band, centre=mean)

    return {
        "lock_ppm": abs(ppm),
        "lock_ppm_signed": ppm,
        "lock_deg": float(np.max(np.abs(phase - mean))),
        "phase_mean_deg": mean,
        "settle_us": (settle - start) * 1e6,
    }


def edges_from_file(path, columns, names, vth):
    """Rising edges of the named vectors, and the end time of the file.

    A name of None gives None in its place.
    """
    time, waves = read_wrdata(path, columns)
    for name in names:
        if name is not None and name not in waves:
            raise WaveformError(f"{name} is not among the columns {' '.join(columns)}")
    return time[-1], [None if name is None else crossings(time, waves[name], vth) for name in names]


def lock_from_file(path, n, fref, cycles=25, vth=0.9, band=5.0, start=0.0,
                   columns=DEFAULT_COLUMNS, ref=DEFAULT_COLUMNS[0],
                   div=DEFAULT_COLUMNS[1], lo=DEFAULT_COLUMNS[2]):
    stop, (ref_edges, div_edges, lo_edges) = edges_from_file(path, columns, (ref, div, lo), vth)
    return lock_figures(ref_edges, div_edges, lo_edges, n, fref, stop=stop,
                        cycles=cycles, band=band, start=start)


# FLAGS

def flag_times(time, value, vth):
    """First rise of a flag, and its last fall after that rise (None if it never falls).

    A flag that never rises raises WaveformError.
    """
    rises = crossings(time, value, vth)
    if np.asarray(value)[0] >= vth:
        rises = np.concatenate(([time[0]], rises))
    if len(rises) == 0:
        raise WaveformError("the flag never rises")
    falls = crossings(time, value, vth, rising=False)
    falls = falls[falls > rises[0]]
    return float(rises[0]), (float(falls[-1]) if len(falls) else None)


def release_shift(ref_edges, div_edges, release, fref, lead_deg):
    """Delay to add to the reference, and to a release timed by it, for a given divider lead.

    After the shift the first edge that the detector sees after release is a
    divider edge, lead_deg ahead of the next reference edge. Only the divider
    edges before release are used, since preset holds the control voltage
    until then and nothing moves it before that first edge. Later ones are
    extended at the period of the last three, and the reference at 1 / fref,
    so the run may stop at the release.
    """
    ref_edges = np.asarray(ref_edges)
    ref_edges = ref_edges[ref_edges < release]
    if len(ref_edges) == 0:
        raise WaveformError("no reference edge before the release")
    ref_edges = ref_edges[-1] + np.arange(3) / fref
    div_edges = np.asarray(div_edges)
    div_edges = div_edges[div_edges < release]
    if len(div_edges) < 4:
        raise WaveformError("fewer than four divider edges before the release")
    period = float(np.mean(np.diff(div_edges[-4:])))
    div_edges = div_edges[-1] + period * np.arange(0, int(3.0 / (fref * period)) + 3)
    after = ref_edges[ref_edges > release]
    lead = lead_deg / 360.0 / fref
    if after[0] - release <= lead:
        raise WaveformError("the release comes too close before the next reference edge")
    for j in np.flatnonzero(div_edges > release):
        shift = div_edges[j] + lead - after[0]
        if shift < 0:
            continue
        if j > 0 and div_edges[j - 1] > release + shift:
            continue
        if shift >= 1.0 / fref:
            break
        return float(shift)
    raise WaveformError("no divider edge can be placed after the release")


# STAGE DELAYS

def stage_delay(input_rising, input_falling, output_edges):
    """Median delay from the input edge that launches each output edge.

    The launching edge is the latest input edge before the output edge, of
    the polarity that gives the shorter delay, so a stage must be faster than
    half its input period.
    """
    output_edges = np.asarray(output_edges)
    delays = []
    for edges in (np.asarray(input_rising), np.asarray(input_falling)):
        index = np.searchsorted(edges, output_edges) - 1
        good = index >= 0
        if np.any(good):
            delays.append(float(np.median(output_edges[good] - edges[index[good]])))
    if not delays:
        raise WaveformError("no input edge before any output edge")
    return min(delays)


def fall_time(time, value, low, high):
    """Median time of the falling edges from high to low.

    Each edge is timed back from its crossing of low to the latest crossing of
    high before it, so a dynamic node that sags below high between its edges
    does not start an edge of its own.
    """
    starts = crossings(time, value, high, rising=False)
    ends = crossings(time, value, low, rising=False)
    if len(starts) == 0 or len(ends) == 0:
        raise WaveformError("no falling edge")
    index = np.searchsorted(starts, ends) - 1
    good = index >= 0
    if not np.any(good):
        raise WaveformError("no falling edge starts inside the data")
    return float(np.median(ends[good] - starts[index[good]]))


DELAY_COLUMNS = ("v(ap)", "v(an)", "v(clk_osc)", "v(xdivider.clk_pre)", "v(clk_div)",
                 "v(xdivider.xcounters.div_b)")


def delay_from_file(path, vth, skip=0.0, columns=DELAY_COLUMNS):
    """Tank to clk_div delay through the LO buffer, prescaler and counters, and the div_b edge.

    The tank is the difference of its first two columns, and the stages follow
    in column order, the last column being div_b. Edges before skip are left
    out, since the divider starts from an arbitrary state.
    """
    time, waves = read_wrdata(path, columns)
    keep = time >= skip
    if np.count_nonzero(keep) < 2:
        raise WaveformError(f"{path}: no data after {skip:.4g} s")
    time = time[keep]
    names = list(columns)
    tank = waves[names[0]][keep] - waves[names[1]][keep]
    rising, falling = crossings(time, tank, 0.0), crossings(time, tank, 0.0, rising=False)
    figures = {}
    total = 0.0
    for k, name in enumerate(names[2:-1]):
        value = waves[name][keep]
        output = crossings(time, value, vth)
        if len(output) == 0:
            raise WaveformError(f"{path}: {name} has no rising edge")
        delay = stage_delay(rising, falling, output)
        figures[f"delay{k + 1}_s"] = delay
        total += delay
        rising, falling = output, crossings(time, value, vth, rising=False)
    figures["delay_s"] = total
    inner = waves[names[-1]][keep]
    figures["edge_s"] = fall_time(time, inner, 0.1 * 2 * vth, 0.9 * 2 * vth) / 0.8
    return figures


# TRANSISTOR RUN, CYCLE BY CYCLE

def cycle_counts(ref_edges, lo_edges):
    """LO edges in every reference cycle.

    The windows run from reference edge to reference edge, moved so that
    their boundaries fall midway between two LO edges at the first reference
    edge. A phase step of a fraction of an LO period then moves no LO edge
    across a boundary. Cycles that end after the last LO edge are left out.
    """
    ref_edges = np.asarray(ref_edges)
    lo_edges = np.asarray(lo_edges)
    if len(ref_edges) < 2:
        raise WaveformError("fewer than two reference edges")
    index = np.searchsorted(lo_edges, ref_edges[0])
    if index < 1 or index >= len(lo_edges):
        raise WaveformError("no LO edges around the first reference edge")
    shift = 0.5 * (lo_edges[index - 1] + lo_edges[index]) - ref_edges[0]
    bounds = ref_edges + shift
    bounds = bounds[bounds <= lo_edges[-1]]
    if len(bounds) < 2:
        raise WaveformError("no whole reference cycle inside the LO edges")
    return np.diff(np.searchsorted(lo_edges, bounds))


def charges(ref_edges, time, vctrl, vc1, c1, c2, fref):
    """Charge into the filter around every reference edge but the first.

    C1 vc1 + C2 vctrl changes only by the pump's charge, so it is sampled half
    a reference period after each edge, where the pulses have ended.
    """
    samples = np.asarray(ref_edges) + 0.5 / fref
    samples = samples[samples <= time[-1]]
    stored = c1 * np.interp(samples, time, vc1) + c2 * np.interp(samples, time, vctrl)
    return np.diff(stored)


def wrong_signs(phase, charge, step_index, fraction=0.25):
    """Cycles after the step whose charge does not act against the phase change.

    phase[k] and charge[k] belong to reference edge k. A divider that lags
    more (positive change) needs charge up. Changes are taken against the
    mean of the cycles before the step, and cycles whose phase change is
    under fraction of the largest one are not judged. Returns the count of
    wrong cycles and the count judged.
    """
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if step_index < 2 or step_index >= min(len(phase), len(charge)):
        raise WaveformError(f"step at cycle {step_index} leaves no cycles before or after it")
    length = min(len(phase), len(charge))
    phase_change = phase[:length] - np.mean(phase[1:step_index])
    charge_change = charge[:length] - np.mean(charge[1:step_index])
    after = np.arange(length) >= step_index
    largest = np.max(np.abs(phase_change[after]))
    judged = after & (np.abs(phase_change) >= fraction * largest)
    wrong = judged & (np.sign(charge_change) != np.sign(phase_change))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


def transistor_cycles(ref_edges, div_edges, lo_edges, time, vctrl, vc1, c1, c2, n, fref, step_cycle):
    """Per reference cycle of the transistor run: LO count, phase error and charge.

    step_cycle is the index of the first reference edge that carries the
    phase step. Returns the figures and a table with one row a reference edge
    from the second on (cycle, time, LO count of the cycle it closes, phase,
    charge around the edge).
    """
    ref_edges = usable_reference(np.asarray(ref_edges), fref, time[-1])
    counts = cycle_counts(ref_edges, lo_edges)
    phase = phase_errors(ref_edges, div_edges, fref)
    charge = charges(ref_edges, time, vctrl, vc1, c1, c2, fref)
    length = min(len(counts), len(charge))
    if length < step_cycle + 2:
        raise WaveformError(f"{length} whole cycles, too few for a step at cycle {step_cycle}")
    # Row k closes cycle k and holds reference edge k + 1.
    table = np.column_stack((np.arange(1, length + 1), ref_edges[1:length + 1],
                             counts[:length], phase[1:length + 1], charge[:length]))
    wrong, judged = wrong_signs(phase[1:length + 1], charge[:length], step_cycle - 1)
    before = (ref_edges[1] - 0.5 / fref, ref_edges[step_cycle - 1] - 0.5 / fref)
    offset = frequency_ppm(lo_edges, div_edges, before[0], before[1], n, fref)
    figures = {
        "count_errors": int(np.count_nonzero(counts[:length] != n)),
        "wrong_sign": wrong,
        "judged_cycles": judged,
        "cycles": length,
        "offset_ppm": offset,
        "phase_before_deg": float(np.mean(phase[1:step_cycle])),
    }
    return figures, table


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.edges")
    commands = parser.add_subparsers(dest="command", required=True)
    lock = commands.add_parser("lock", help="lock figures from a loop bench wrdata file")
    lock.add_argument("file")
    lock.add_argument("--n", type=int, required=True, help="division ratio")
    lock.add_argument("--fref", type=float, default=50e6, help="reference frequency (Hz)")
    lock.add_argument("--cycles", type=int, default=25, help="reference cycles in the lock window")
    lock.add_argument("--vth", type=float, default=0.9, help="edge threshold (V)")
    lock.add_argument("--band", type=float, default=5.0, help="settling band (degrees)")
    lock.add_argument("--start", type=float, default=0.0, help="time that settling is counted from (s)")
    lock.add_argument("--columns", default=" ".join(DEFAULT_COLUMNS),
                      help="vector names in the order of the wrdata command")
    lock.add_argument("--ref", default=DEFAULT_COLUMNS[0])
    lock.add_argument("--div", default=DEFAULT_COLUMNS[1])
    lock.add_argument("--lo", default=DEFAULT_COLUMNS[2], help="LO column, or none to time the divider")

    flag = commands.add_parser("flag", help="first rise of a flag and whether it held")
    flag.add_argument("file")
    flag.add_argument("--column", required=True, help="the flag's vector")
    flag.add_argument("--columns", help="every vector of the file in order (default: the flag alone)")
    flag.add_argument("--vth", type=float, default=0.9)

    delay = commands.add_parser("delay", help="tank to clk_div delay of a divider run")
    delay.add_argument("file")
    delay.add_argument("--vth", type=float, default=0.9)
    delay.add_argument("--skip", type=float, default=0.0, help="time before which edges are left out (s)")

    release = commands.add_parser("release", help="reference delay that sets the phase at preset release")
    release.add_argument("file", help="wrdata of the reference, divider and preset")
    release.add_argument("--fref", type=float, default=50e6)
    release.add_argument("--vth", type=float, default=0.9)
    release.add_argument("--lead", type=float, required=True, help="divider lead at release (degrees)")
    release.add_argument("--columns", default="v(clk_ref) v(clk_div) v(preset)")

    stage = commands.add_parser("stage", help="median delay from edges of one vector to edges of another")
    stage.add_argument("file")
    stage.add_argument("--columns", required=True, help="every vector of the file in order")
    stage.add_argument("--source", required=True, help="vector whose rising or falling edge launches")
    stage.add_argument("--target", required=True, help="vector whose edges are timed")
    stage.add_argument("--falling", action="store_true", help="time the target's falling edges")
    stage.add_argument("--rising-source", action="store_true",
                       help="launch from the source's rising edges only (a pulse width)")
    stage.add_argument("--vth", type=float, default=0.9)
    stage.add_argument("--skip", type=float, default=0.0, help="time before which edges are left out (s)")

    join = commands.add_parser("join", help="a wrdata file of a run and its continuation as one")
    join.add_argument("first")
    join.add_argument("second", help="wrdata of the run started from the first's end state")
    join.add_argument("output")
    join.add_argument("--at", type=float, required=True, help="end time of the first run (s)")

    cycles = commands.add_parser("cycles", help="count, phase and charge of every cycle of the transistor run")
    cycles.add_argument("edges", help="wrdata of the reference, divider and LO")
    cycles.add_argument("filter", help="wrdata of vctrl and the C1 node")
    cycles.add_argument("table", help="CSV written with one row a cycle")
    cycles.add_argument("--n", type=int, required=True)
    cycles.add_argument("--fref", type=float, default=50e6)
    cycles.add_argument("--vth", type=float, default=0.9)
    cycles.add_argument("--c1", type=float, required=True, help="F")
    cycles.add_argument("--c2", type=float, required=True, help="F")
    cycles.add_argument("--step-cycle", type=int, required=True,
                        help="index of the first reference edge that carries the step")
    cycles.add_argument("--columns", default=" ".join(DEFAULT_COLUMNS))
    args = parser.parse_args(argv)

    status = 0
    try:
        if args.command == "lock":
            lo = None if args.lo == "none" else args.lo
            figures = lock_from_file(args.file, args.n, args.fref, cycles=args.cycles,
                                     vth=args.vth, band=args.band, start=args.start,
                                     columns=args.columns.split(), ref=args.ref,
                                     div=args.div, lo=lo)
            if math.isinf(figures["settle_us"]):
                print(f"edges: phase error is still outside +-{args.band:g} degrees at the end",
                      file=sys.stderr)
                status = 2
        elif args.command == "flag":
            columns = args.columns.split() if args.columns else [args.column]
            if args.column not in columns:
                raise WaveformError(f"{args.column} is not among the columns {' '.join(columns)}")
            time, waves = read_wrdata(args.file, columns)
            rise, fall = flag_times(time, waves[args.column], args.vth)
            figures = {"rise_s": rise, "held": 1 if fall is None else 0}
        elif args.command == "release":
            columns = args.columns.split()
            time, waves = read_wrdata(args.file, columns)
            ref_edges, div_edges = (crossings(time, waves[name], args.vth) for name in columns[:2])
            falls = crossings(time, waves[columns[2]], args.vth, rising=False)
            if len(falls) == 0:
                raise WaveformError(f"{columns[2]} never falls")
            shift = release_shift(ref_edges, div_edges, falls[0], args.fref, args.lead)
            figures = {"release_s": falls[0], "shift_s": shift}
        elif args.command == "stage":
            columns = args.columns.split()
            for name in (args.source, args.target):
                if name not in columns:
                    raise WaveformError(f"{name} is not among the columns {' '.join(columns)}")
            time, waves = read_wrdata(args.file, columns)
            keep = time >= args.skip
            time = time[keep]
            source, target = waves[args.source][keep], waves[args.target][keep]
            rising = crossings(time, source, args.vth)
            falling = np.array([]) if args.rising_source else crossings(time, source, args.vth, rising=False)
            output = crossings(time, target, args.vth, rising=not args.falling)
            if len(output) == 0:
                raise WaveformError(f"{args.target} has no edge")
            figures = {"delay_s": stage_delay(rising, falling, output)}
        elif args.command == "join":
            joined = join_wrdata(args.first, args.second, args.at)
            np.savetxt(args.output, joined, fmt="%.10e")
            figures = {"joined_rows": len(joined)}
        elif args.command == "delay":
            figures = delay_from_file(args.file, args.vth, skip=args.skip)
        else:
            columns = args.columns.split()
            _, (ref_edges, div_edges, lo_edges) = edges_from_file(args.edges, columns, columns, args.vth)
            time, waves = read_wrdata(args.filter, ["vctrl", "vc1"])
            figures, table = transistor_cycles(ref_edges, div_edges, lo_edges, time, waves["vctrl"],
                                               waves["vc1"], args.c1, args.c2, args.n, args.fref,
                                               args.step_cycle)
            np.savetxt(args.table, table, delimiter=",", fmt=["%d", "%.6e", "%d", "%.5f", "%.6e"],
                       header="cycle,time_s,lo_count,phase_deg,charge_c", comments="")
    except WaveformError as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
