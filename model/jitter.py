import argparse
import sys

import numpy as np

from model.edges import WaveformError, crossings, read_wrdata

MIN_EDGES = 8


class JitterError(ValueError):
    pass


def check_edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise JitterError("edge times must be a flat list")
    if len(edges) < MIN_EDGES:
        raise JitterError(f"{len(edges)} edges, at least {MIN_EDGES} needed")
    if not np.all(np.isfinite(edges)):
        raise JitterError("non-finite edge time")
    if np.any(np.diff(edges) <= 0):
        raise JitterError("edge times do not increase")
    return edges


def tie(edges):
    """Time interval error of every edge against a straight line fitted to all of them.

    The fit removes the mean frequency and the start phase, so a clock that is
    merely off frequency has no TIE.
    """
    edges = check_edges(edges)
    index = np.arange(len(edges), dtype=float)
    slope, offset = np.polyfit(index, edges, 1)
    return edges - (offset + slope * index)


def jitter(edges):
    """Period and accumulated (TIE) jitter of an edge list, in seconds."""
    edges = check_edges(edges)
    periods = np.diff(edges)
    period_error = periods - periods.mean()
    error = tie(edges)
    return {
        "period_s": float(periods.mean()),
        "period_rms_s": float(np.sqrt(np.mean(period_error ** 2))),
        "period_pp_s": float(np.ptp(period_error)),
        "tie_rms_s": float(np.sqrt(np.mean(error ** 2))),
        "tie_pp_s": float(np.ptp(error)),
    }


def edges_from_file(path, column, vth, start=0.0, columns=None, rising=True):
    """Edges of one vector of an ngspice wrdata file, after start."""
    names = columns.split() if columns else [column]
    try:
        time, waves = read_wrdata(path, names)
    except WaveformError as error:
        raise JitterError(str(error)) from error
    if column not in waves:
        raise JitterError(f"{column} is not among the columns {' '.join(names)}")
    edges = crossings(time, waves[column], vth, rising=rising)
    return edges[edges >= start]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.jitter")
    parser.add_argument("file", help="ngspice wrdata file")
    parser.add_argument("--column", required=True, help="vector whose edges are timed")
    parser.add_argument("--columns", help="every vector of the file, in wrdata order")
    parser.add_argument("--vth", type=float, required=True, help="edge threshold (V)")
    parser.add_argument("--start", type=float, default=0.0, help="first time counted (s)")
    parser.add_argument("--falling", action="store_true", help="time falling edges")
    args = parser.parse_args(argv)

    try:
        edges = edges_from_file(args.file, args.column, args.vth, args.start,
                                args.columns, rising=not args.falling)
        figures = jitter(edges)
    except JitterError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1

    print(f"edges = {len(edges)}")
    for name, value in figures.items():
        print(f"{name[:-2]}_ps = {value * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
