import argparse
import csv
import sys

import numpy as np

LEVELS = 5        # vlow, vmid - delta, vmid, vmid + delta, vhigh
VMID = 2
COUNT_RESOLUTION = 1 / 32
SUPPLY = 0.01     # frequency pull of a 5 % supply change
CHANNELS_MHZ = (800.0, 1000.0)


class TableError(ValueError):
    pass


# TUNING TABLES

def read_table(path):
    """Frequencies of an osc bench tuning.csv as an array of bands by levels (MHz)."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if not rows or set(rows[0]) != {"band", "vctrl_v", "f_mhz"}:
        raise TableError(f"{path}: expected the columns band,vctrl_v,f_mhz")

    points = {}
    for number, row in enumerate(rows, start=2):
        try:
            band = int(row["band"])
            vctrl = float(row["vctrl_v"])
            frequency = float(row["f_mhz"])
        except (TypeError, ValueError) as error:
            raise TableError(f"{path}, line {number}: {error}") from error
        if not np.isfinite(frequency) or frequency <= 0:
            raise TableError(f"{path}, line {number}: frequency {frequency}")
        points.setdefault(band, []).append((vctrl, frequency))

    bands = sorted(points)
    if bands != list(range(len(bands))) or len(bands) < 2:
        raise TableError(f"{path}: bands must run from 0 without a gap")
    table = []
    for band in bands:
        levels = sorted(points[band])
        if len(levels) != LEVELS:
            raise TableError(f"{path}: band {band} has {len(levels)} levels, expected {LEVELS}")
        frequencies = [frequency for _, frequency in levels]
        if np.any(np.diff(frequencies) <= 0):
            raise TableError(f"{path}: band {band} does not rise with vctrl")
        table.append(frequencies)
    return np.array(table)


# BUDGET

def nearest_bands(centres, targets):
    """Band whose vmid frequency lies nearest each target, and its residual f/target - 1."""
    ratio = centres[None, :] / targets[:, None] - 1
    chosen = np.argmin(np.abs(ratio), axis=1)
    return chosen, ratio[np.arange(len(targets)), chosen]


def served_bands(tables, channels=CHANNELS_MHZ):
    """Bands nearest some frequency of the channel range in any of the tables, and the largest
    distance from a frequency to its nearest band (half a band step)."""
    targets = np.linspace(channels[0], channels[1], 401)
    served = set()
    residual = 0.0
    for table in tables:
        chosen, error = nearest_bands(table[:, VMID], targets)
        served.update(chosen.tolist())
        residual = max(residual, float(np.max(np.abs(error))))
    return sorted(served), residual


def budget(cold, hot, channels=CHANNELS_MHZ, count=COUNT_RESOLUTION, supply=SUPPLY):
    """Fine range needed and available on each side of vmid after a temperature swing.

    A table made at one end of the temperature range and used at the other
    leaves the band's drift, half a band step, the count resolution and the
    supply's pull for the fine range. Figures are fractions of the frequency
    at vmid.
    """
    if cold.shape != hot.shape:
        raise TableError("the two tables hold different bands")
    served, residual = served_bands((cold, hot), channels)

    drift = hot[served, VMID] / cold[served, VMID] - 1
    below = {"cold": 1 - cold[served, 0] / cold[served, VMID],
             "hot": 1 - hot[served, 0] / hot[served, VMID]}
    above = {"cold": cold[served, -1] / cold[served, VMID] - 1,
             "hot": hot[served, -1] / hot[served, VMID] - 1}

    # A band that runs faster hot needs the range below vmid when hot and above it when cold.
    base = residual + count + supply
    need = {"below_hot": base + max(drift.max(), 0.0),
            "above_hot": base + max(-drift.min(), 0.0),
            "above_cold": base + max(drift.max(), 0.0),
            "below_cold": base + max(-drift.min(), 0.0)}
    have = {"below_hot": below["hot"].min(), "above_hot": above["hot"].min(),
            "above_cold": above["cold"].min(), "below_cold": below["cold"].min()}
    margin = {side: have[side] - need[side] for side in need}
    worst = min(margin, key=margin.get)
    return {"bands": served, "drift": dict(zip(served, drift.tolist())),
            "drift_max": float(drift.max()), "drift_min": float(drift.min()),
            "residual": residual, "count": count, "supply": supply, "need": need, "have": have,
            "margin": margin, "worst": worst}


# SEARCH LIMIT

def fine_range_per_64(tables, channels=CHANNELS_MHZ, count=COUNT_RESOLUTION):
    """FINE_RANGE_PER_64 of the logic from the tables of every corner.

    The least fine range on either side of vmid, over the bands that serve the channels in each
    table, less one count, in 64ths and rounded down. A band that the search keeps then never needs
    more range than the tables give, whichever way the count fell.
    """
    if not tables:
        raise TableError("no tables")
    least = None
    for table in tables:
        served, _ = served_bands((table,), channels)
        below = 1 - table[served, 0] / table[served, VMID]
        above = table[served, -1] / table[served, VMID] - 1
        side = float(min(below.min(), above.min()))
        least = side if least is None else min(least, side)
    per_64 = int(np.floor(64 * (least - count)))
    if per_64 < 1:
        raise TableError(f"a fine range of {100 * least:.1f} % leaves nothing beyond the count")
    return per_64


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fine-range budget of a band table made at one temperature end and used at the other")
    parser.add_argument("cold", help="tuning.csv of the osc bench at -40 C")
    parser.add_argument("hot", help="tuning.csv of the osc bench at 125 C")
    args = parser.parse_args(argv)
    try:
        result = budget(read_table(args.cold), read_table(args.hot))
    except TableError as error:
        print(f"band_drift: {error}", file=sys.stderr)
        return 2

    print(f"bands = {result['bands'][0]} to {result['bands'][-1]}")
    for band, drift in result["drift"].items():
        print(f"drift_b{band}_pct = {100 * drift:.2f}")
    print(f"drift_max_pct = {100 * result['drift_max']:.2f}")
    print(f"drift_min_pct = {100 * result['drift_min']:.2f}")
    print(f"residual_pct = {100 * result['residual']:.2f}")
    print(f"count_pct = {100 * result['count']:.2f}")
    print(f"supply_pct = {100 * result['supply']:.2f}")
    for side in result["need"]:
        print(f"{side}_need_pct = {100 * result['need'][side]:.2f}")
        print(f"{side}_have_pct = {100 * result['have'][side]:.2f}")
    print(f"margin_pct = {100 * result['margin'][result['worst']]:.2f}")
    print(f"worst_side = {result['worst']}")
    return 0 if result["margin"][result["worst"]] >= 0 else 1


if __name__ == "__main__":
    sys.exit(main())
