import argparse
import sys

import numpy as np

from model.edges import WaveformError, crossings, phase_errors, read_wrdata

DEFAULT_COLUMNS = ("v(clk_ref)", "v(clk_div)", "v(vctrl)")

# Uniform samples a reference cycle after resampling, about 10 ps at 50 MHz
SAMPLES_PER_CYCLE = 2048


# WINDOW

def cycle_window(ref_edges, fref, cycles):
    """Start and stop of the last whole reference cycles, taken at reference edges."""
    if cycles < 1:
        raise WaveformError(f"cycles must be positive (got {cycles})")
    if len(ref_edges) < cycles + 1:
        raise WaveformError(f"only {max(len(ref_edges) - 1, 0)} reference cycles, {cycles} needed")
    start, stop = ref_edges[-(cycles + 1)], ref_edges[-1]
    if abs((stop - start) * fref / cycles - 1.0) > 0.01:
        raise WaveformError(
            f"{cycles} reference cycles span {(stop - start) * 1e9:.4g} ns, "
            f"which does not match fref {fref:.4g} Hz")
    return start, stop


# RIPPLE

def harmonics(time, value, start, stop, cycles, count):
    """Peak amplitudes of the first count harmonics of the cycle rate over [start, stop].

    The window holds exactly `cycles` periods. A straight line is fitted and
    removed first, so that the loop's slow drift does not read as ripple.
    """
    if count < 1:
        raise WaveformError(f"count must be positive (got {count})")
    if time[0] > start or time[-1] < stop:
        raise WaveformError("the waveform does not cover the window")
    points = cycles * SAMPLES_PER_CYCLE
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, value)
    offset = grid - start
    samples = samples - np.polyval(np.polyfit(offset, samples, 1), offset)
    spectrum = np.fft.rfft(samples) / points
    return 2.0 * np.abs(spectrum[cycles * np.arange(1, count + 1)])


def sidebands_dbc(amplitudes, kvco, fref):
    """Narrowband FM sideband of each harmonic: 20 log10(Kvco V_k / (2 k fref))."""
    if kvco <= 0 or fref <= 0:
        raise WaveformError(f"kvco and fref must be positive (kvco {kvco}, fref {fref})")
    amplitudes = np.asarray(amplitudes, dtype=float)
    order = np.arange(1, len(amplitudes) + 1)
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(kvco * amplitudes / (2.0 * order * fref))


def worst_sideband(sidebands):
    """Harmonic number (from 1) and level of the highest sideband."""
    sidebands = np.asarray(sidebands, dtype=float)
    if len(sidebands) == 0 or np.any(np.isnan(sidebands)):
        raise WaveformError("no sideband levels")
    index = int(np.argmax(sidebands))
    return index + 1, float(sidebands[index])


# FIGURES

def spur_figures(time, ref, div, vctrl, kvco, fref, cycles=20, count=10, vth=0.9, lock_deg=5.0):
    ref_edges = crossings(time, ref, vth)
    div_edges = crossings(time, div, vth)
    usable = ref_edges[ref_edges <= time[-1] - 0.5 / fref]
    start, stop = cycle_window(usable, fref, cycles)

    inside = usable[(usable > start) & (usable <= stop)]
    phase = phase_errors(inside, div_edges, fref)
    mean = float(np.mean(phase))
    # A static offset is allowed, as long as the phase holds still around it
    wander = float(np.max(np.abs(phase - mean)))
    if wander > lock_deg:
        raise WaveformError(
            f"phase error moves {wander:.3g} degrees from its mean in the window, so the loop is not in lock")

    amplitudes = harmonics(time, vctrl, start, stop, cycles, count)
    harmonic, level = worst_sideband(sidebands_dbc(amplitudes, kvco, fref))
    return {
        "spur_dbc": level,
        "spur_harmonic": harmonic,
        "ripple_mv": 1e3 * amplitudes[harmonic - 1],
        "phase_offset_deg": mean,
        "phase_offset_ps": mean / 360.0 / fref * 1e12,
    }


