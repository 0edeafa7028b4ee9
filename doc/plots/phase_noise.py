import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SIZE = (8.0, 3.4)
DPI = 90
STYLES = {
    "total": dict(color="black", lw=1.6),
    "free": dict(color="0.6", lw=1.0, ls=":"),
    "oscillator": dict(color="tab:red", lw=1.0),
    "regulator": dict(color="tab:orange", lw=1.0),
    "bias": dict(color="tab:brown", lw=1.0),
    "reference": dict(color="tab:blue", lw=1.0),
    "pump": dict(color="tab:green", lw=1.0),
    "resistor": dict(color="tab:purple", lw=1.0),
}


def read_spectrum(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "offset_hz" not in rows[0]:
        raise ValueError(f"{path}: no spectrum")
    columns = {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}
    return columns.pop("offset_hz"), {name[:-len("_dbc_hz")]: values for name, values in columns.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="phase_noise.py")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("spectra", nargs="+", help="LABEL=spectrum.csv from the noise bench")
    args = parser.parse_args(argv)

    try:
        panels = []
        for item in args.spectra:
            label, _, path = item.partition("=")
            panels.append((label, *read_spectrum(path)))
    except (OSError, ValueError) as error:
        print(f"phase_noise.py: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, len(panels), figsize=SIZE, dpi=DPI, sharey=True, squeeze=False)
    for axis, (label, offset, curves) in zip(axes[0], panels):
        inside = (offset >= 1e4) & (offset <= 25e6)
        for name, values in curves.items():
            axis.semilogx(offset[inside], values[inside], label=name, **STYLES.get(name, {}))
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.set_ylim(-170, -70)
        axis.grid(alpha=0.3, which="both")
    axes[0][0].set_ylabel("L (dBc/Hz), estimate")
    axes[0][-1].legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
