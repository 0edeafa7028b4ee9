import argparse
import json
import math
import multiprocessing
import resource
import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from model import loop, sequence

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "rtl" / "pll_control_params.svh"
TWO_PI = 2.0 * math.pi
CONTROL_RANGE = (0.45, 1.25)  # V, the ends of the model bench's tuning curves


class FigureError(ValueError):
    pass


# MEASURED FIGURES

def load(path):
    """Figures that the model bench measured: a flat JSON object of numbers and lists of numbers."""
    try:
        with open(path) as handle:
            figures = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise FigureError(f"cannot read {path}: {error}") from error
    if not isinstance(figures, dict) or not figures:
        raise FigureError(f"{path}: not an object of figures")
    for name, value in figures.items():
        values = value if isinstance(value, list) else [value]
        if not values or not all(isinstance(x, (int, float)) and not isinstance(x, bool)
                                 and math.isfinite(x) for x in values):
            raise FigureError(f"{path}: {name} is not a finite number or list of numbers")
    return figures


def need(figures, name):
    if name not in figures:
        raise FigureError(f"the bench gave no figure {name}")
    return figures[name]


def bands_at(figures, prefix, required=True):
    """{band: frequency} from figures named PREFIX_B."""
    found = {}
    for name, value in figures.items():
        if name.startswith(prefix + "_") and name[len(prefix) + 1:].isdigit():
            found[int(name[len(prefix) + 1:])] = float(value)
    if not found and required:
        raise FigureError(f"the bench gave no {prefix}_B figures")
    return found


# LOOP FILTER

def read_impedance(path):
    """Frequency and complex impedance from an ngspice wrdata file of real and imaginary parts."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FigureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != 4:
        raise FigureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected 4 columns")
    if not np.all(np.isfinite(data)) or not np.array_equal(data[:, 0], data[:, 2]):
        raise FigureError(f"{path}: the two frequency columns differ or hold non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise FigureError(f"{path}: frequency does not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


def filter_admittance(f, r, c1, c2):
    s = 1j * TWO_PI * np.asarray(f)
    return s * c2 + s * c1 / (1 + s * r * c1)


def fit_filter(f, z, tolerance=0.02):
    """R, C1 and C2 of a second-order filter (R in series with C1, C2 across both) from its impedance.

    The fit runs on the admittance, each point weighted by its own size, so that the low band (C1 + C2),
    the zero (R C1) and the high band (C2) count alike. A fit whose rms error exceeds the tolerance is
    refused, because the data then do not come from such a filter.
    """
    f = np.asarray(f, dtype=float)
    y = 1.0 / np.asarray(z)
    if not np.all(np.isfinite(y)):
        raise FigureError("impedance holds zeros or non-finite values")

    # Starting point: total capacitance from the lowest point, C2 from the highest, R from the real part
    w = TWO_PI * f
    total = y[0].imag / w[0]
    c2 = y[-1].imag / w[-1]
    real = y.real.max()
    if not (total > 0 and c2 > 0 and real > 0 and total > c2):
        raise FigureError("impedance does not look like a capacitive filter")
    start = np.log([1.0 / real, total - c2, c2])

    def miss(x):
        model = filter_admittance(f, *np.exp(x))
        error = (model - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    result = least_squares(miss, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    r, c1, c2 = np.exp(result.x)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or rms > tolerance:
        raise FigureError(f"filter fit leaves {100 * rms:.2g} % rms error")
    return {"r": float(r), "c1": float(c1), "c2": float(c2), "rms": rms}


# BAND SEARCH

class Unmeasured(KeyError):
    pass


class Counts(dict):
    def __missing__(self, band):
        raise Unmeasured(band)


def search_state(frequencies, params, fref=50e6):
    """Where the logic's search stands with the bands counted so far.

    frequencies maps the bands counted so far to their frequency at vmid (Hz). Returns the band that the
    search needs next (None when every channel has its band), the bands that it may need right after that
    one, whatever its count, and the band of every channel whose search has ended.
    """
    counts = Counts(sequence.band_counts({b: f / 1e6 for b, f in frequencies.items()}, params, fref / 1e6))
    need, decided = None, {}
    for channel in sorted(sequence.CHANNELS):
        # channels are searched in order, so the first ones end as they would in the whole search
        try:
            outcome = sequence.search(counts, params, [n for n in sequence.CHANNELS if n <= channel])
        except Unmeasured as missing:
            need = missing.args[0]
            break
        decided[channel] = outcome.bands[channel]
    ahead = []
    if need is not None:
        # the search only compares a count with the channels' targets, so a count on either side of each
        # target gives every path that it can take
        targets = [sequence.target_count(n, params) for n in sequence.CHANNELS]
        for count in sorted({target + step for target in targets for step in (-1, 0)}):
            trial = Counts(counts)
            trial[need] = count
            try:
                sequence.search(trial, params)
            except Unmeasured as missing:
                if missing.args[0] not in ahead:
                    ahead.append(missing.args[0])
    return need, ahead, decided


def next_band(frequencies, params, fref=50e6):
    """The band that the logic's search needs next, or None when every channel has its band."""
    return search_state(frequencies, params, fref)[0]