def offset_figures(time, ref, div, fref, last=10, vth=0.9):
    """Phase error of the first reference cycle and its mean over the last cycles, in ps.

    Positive means the divider edge comes after the reference edge.
    """
    if last < 1:
        raise WaveformError(f"last must be positive (got {last})")
    ref_edges = crossings(time, ref, vth)
    div_edges = crossings(time, div, vth)
    usable = ref_edges[ref_edges <= time[-1] - 0.5 / fref]
    start, stop = cycle_window(usable, fref, last)
    window = usable[(usable > start) & (usable <= stop)]
    scale = 1e12 / 360.0 / fref
    first = phase_errors(usable[:1], div_edges, fref)[0] * scale
    return {"first_ps": float(first), "last_ps": float(np.mean(phase_errors(window, div_edges, fref)) * scale)}


def spur_from_file(path, kvco, fref, cycles=20, count=10, vth=0.9, lock_deg=5.0,
                   columns=DEFAULT_COLUMNS):
    columns = list(columns)
    time, waves = read_wrdata(path, columns)
    ref, div, vctrl = (waves[name] for name in columns)
    return spur_figures(time, ref, div, vctrl, kvco, fref, cycles=cycles, count=count,
                        vth=vth, lock_deg=lock_deg)


def offset_from_file(path, fref, last=10, vth=0.9, columns=DEFAULT_COLUMNS):
    """Offsets from a wrdata file whose first two vectors are the reference and the divider."""
    columns = list(columns)
    time, waves = read_wrdata(path, columns)
    return offset_figures(time, waves[columns[0]], waves[columns[1]], fref, last=last, vth=vth)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.spur")
    commands = parser.add_subparsers(dest="command", required=True)

    spur = commands.add_parser("spur", help="reference spur and static phase offset in lock")
    spur.add_argument("file", help="wrdata file of the reference, the divider and vctrl")
    spur.add_argument("--kvco", type=float, required=True, help="oscillator gain (Hz/V)")
    spur.add_argument("--fref", type=float, default=50e6, help="reference frequency (Hz)")
    spur.add_argument("--cycles", type=int, default=20, help="reference cycles in the window")
    spur.add_argument("--harmonics", type=int, default=10, help="harmonics of fref to search")
    spur.add_argument("--vth", type=float, default=0.9, help="edge threshold (V)")
    spur.add_argument("--lock-deg", type=float, default=5.0,
                      help="largest move of the phase error from its mean for the loop to count as locked (degrees)")
    spur.add_argument("--columns", default=" ".join(DEFAULT_COLUMNS),
                      help="reference, divider and vctrl vectors in the order of the wrdata command")

    offset = commands.add_parser("offset", help="phase error of the first cycle and of the last cycles")
    offset.add_argument("file", help="wrdata file of the reference and the divider")
    offset.add_argument("--fref", type=float, default=50e6, help="reference frequency (Hz)")
    offset.add_argument("--last", type=int, default=10, help="cycles averaged at the end")
    offset.add_argument("--vth", type=float, default=0.9, help="edge threshold (V)")
    offset.add_argument("--columns", default=" ".join(DEFAULT_COLUMNS),
                        help="vectors in the order of the wrdata command, the reference and the divider first")
    args = parser.parse_args(argv)

    columns = args.columns.split()
    if args.command == "spur" and len(columns) != 3:
        print("spur: --columns needs three names", file=sys.stderr)
        return 1
    if len(columns) < 2:
        print("spur: --columns needs the reference and the divider", file=sys.stderr)
        return 1
    try:
        if args.command == "spur":
            figures = spur_from_file(args.file, args.kvco, args.fref, cycles=args.cycles,
                                     count=args.harmonics, vth=args.vth, lock_deg=args.lock_deg,
                                     columns=columns)
        else:
            figures = offset_from_file(args.file, args.fref, last=args.last, vth=args.vth,
                                       columns=columns)
    except WaveformError as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
