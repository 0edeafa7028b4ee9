import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# The script is run by path, so the project root is added for model.edges
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.edges import (DEFAULT_COLUMNS, WaveformError, edges_from_file, lock_figures,
                         phase_errors, read_wrdata, usable_reference)

SIZE = (6.0, 3.6)
DPI = 90


def read_tuning(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not rows:
        raise WaveformError(f"{path}: no data")
    missing = {"band", "vctrl_v", "f_mhz"} - set(rows[0])
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(sorted(missing))}")
    try:
        band = np.array([int(row["band"]) for row in rows])
        vctrl = np.array([float(row["vctrl_v"]) for row in rows])
        frequency = np.array([float(row["f_mhz"]) for row in rows])
    except (TypeError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error
    return band, vctrl, frequency


# TUNING CURVES

def plot_tuning(csv_path, output):
    band, vctrl, frequency = read_tuning(csv_path)
    codes = np.unique(band)
    colours = plt.cm.viridis(np.linspace(0, 1, len(codes)))

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.axhspan(800, 1000, color="0.9", zorder=0)
    for code, colour in zip(codes, colours):
        mine = band == code
        order = np.argsort(vctrl[mine])
        axes.plot(vctrl[mine][order], frequency[mine][order], color=colour, marker=".", ms=3, lw=1)
        axes.annotate(str(code), (vctrl[mine][order][-1], frequency[mine][order][-1]),
                      xytext=(3, 0), textcoords="offset points", fontsize=7, va="center")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("f (MHz)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


# LOCK TRANSIENT

def plot_lock(edges_path, vctrl_path, output, n, fref, vth, band, columns, names):
    stop, (ref_edges, div_edges, lo_edges) = edges_from_file(edges_path, columns, names, vth)
    vctrl_time, vctrl = read_wrdata(vctrl_path, ["vctrl"])
    figures = lock_figures(ref_edges, div_edges, lo_edges, n, fref, stop=stop, band=band)
    cycles = usable_reference(ref_edges, fref, stop)
    phase = phase_errors(cycles, div_edges, fref)
    mean = figures["phase_mean_deg"]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    top.plot(vctrl_time * 1e6, vctrl["vctrl"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(cycles * 1e6, phase, marker=".", ms=2, lw=0.6)
    for edge in (mean - band, mean + band):
        bottom.axhline(edge, color="0.5", ls="--", lw=0.6)
    if np.isfinite(figures["settle_us"]):
        bottom.axvline(figures["settle_us"], color="C3", lw=0.6)
    bottom.set_ylim(mean - 6 * band, mean + 6 * band)
    bottom.set_ylabel("phase error (deg)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot.py")
    commands = parser.add_subparsers(dest="command", required=True)

    tuning = commands.add_parser("tuning", help="tuning curves per band")
    tuning.add_argument("csv", help="band,vctrl_v,f_mhz")
    tuning.add_argument("output")

    lock = commands.add_parser("lock", help="vctrl and phase error per cycle")
    lock.add_argument("edges", help="wrdata of the reference, divider and LO")
    lock.add_argument("vctrl", help="wrdata of vctrl")
    lock.add_argument("output")
    lock.add_argument("--n", type=int, default=20)
    lock.add_argument("--fref", type=float, default=50e6)
    lock.add_argument("--vth", type=float, default=0.9)
    lock.add_argument("--band", type=float, default=5.0, help="degrees")
    lock.add_argument("--columns", default=" ".join(DEFAULT_COLUMNS))
    lock.add_argument("--ref", default=DEFAULT_COLUMNS[0])
    lock.add_argument("--div", default=DEFAULT_COLUMNS[1])
    lock.add_argument("--lo", default=DEFAULT_COLUMNS[2], help="LO column, or none for a behavioural run")
    args = parser.parse_args(argv)

    try:
        if args.command == "tuning":
            plot_tuning(args.csv, args.output)
        else:
            lo = None if args.lo == "none" else args.lo
            plot_lock(args.edges, args.vctrl, args.output, args.n, args.fref, args.vth,
                      args.band, args.columns.split(), (args.ref, args.div, lo))
    except WaveformError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