def table(frequencies, params, fref=50e6):
    counts = sequence.band_counts({b: f / 1e6 for b, f in frequencies.items()}, params, fref / 1e6)
    return counts, sequence.search(counts, params)


def worst_residual(frequencies, band, n, params, fref=50e6):
    """Half the step from the kept band to its measured neighbour across the target, plus one count.

    The search ends between two adjacent codes, so both sides of the target are measured. At an end of the
    bank the band's own miss replaces the half step.
    """
    target = n * fref
    count = sequence.SEARCH_MODULUS * fref / params["BAND_COUNT_CYCLES"]
    here = frequencies[band]
    across = [frequencies[b] for b in (band - 1, band + 1)
              if b in frequencies and (frequencies[b] - target) * (here - target) <= 0]
    if across:
        half = max(abs(here - f) for f in across) / 2
    else:
        half = abs(here - target)
    return (half + count) / target


# TUNING

def tuning_curve(vctrl, frequency):
    """Tuning curve through measured points, monotone between them and flat beyond."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0) or np.any(frequency <= 0):
        raise FigureError("a tuning curve needs two or more distinct points of positive frequency")
    curve = PchipInterpolator(vctrl, frequency)
    slope = curve.derivative()

    def tuning(v):
        return curve(np.clip(np.asarray(v, dtype=float), vctrl[0], vctrl[-1]))

    tuning.slope = lambda v: float(slope(np.clip(v, vctrl[0], vctrl[-1])))
    tuning.span = (float(vctrl[0]), float(vctrl[-1]))
    return tuning


def pump_at(figures, vctrl):
    levels = need(figures, "pump_vctrl")
    up = np.interp(vctrl, levels, need(figures, "pump_up_a"))
    down = np.interp(vctrl, levels, need(figures, "pump_dn_a"))
    if up <= 0 or down <= 0:
        raise FigureError(f"pump currents {up:.3g} A and {down:.3g} A at {vctrl:.3g} V: a sign is swapped")
    return float(up), float(down)


def band_tuning(figures, prefix, band):
    return tuning_curve(need(figures, f"{prefix}_{band}_vctrl"), need(figures, f"{prefix}_{band}_f"))


def loop_params(figures, n, tuning, fref=50e6):
    """Loop parameters of channel n on a band, at the control voltage where the band reaches the channel."""
    low, high = tuning.span
    vlock = loop.lock_voltage(tuning, n * fref, low, high)
    up, down = pump_at(figures, vlock)
    params = loop.LoopParams(
        fref=fref, n=n, kvco=tuning.slope(vlock), icp_up=up, icp_dn=down,
        r=need(figures, "filter_r"), c1=need(figures, "filter_c1"), c2=need(figures, "filter_c2"),
        delay=need(figures, "detector_delay_s") + need(figures, "divider_delay_s"),
        tune_pole=need(figures, "tune_pole_s"), reset=need(figures, "reset_s"))
    return params, vlock


def unserved(figures, outcome, fref=50e6):
    """Channels that the search marks failed, or whose lock voltage on the kept band lies outside the control
    range, in rising order."""
    low, high = CONTROL_RANGE
    missed = set(outcome.failed)
    for n, band in outcome.bands.items():
        if n in missed:
            continue
        tuning = band_tuning(figures, "tuning", band)
        if tuning.span[0] > low or tuning.span[1] < high:
            raise FigureError(f"band {band}'s tuning curve spans {tuning.span[0]:.3g} to {tuning.span[1]:.3g} V, "
                              f"short of the control range {low} to {high} V")
        reach = sorted(float(tuning(v)) for v in (low, high))
        if not reach[0] <= n * fref <= reach[1]:
            missed.add(n)
    return sorted(missed)


def gain_figures(p):
    """Kvco/f (%/V) at the channel and Icp R (mV), with the pump current that sets the gain in lock."""
    return 100.0 * p.kvco / (p.n * p.fref), 1e3 * loop.pump_gain(p) * p.r


# SUPPLY RIPPLE

def edge_phasor(edges, frequency):
    """Displacement of a train of edges at one modulation frequency, as a complex amplitude (s).

    The edge times are fitted with a quadratic in the edge number, for the carrier and its slow drift,
    plus a sine and cosine at the modulation frequency. The returned phasor p gives the displacement
    Re(p exp(j w t)).
    """
    edges = check_train(edges, frequency)
    return fit_phasor(edges, edges, frequency)


def check_train(edges, frequency):
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 20 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise FigureError(f"{len(edges)} edges, too few or out of order to fit")
    period = np.median(np.diff(edges))
    if np.any(np.abs(np.diff(edges) / period - 1) > 0.2):
        raise FigureError("edge spacing varies by more than 20 %, so an edge is missing or doubled")
    if (edges[-1] - edges[0]) * frequency < 0.9:
        raise FigureError("the edges cover less than one modulation period")
    return edges


def fit_phasor(displacement, times, frequency):
    k = np.arange(len(times), dtype=float)
    w = TWO_PI * frequency
    basis = np.column_stack([np.ones_like(k), k, k ** 2, np.cos(w * times), np.sin(w * times)])
    scale = np.abs(basis).max(axis=0)
    solution, *_ = np.linalg.lstsq(basis / scale, displacement, rcond=None)
    solution /= scale
    return complex(solution[3], -solution[4])


def pair_edges(edges, quiet):
    """The edges of a modulated run and of the same run without modulation, edge for edge.

    The first edges of the two may be one apart where an edge sits at the start of the window, and the
    longer train is cut to the shorter. Every pair must lie within a quarter period.
    """
    edges = np.asarray(edges, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    if len(edges) < 2 or len(quiet) < 2:
        raise FigureError(f"{len(edges)} and {len(quiet)} edges, too few to pair")
    period = np.median(np.diff(quiet))
    if abs(edges[0] - quiet[0]) > period / 2:
        if edges[0] < quiet[0]:
            edges = edges[1:]
        else:
            quiet = quiet[1:]
    count = min(len(edges), len(quiet))
    edges, quiet = edges[:count], quiet[:count]
    if np.any(np.abs(edges - quiet) > period / 4):
        raise FigureError("the runs with and without ripple do not pair edge for edge")
    return edges, quiet


def difference_phasor(edges, quiet, frequency):
    """Displacement of a train of edges against the same run without modulation, as a complex amplitude (s).

    Whatever both runs share, such as the settling of the regulator from its operating point, drops out
    of the difference. The difference is fitted in the same way as edge_phasor.
    """
    edges, quiet = pair_edges(check_train(edges, frequency), check_train(quiet, frequency))
    return fit_phasor(edges - quiet, quiet, frequency)


def read_ripple(path, threshold):
    """Rising edges of the tank's differential crossing and of the LO from a wrdata file (tank, lo)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FigureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 4 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: expected four finite columns (time, tank, time, lo)")
    time = data[:, 0]
    if not np.array_equal(time, data[:, 2]) or np.any(np.diff(time) <= 0):
        raise FigureError(f"{path}: time columns differ or do not rise")
    return rising(time, data[:, 1], 0.0), rising(time, data[:, 3], threshold)


