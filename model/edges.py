import argparse
import math
import sys
import warnings

import numpy as np

DEFAULT_COLUMNS = ("v(clk_ref)", "v(clk_div)", "v(lo)")


class WaveformError(ValueError):
    pass


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file into a time array and one array per name.

    ngspice writes a time column in front of every vector, so a file of n
    vectors has 2n columns whose time columns must agree.
    """
    names = list(names)
    try:
        # loadtxt only warns on an empty file, which is refused below
        with open(path) as handle, warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from error
    if data.size == 0:
        raise WaveformError(f"{path}: no data")
    if data.shape[1] != 2 * len(names):
        raise WaveformError(
            f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {' '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")

    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], time):
            raise WaveformError(f"{path}: time column of {names[k]} differs")

    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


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
    ends at arbitrary LO edges would read that as tens of ppm.
    """
    inside = div_edges[(div_edges >= start) & (div_edges <= stop)]
    if len(inside) < 2:
        raise WaveformError(f"fewer than two divider edges between {start:.4g} s and {stop:.4g} s")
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
    """Rising edges of the named vectors, and the end time of the file."""
    time, waves = read_wrdata(path, columns)
    for name in names:
        if name not in waves:
            raise WaveformError(f"{name} is not among the columns {' '.join(columns)}")
    return time[-1], [crossings(time, waves[name], vth) for name in names]


def lock_from_file(path, n, fref, cycles=25, vth=0.9, band=5.0, start=0.0,
                   columns=DEFAULT_COLUMNS, ref=DEFAULT_COLUMNS[0],
                   div=DEFAULT_COLUMNS[1], lo=DEFAULT_COLUMNS[2]):
    stop, (ref_edges, div_edges, lo_edges) = edges_from_file(path, columns, (ref, div, lo), vth)
    return lock_figures(ref_edges, div_edges, lo_edges, n, fref, stop=stop,
                        cycles=cycles, band=band, start=start)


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
    lock.add_argument("--lo", default=DEFAULT_COLUMNS[2])
    args = parser.parse_args(argv)

    try:
        figures = lock_from_file(args.file, args.n, args.fref, cycles=args.cycles,
                                 vth=args.vth, band=args.band, start=args.start,
                                 columns=args.columns.split(), ref=args.ref,
                                 div=args.div, lo=args.lo)
    except WaveformError as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if math.isinf(figures["settle_us"]):
        print(f"edges: phase error is still outside +-{args.band:g} degrees at the end", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
