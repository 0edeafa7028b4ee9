import argparse
import math
import sys

import numpy as np

from model.edges import WaveformError, crossings, read_wrdata

TOLERANCE = 0.25


# PERIOD COUNTS

def segment_counts(div_edges, frequency, n, start, stop, tolerance=TOLERANCE):
    """Count figures of one divider output over [start, stop], where it must divide by n.

    Every whole output period inside the segment is timed in input cycles. A period more
    than tolerance away from n is an error, and so is every period that a divider of
    ratio n must finish inside the segment but did not.
    """
    if n < 1 or frequency <= 0 or stop <= start:
        raise WaveformError(f"bad segment: n {n}, frequency {frequency:g}, from {start:g} to {stop:g}")
    edges = np.asarray(div_edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    ratios = np.diff(edges) * frequency

    # A divider of ratio n finishes at least this many whole periods, wherever its phase
    expected = max(0, math.floor((stop - start) * frequency / n) - 1)
    wrong = int(np.count_nonzero(np.abs(ratios - n) > tolerance))
    missing = max(0, expected - len(ratios))

    if len(ratios):
        worst = float(ratios[np.argmax(np.abs(ratios - n))] - n)
        ratio = float(np.median(ratios))
    else:
        worst = float(-n)
        ratio = 0.0
    return {"errors": wrong + missing, "periods": len(ratios), "worst": worst, "ratio": ratio}


def parse_segment(text):
    """NAME:N:START:STOP, with the times in seconds."""
    parts = text.split(":")
    if len(parts) != 4:
        raise WaveformError(f"segment {text!r} is not NAME:N:START:STOP")
    name, n, start, stop = parts
    try:
        return name, int(n), float(start), float(stop)
    except ValueError as error:
        raise WaveformError(f"segment {text!r}: {error}") from error


def count_file(path, column, frequency, segments, vth):
    """Count figures of every segment of one divider output in a wrdata file, and their total."""
    time, waves = read_wrdata(path, [column])
    edges = crossings(time, waves[column], vth)
    figures = {}
    total = 0
    for name, n, start, stop in segments:
        if stop > time[-1] + 1e-15:
            raise WaveformError(f"segment {name} ends at {stop:g} s, after the data ({time[-1]:g} s)")
        result = segment_counts(edges, frequency, n, start, stop)
        figures[f"{name}_ratio"] = result["ratio"]
        figures[f"{name}_worst"] = result["worst"]
        figures[f"{name}_errors"] = result["errors"]
        total += result["errors"]
    figures["count_errors"] = total
    return figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.division")
    parser.add_argument("file", help="wrdata file with one divider output")
    parser.add_argument("--column", default="v(clk_div)", help="vector name of the divider output")
    parser.add_argument("--frequency", type=float, required=True, help="input frequency (Hz)")
    parser.add_argument("--segment", action="append", required=True,
                        help="NAME:N:START:STOP, one for each stretch with a fixed ratio")
    parser.add_argument("--vth", type=float, default=0.9, help="edge threshold (V)")
    args = parser.parse_args(argv)

    try:
        segments = [parse_segment(text) for text in args.segment]
        figures = count_file(args.file, args.column, args.frequency, segments, args.vth)
    except WaveformError as error:
        print(f"division: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