def rising(time, value, threshold):
    above = np.asarray(value) >= threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def ripple_jitter(ripple, quiet, frequency, oscillator_transfer):
    """Peak-to-peak LO jitter (s) under supply ripple, in lock.

    ripple and quiet are (tank, lo) edge trains of the same run with and without ripple. The tank's own
    modulation passes to the LO through the loop's oscillator transfer. The LO buffer adds its delay
    modulation after the loop, so it passes whole.
    """
    tank = difference_phasor(ripple[0], quiet[0], frequency)
    lo = difference_phasor(ripple[1], quiet[1], frequency)
    closed = oscillator_transfer * tank + (lo - tank)
    return {"open_s": 2 * abs(lo), "tank_s": 2 * abs(tank), "closed_s": 2 * abs(closed)}


# REPORT

def hop_figures(figures, prefix, bands, residuals, params, fref, phases):
    """Time from the channel change to 50 ppm and 5 degrees for channels on the given bands.

    residuals: channel to the LO's offset from the channel at vmid, as a fraction. None takes both signs
    of the worst residual that the table allows.
    """
    vmid = need(figures, "vmid")
    lead = sequence.hop(params)["preset_rise"] / fref

    def hop(n):
        band = bands[n]
        tuning = band_tuning(figures, prefix, band)
        low, high = (float(tuning(v)) for v in tuning.span)
        if not low <= n * fref <= high:
            return math.inf
        p, _ = loop_params(figures, n, tuning, fref)
        residual = residuals[n]
        if residual is None:
            residual = worst_residual(bands_at(figures, "vmid"), band, n, params, fref)
            acquire = loop.worst_hop_time(p, residual, vmid, tuning=tuning, phases=phases,
                                          preset_cycles=params["PRESET_CYCLES"])
        else:
            acquire = max(loop.hop_time(p, residual, vmid, tuning=tuning, phase_deg=phase,
                                        preset_cycles=params["PRESET_CYCLES"]) for phase in phases)
        return lead + acquire

    channels = list(bands)
    return dict(zip(channels, side_by_side(hop, channels)))


# Channels run in forked workers, which inherit the closure, so nothing but the channel and its time is pickled
_task = None


def _run_task(item):
    return _task(item)


def side_by_side(function, items):
    global _task
    if len(items) < 2:
        return [function(item) for item in items]
    _task = function
    try:
        with multiprocessing.get_context("fork").Pool(len(items)) as pool:
            return pool.map(_run_task, items)
    finally:
        _task = None


def cpu_seconds():
    """CPU time of this process and its finished workers."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def report(figures, ripple_path=None, quiet_path=None, params_path=PARAMS, phases=tuple(range(-150, 180, 60))):
    params = sequence.read_params(params_path)
    fref = need(figures, "fref")
    vmid = need(figures, "vmid")
    lines = []

    # ripple edges first, so a bad file fails before the hops
    if ripple_path is not None:
        if quiet_path is None:
            raise FigureError("the ripple run needs the same run without ripple")
        threshold = need(figures, "vdd") / 2
        ripple_edges = read_ripple(ripple_path, threshold)
        quiet_edges = read_ripple(quiet_path, threshold)

    # band table at this temperature and at the other end
    here = bands_at(figures, "vmid")
    counts, search = table(here, params, fref)
    other = bands_at(figures, "other_vmid")
    _, stale = table(other, params, fref)

    # Served channels. Every loop figure below is taken on these alone. With none served, or with the
    # ripple run's channel 18 unserved, the report fails instead of leaving figures out.
    missed = unserved(figures, search, fref)
    served = [n for n in sequence.CHANNELS if n not in missed]
    lines += [("unserved_channels", len(missed)), ("unserved_first", missed[0] if missed else 0)]
    lines += [("unserved_channel", n) for n in missed]
    if not served:
        raise FigureError(f"no channel is served (unserved {missed}), so the loop has no figure")
    if ripple_path is not None and 18 in missed:
        raise FigureError("channel 18 is unserved, so the ripple run on its band has no closed loop")

    # loop of every served channel
    loops = {}
    for n in served:
        band = search.bands[n]
        tuning = band_tuning(figures, "tuning", band)
        p, vlock = loop_params(figures, n, tuning, fref)
        fc, pm = loop.crossover(p)
        kvco_f, icp_r = gain_figures(p)
        loops[n] = p
        lines += [("band", band), ("vlock_v", vlock), ("kvco_mhz_v", p.kvco / 1e6),
                  ("kvco_f_pct_v", kvco_f), ("icp_r_mv", icp_r),
                  ("bw_mhz", fc / 1e6), ("pm_deg", pm), ("bw3db_mhz", loop.bandwidth_3db(p) / 1e6)]

    # Hops after a cold start, from the worst residual of the table. A hop to an unserved channel parks
    # with cal_fail in the logic, so it has no time and is left out here and on the stale table.
    up = [n for n in sequence.CHANNELS[1:] if n in served]
    down = [n for n in sequence.CHANNELS[-2::-1] if n in served]
    hops = hop_figures(figures, "tuning", {n: search.bands[n] for n in served}, {n: None for n in served},
                       params, fref, phases)
    for n in served:
        if math.isinf(hops[n]):
            hops[n] = relock(figures, counts, n, params, fref, phases)
    for n in up + down:
        lines.append(("hop_us", hops[n] * 1e6))

    # hops on a table made at the other end of the temperature range
    residuals = {}
    for n in served:
        band = stale.bands.get(n)
        if band is None:
            raise FigureError(f"the other end's search gives no band for channel {n}")
        residuals[n] = float(band_tuning(figures, "tuning", band)(vmid)) / (n * fref) - 1.0
    stale_hops = hop_figures(figures, "tuning", {n: stale.bands[n] for n in served}, residuals, params, fref,
                             phases)
    for n in served:
        if math.isinf(stale_hops[n]):
            stale_hops[n] = relock(figures, counts, n, params, fref, phases)
    for n in up + down:
        lines.append(("hop_stale_us", stale_hops[n] * 1e6))
    for n in served:
        lines.append(("stale_residual_pct", 100 * residuals[n]))

    # Cold start with the slowest acquisition. Channel 16 is the word at reset, and when it is unserved
    # the start parks there with cal_fail, so the figure is taken on the lowest served channel.
    t_vreg = need(figures, "t_vreg_ok_s")
    start = sequence.cold_start(counts, params, math.ceil(t_vreg * fref), channel=served[0])
    acquire = max(hops[n] - sequence.hop(params)["release"] / fref for n in served)
    lines += [("search_visits", len(start["visits"])),
              ("cold_start_us", (start["release"] / fref + acquire) * 1e6)]

    # supply ripple
    lines.append(("psrr_db", need(figures, "psrr_db")))
    if ripple_path is not None:
        middle = loops[18]
        frequency = need(figures, "ripple_hz")
        transfer = complex(loop.closed_loop(middle, np.array([frequency]))["oscillator"][0])
        jitter = ripple_jitter(ripple_edges, quiet_edges, frequency, transfer)
        lines += [("ripple_open_ps", jitter["open_s"] * 1e12), ("ripple_jitter_ps", jitter["closed_s"] * 1e12)]
    return lines


def relock(figures, counts, n, params, fref, phases):
    """A hop that never settles: the lock timeout, a new search of the channel and its acquisition."""
    outcome = sequence.research(counts, params, n)
    band = outcome["band"]
    tuning = band_tuning(figures, "tuning", band)
    p, _ = loop_params(figures, n, tuning, fref)
    residual = worst_residual(bands_at(figures, "vmid"), band, n, params, fref)
    acquire = loop.worst_hop_time(p, residual, need(figures, "vmid"), tuning=tuning, phases=phases, preset_cycles=0)
    lead = sequence.hop(params)["release"]
    return (lead + outcome["release"]) / fref + acquire


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.figures")
    commands = parser.add_subparsers(dest="command", required=True)
    fit = commands.add_parser("filter", help="R, C1 and C2 from a wrdata file of the filter's impedance")
    fit.add_argument("file")
    search = commands.add_parser("search", help="next band that the logic counts, from a JSON of band frequencies")
    search.add_argument("file")
    search.add_argument("--prefix", default="vmid")
    everything = commands.add_parser("report", help="loop, hop, cold-start and ripple figures")
    everything.add_argument("file")
    everything.add_argument("--ripple")
    everything.add_argument("--quiet", help="the ripple run's deck without ripple")
    args = parser.parse_args(argv)

    try:
        if args.command == "filter":
            values = fit_filter(*read_impedance(args.file))
            lines = [("filter_r", values["r"]), ("filter_c1", values["c1"]), ("filter_c2", values["c2"]),
                     ("filter_fit_pct", 100 * values["rms"])]
        elif args.command == "search":
            figures = load(args.file)
            params = sequence.read_params(PARAMS)
            known = bands_at(figures, args.prefix, required=False)
            band, ahead, decided = search_state(known, params, need(figures, "fref"))
            if band is None:
                _, outcome = table(known, params, need(figures, "fref"))
                lines = [(f"band_{n}", b) for n, b in sorted(outcome.bands.items())]
            else:
                lines = [("need", band)] + [("ahead", b) for b in ahead]
                lines += [(f"band_{n}", b) for n, b in sorted(decided.items())]
        else:
            lines = report(load(args.file), args.ripple, args.quiet)
            lines.append(("python_cpu_s", cpu_seconds()))
    except (FigureError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
