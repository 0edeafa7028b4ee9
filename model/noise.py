import argparse
import fnmatch
import json
import math
import re
import sys

import numpy as np

from model import isf as isf_module
from model.edges import WaveformError, read_wrdata
from model.loop import LoopParams, closed_loop

BOLTZMANN = 1.380649e-23
TWO_PI = 2 * math.pi

# The reference is taken as a typical 50 MHz crystal oscillator, not a measured part. These are its assumed
# single-sideband phase noise points (offset in Hz, dBc/Hz), with the floor held beyond the last one.
REFERENCE_XO = ((1e2, -120.0), (1e3, -140.0), (1e4, -150.0), (1e5, -155.0), (1e6, -157.0))

# Short-circuit noise current of every held deck, in copy order: each node pair's p side, n side, and p less n
SIDES = ("p", "n", "d")
PAIRS = ("a", "b")
CLASSES = {"xosc": "oscillator", "xldo": "regulator", "xbias": "bias"}


class NoiseError(ValueError):
    pass


# SPECTRA

def check_spectrum(f, values, name):
    f = np.asarray(f, dtype=float)
    values = np.asarray(values, dtype=float)
    if f.ndim != 1 or f.shape != values.shape or len(f) < 2:
        raise NoiseError(f"{name}: frequencies and values differ in shape")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name}: non-finite value")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise NoiseError(f"{name}: frequencies must be positive and increasing")
    return f, values


def interpolate_db(f, db, at):
    """Values in dB interpolated on log frequency, which is straight-line interpolation on a log-log plot."""
    return np.interp(np.log(at), np.log(f), db)


def integrated_jitter(f, l_dbc_hz, f0, low=1e4, high=25e6):
    """RMS jitter (s) from single-sideband phase noise L (dBc/Hz) integrated from low to high.

    The phase variance is twice the integral of L, since L is half the single-sided phase spectrum.
    """
    f, l_dbc_hz = check_spectrum(f, l_dbc_hz, "phase noise")
    if not f0 > 0 or not 0 < low < high:
        raise NoiseError("carrier and band must be positive, with low below high")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the spectrum covers {f[0]:.3g} to {f[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    grid = np.geomspace(low, high, 4000)
    density = 10 ** (interpolate_db(f, l_dbc_hz, grid) / 10)
    variance = 2 * np.trapezoid(density, grid)
    return math.sqrt(variance) / (TWO_PI * f0)


def fom(l_dbc_hz, f0, offset, power_w):
    """Oscillator figure of merit, L - 20 log(f0 / offset) + 10 log(P / 1 mW), lower is better."""
    if not (f0 > 0 and offset > 0 and power_w > 0) or not math.isfinite(l_dbc_hz):
        raise NoiseError("figure of merit needs a finite L and positive f0, offset and power")
    return l_dbc_hz - 20 * math.log10(f0 / offset) + 10 * math.log10(power_w / 1e-3)


def to_dbc(s_phi):
    """Single-sided phase spectrum (rad^2/Hz) to L (dBc/Hz)."""
    return 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float), 1e-300) / 2)


def reference_spectrum(f, points=REFERENCE_XO):
    """Single-sided phase spectrum (rad^2/Hz) of the assumed reference oscillator."""
    offsets, levels = np.array(points).T
    db = np.interp(np.log(f), np.log(offsets), levels)
    return 2 * 10 ** (db / 10)


# NGSPICE RAW FILES

def read_raw(path):
    """Names and data (points by variables) of a real binary ngspice raw file."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    header, marker, body = content.partition(b"Binary:\n")
    if not marker:
        raise NoiseError(f"{path}: not a binary raw file")
    lines = header.decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for k, line in enumerate(lines):
        if line.startswith("Variables:"):
            for entry in lines[k + 1:]:
                parts = entry.split()
                if len(parts) >= 2 and parts[0].isdigit():
                    names.append(parts[1].lower())
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{path}: header lacks the variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise NoiseError(f"{path}: complex data, expected real")
    if len(names) != count or points < 1:
        raise NoiseError(f"{path}: {len(names)} names for {count} variables, {points} points")
    if len(body) != 8 * count * points:
        raise NoiseError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: non-finite value")
    return names, data


_MOS = re.compile(r"^onoise\.m\.(.+)\.msky130[^.]*$")
_RESISTOR = re.compile(r"^onoise_r\.(.+)\.(r[a-z0-9]*)$")
_COPY = re.compile(r"^(x[a-z0-9]+?)_(\d+)\.(.+)$")
_COPY_ROOT = re.compile(r"^x[a-z0-9]+?_\d+$")


def device_spectra(names, data):
    """Frequency and output noise PSD of every device, summing the parts of a kit resistor.

    A resistor placed directly in a copy's block is a device of its own, not a part.
    """
    if "frequency" not in names:
        raise NoiseError("no frequency vector")
    frequency = data[:, names.index("frequency")]
    spectra = {}
    for k, name in enumerate(names):
        match = _MOS.match(name)
        if match:
            path = match.group(1)
        else:
            match = _RESISTOR.match(name)
            if not match:
                continue
            path = match.group(1)
            if _COPY_ROOT.match(path):
                path = f"{path}.{match.group(2)}"
        spectra[path] = spectra.get(path, 0.0) + data[:, k] ** 2
    if not spectra:
        raise NoiseError("no device noise vectors (was the noise analysis run with a summary count?)")
    return frequency, spectra


def held_spectra(path, outputs=len(SIDES) * len(PAIRS)):
    """Short-circuit current PSDs (A^2/Hz) of a held deck: device -> (outputs, F) array."""
    frequency, spectra = device_spectra(*read_raw(path))
    held = {}
    for name, psd in spectra.items():
        match = _COPY.match(name)
        if not match:
            raise NoiseError(f"{path}: device {name} belongs to no copy")
        block, copy, rest = match.groups()
        copy = int(copy)
        if copy >= outputs:
            raise NoiseError(f"{path}: copy {copy} of {name} is not an output")
        held.setdefault(f"{block}.{rest}", np.zeros((outputs, len(frequency))))[copy] = psd
    return frequency, held


# OSCILLATOR FROM THE ISF AND DEVICE NOISE

def oscillator_parts(theta, held, isf, white_index):
    """Slow and white frequency noise (rad^2/s^2/Hz, single-sided) of every device.

    held maps a device to an array (K, 3 P, F) of short-circuit current PSDs at K held points of the cycle,
    at phases theta, for the P node pairs of isf in order (p side, n side, p less n). isf maps a node pair
    to its ISF in rad per coulomb of differential kick. Each point's differential current d = (p - n) / 2
    drives its pair's ISF. The slow part is a current at the offset frequency acting through the mean over
    the cycle of ISF times d, at every held frequency. The white part is the noise around every harmonic
    acting through the rest of the mean square, taken at the white_index frequency and held flat.

    The PSDs carry no sign. A device whose common-mode current p + n dominates over the cycle (a tail or a
    supply) is taken to keep its common-mode sign, which gives d the sign of p - n; any other device keeps
    the sign of d. Only common-mode devices add coherently across the pairs.
    """
    theta = np.asarray(theta, dtype=float)
    pairs = list(isf)
    slow_rates = {}
    white_rates = {}
    for device, psd in held.items():
        if psd.shape[:2] != (len(theta), len(SIDES) * len(pairs)):
            raise NoiseError(f"{device}: held spectra of shape {psd.shape}")
        slow = []
        white = 0.0
        common = []
        for index, pair in enumerate(pairs):
            first = len(SIDES) * index
            p, n, d = psd[:, first], psd[:, first + 1], psd[:, first + 2]
            differential = d / 4
            common_mode = np.maximum((p + n) / 2 - differential, 0.0)
            dominant = common_mode.sum() > differential.sum()
            size = np.sqrt(differential)
            signed = np.where(p < n, -size, size) if dominant else size
            gain = isf[pair](theta)[:, None]
            slow.append(np.mean(gain * signed, axis=0))
            white += np.mean(gain[:, 0] ** 2 * differential[:, white_index]) - slow[-1][white_index] ** 2
            common.append(dominant)
        if all(common):
            slow_rates[device] = sum(slow) ** 2
        else:
            slow_rates[device] = sum(part ** 2 for part in slow)
        white_rates[device] = np.full(psd.shape[2], max(white, 0.0))
    return slow_rates, white_rates


def oscillator_rates(theta, held, isf, white_index):
    """Frequency noise of every device, its slow and white parts together (see oscillator_parts)."""
    slow, white = oscillator_parts(theta, held, isf, white_index)
    return {device: slow[device] + white[device] for device in slow}


def scale_rates(rates, rules):
    """Rates with the noise of matching devices scaled, for rules of 'pattern=factor' (shell patterns)."""
    scaled = dict(rates)
    for rule in rules:
        pattern, _, factor = rule.partition("=")
        try:
            factor = float(factor)
        except ValueError as error:
            raise NoiseError(f"scale rule {rule!r} is not PATTERN=FACTOR") from error
        chosen = fnmatch.filter(scaled, pattern)
        if not chosen or not factor >= 0:
            raise NoiseError(f"scale rule {rule!r} matches no device or has a negative factor")
        for device in chosen:
            scaled[device] = scaled[device] * factor
    return scaled


def device_class(device):
    block = device.split(".", 1)[0]
    if block not in CLASSES:
        raise NoiseError(f"device {device} is in no known block")
    return CLASSES[block]


def class_rates(rates):
    grouped = {}
    for device, rate in rates.items():
        name = device_class(device)
        grouped[name] = grouped.get(name, 0.0) + rate
    return grouped


def loglog(f, values, at):
    """Positive values interpolated on a log-log scale; the ends are held."""
    floor = 1e-300
    return np.exp(np.interp(np.log(at), np.log(f), np.log(np.maximum(values, floor))))


# LOOP

def gated_pump_psd(f, on_psd, duty, floor_band=(1e6, 100e6)):
    """Pump noise current in lock (A^2/Hz) from its noise with both sides on.

    Both sides conduct for a share duty of each reference cycle. Gated white noise keeps duty times its
    density, but noise that is slow against the reference cycle is averaged by the gate and keeps duty
    squared. The white floor is the least density within floor_band.
    """
    f, on_psd = check_spectrum(f, on_psd, "pump noise")
    if not 0 < duty < 1:
        raise NoiseError(f"pump duty {duty} is not between 0 and 1")
    inside = (f >= floor_band[0]) & (f <= floor_band[1])
    if not np.any(inside):
        raise NoiseError("the pump noise has no point in its white band")
    white = float(np.min(on_psd[inside]))
    return duty * white + duty ** 2 * np.maximum(on_psd - white, 0.0)


def loop_spectra(params, f, oscillator, pump_psd=None, resistor_psd=None, reference=None):
    """Phase spectra (rad^2/Hz) at the LO by source, each through model.loop.closed_loop.

    oscillator maps a source class to its free-running phase spectrum, pump_psd is the pump's noise
    current (A^2/Hz), resistor_psd the filter resistor's voltage noise (V^2/Hz), reference the reference's
    phase spectrum.
    """
    transfers = closed_loop(params, f)
    spectra = {name: np.abs(transfers["oscillator"]) ** 2 * s for name, s in oscillator.items()}
    if reference is not None:
        spectra["reference"] = np.abs(transfers["reference"]) ** 2 * reference
    if pump_psd is not None:
        spectra["pump"] = np.abs(transfers["pump"]) ** 2 * pump_psd
    if resistor_psd is not None:
        spectra["resistor"] = np.abs(transfers["resistor"]) ** 2 * resistor_psd
    for name, s in spectra.items():
        if not np.all(np.isfinite(s)):
            raise NoiseError(f"{name}: non-finite spectrum at the LO")
    return spectra


# EDGE BLOCKS

def tank_amplitude(points):
    """Amplitude (V) of the first node of the held points (ap), from its first harmonic over the cycle."""
    return float(abs(2 * np.mean(points[:, 1] * np.exp(-1j * points[:, 0]))))


def noise_vectors(path, names):
    """Frequency and the named noise densities (V/rtHz) of a raw file's noise1 plot."""
    columns, data = read_raw(path)
    missing = [name for name in ("frequency",) + tuple(names) if name not in columns]
    if missing:
        raise NoiseError(f"{path}: no {', '.join(missing)} vector")
    f, _ = check_spectrum(data[:, columns.index("frequency")], data[:, 0], path)
    return f, [data[:, columns.index(name)] for name in names]


def buffer_phase(path, f0, amplitude, offsets):
    """LO phase spectrum (rad^2/Hz) of the LO buffer from .noise of its input stage at its self-bias point.

    The stage's output noise at an offset moves its edges as much as a tank voltage of that noise over
    the stage's gain at the carrier, which the same analysis gives (onoise over inoise). The two input
    stages count alike.
    """
    f, (output, referred) = noise_vectors(path, ("onoise_spectrum", "inoise_spectrum"))
    if not f[0] <= f0 <= f[-1] or not amplitude > 0:
        raise NoiseError(f"{path}: the carrier lies outside the sweep, or the amplitude is not positive")
    gain = loglog(f, (output / np.maximum(referred, 1e-300)) ** 2, f0)
    tank = output ** 2 / gain
    return loglog(f, 2 * tank / amplitude ** 2, offsets)


def edge_phase(path, fref, gates, slew, offsets):
    """Reference phase spectrum (rad^2/Hz) of the edges of the reference buffer, detector and divider.

    Each of gates logic stages in the reference and divider paths moves its edge by the threshold noise
    of a minimum inverter at its trip point (its .noise) over the slew at the threshold.
    """
    f, (threshold,) = noise_vectors(path, ("onoise_spectrum",))
    if not gates > 0 or not slew > 0:
        raise NoiseError("gate count and slew must be positive")
    return loglog(f, (TWO_PI * fref) ** 2 * gates * threshold ** 2 / slew ** 2, offsets)


# COMMAND LINE STEPS

def isf_step(args):
    pairs = args.pairs
    nodes = [f"{pair}{side}" for pair in pairs for side in ("p", "n")]
    try:
        time_kicked, kicked = read_wrdata(args.kicked, ["tank"])
        time_opposite, opposite = read_wrdata(args.opposite, ["tank"])
        time_free, free = read_wrdata(args.free, ["tank"] + nodes)
    except WaveformError as error:
        raise NoiseError(str(error)) from error
    kicks = np.loadtxt(args.kicks, ndmin=2, dtype=str)
    if kicks.shape[1] != 3 or not set(kicks[:, 1]) <= set(pairs):
        raise NoiseError(f"{args.kicks}: expected lines of time, pair ({' or '.join(pairs)}) and charge")
    times, charges = kicks[:, 0].astype(float), kicks[:, 2].astype(float)

    tank_free = free["tank"]
    theta, gamma = isf_module.extract_opposite(time_kicked, kicked["tank"], time_opposite, opposite["tank"],
                                               times, charges, average=args.average)
    figures = {}
    result = {"pairs": list(pairs)}
    for pair in pairs:
        chosen = kicks[:, 1] == pair
        series = isf_module.fit(theta[chosen], gamma[chosen], harmonics=args.harmonics)
        result[pair] = {"theta": theta[chosen].tolist(), "gamma": gamma[chosen].tolist(),
                        "a0": series.a0, "a": series.a.tolist(), "b": series.b.tolist()}
        figures[f"isf_{pair}_rms_rad_per_fc"] = series.rms * 1e-15
        figures[f"isf_{pair}_mean_rad_per_fc"] = series.mean * 1e-15
        residual = gamma[chosen] - series(theta[chosen])
        figures[f"isf_{pair}_fit_error_pct"] = 100 * np.sqrt(np.mean(residual ** 2)) / series.rms

    # Held points: equal phase steps through the last whole cycle of the unkicked run
    edges, _, _ = isf_module.phase_offsets(time_free, tank_free, time_free, tank_free)
    period = float(np.median(np.diff(edges[len(edges) // 2:])))
    start = edges[-2]
    points = []
    for k in range(args.points):
        at = start + k * period / args.points
        levels = [float(np.interp(at, time_free, free[name])) for name in nodes]
        points.append([TWO_PI * k / args.points] + levels)
        for name, level in zip(nodes, levels):
            figures[f"hold{k}_{name}"] = level
    result["period"] = period
    result["points"] = points
    with open(args.out, "w") as handle:
        json.dump(result, handle, indent=1)
    figures["f0_mhz"] = 1e-6 / period
    figures["amplitude_v"] = 0.5 * float(np.ptp(tank_free[time_free >= edges[-2]]))
    return figures


def load_isf(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
        series = {pair: isf_module.Fourier(data[pair]["a0"], data[pair]["a"], data[pair]["b"])
                  for pair in data["pairs"]}
        points = np.array(data["points"], dtype=float)
        period = float(data["period"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from error
    if points.ndim != 2 or points.shape[1] != 1 + 2 * len(series) or not period > 0:
        raise NoiseError(f"{path}: held points or period do not fit {len(series)} node pairs")
    return series, period, points


LOOP_KEYS = ("fref", "n", "kvco", "icp_up", "icp_dn", "r", "c1", "c2", "delay", "tune_pole", "reset")


def load_setting(path):
    """Loop parameters, temperature (C) and oscillator power (W) of one channel, from a flat JSON object."""
    try:
        with open(path) as handle:
            setting = json.load(handle)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    missing = [key for key in LOOP_KEYS + ("temp", "power") if key not in setting]
    if missing:
        raise NoiseError(f"{path}: no {', '.join(missing)}")
    for key, value in setting.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseError(f"{path}: {key} is not a number")
    return setting


def held_decks(paths, points, pairs):
    """Frequencies and device -> (K, 3 P, F) held spectra from the raw files of the K held points."""
    if len(paths) != len(points):
        raise NoiseError(f"{len(paths)} held decks for {len(points)} held points")
    outputs = len(SIDES) * pairs
    frequency = None
    held = {}
    for k, path in enumerate(paths):
        f, spectra = held_spectra(path, outputs)
        if frequency is None:
            frequency = f
        elif not np.allclose(f, frequency):
            raise NoiseError(f"{path}: frequencies differ from the first held deck")
        for device, psd in spectra.items():
            held.setdefault(device, np.zeros((len(points), outputs, len(f))))[k] = psd
    return frequency, held


def combine_step(args):
    series, period, points = load_isf(args.isf)
    f0 = 1.0 / period
    frequency, held = held_decks(args.held, points, len(series))
    white_index = int(np.argmin(np.abs(np.log(frequency / f0))))
    at_data = int(np.argmin(np.abs(np.log(frequency / 1e6))))
    slow, white = oscillator_parts(points[:, 0], held, series, white_index)
    slow = scale_rates(slow, args.scale)
    white = scale_rates(white, args.scale)
    if args.white_only:
        slow = {device: np.zeros_like(rate) for device, rate in slow.items()}
    rates = {device: slow[device] + white[device] for device in slow}

    offsets = np.geomspace(1e3, 1e8, 501)
    offsets = np.unique(np.r_[offsets, 1e6])
    at = int(np.argmin(np.abs(offsets - 1e6)))

    def phase_spectrum(rate):
        return loglog(frequency, rate, offsets) / (TWO_PI * offsets) ** 2

    open_loop = {name: phase_spectrum(rate) for name, rate in class_rates(rates).items()}
    free_total = sum(open_loop.values())
    free_slow = phase_spectrum(sum(slow.values()))
    free_white = phase_spectrum(sum(white.values()))

    figures = {"f0_mhz": f0 / 1e6}
    figures["pn_free_1mhz_dbc_hz"] = float(to_dbc(free_total[at]))
    figures["pn_free_slow_1mhz_dbc_hz"] = float(to_dbc(free_slow[at]))
    figures["pn_free_white_1mhz_dbc_hz"] = float(to_dbc(free_white[at]))
    device_share = {device: rate[at_data] for device, rate in rates.items()}
    loudest = max(device_share, key=device_share.get)
    figures["loudest_share_pct"] = 100 * device_share[loudest] / sum(device_share.values())
    print(f"loudest device at 1 MHz: {loudest}", file=sys.stderr)
    columns = {"free": free_total, "free_slow": free_slow, "free_white": free_white}

    if args.setting is not None:
        setting = load_setting(args.setting)
        names, data = read_raw(args.pump)
        if "onoise_spectrum" not in names or "frequency" not in names:
            raise NoiseError(f"{args.pump}: no frequency or onoise_spectrum vector")
        pump_f = data[:, names.index("frequency")]
        pump_on = data[:, names.index("onoise_spectrum")] ** 2
        params = LoopParams(**{name: setting[name] for name in LOOP_KEYS})
        pump_psd = loglog(pump_f, gated_pump_psd(pump_f, pump_on, params.reset * params.fref), offsets)
        resistor_psd = np.full_like(offsets, 4 * BOLTZMANN * (setting["temp"] + 273.15) * params.r)
        spectra = loop_spectra(params, offsets, open_loop, pump_psd, resistor_psd, reference_spectrum(offsets))
        total = sum(spectra.values())
        parts = loop_spectra(params, offsets, {"slow": free_slow, "white": free_white})
        if args.buffer is not None:
            buffer = buffer_phase(args.buffer, f0, tank_amplitude(points), offsets)
            edges = edge_phase(args.edges, params.fref, args.gates, args.slew, offsets)
            spectra["buffer"] = buffer
            spectra["edges"] = np.abs(closed_loop(params, offsets)["reference"]) ** 2 * edges
            total = sum(spectra.values())
            figures["pn_buffer_1mhz_dbc_hz"] = float(to_dbc(buffer[at]))
            figures["pn_edges_1mhz_dbc_hz"] = float(to_dbc(params.n ** 2 * edges[at]))

        figures["pn_lo_1mhz_dbc_hz"] = float(to_dbc(total[at]))
        figures["fom_dbc_hz"] = fom(figures["pn_free_1mhz_dbc_hz"], f0, 1e6, setting["power"])
        figures["jitter_ps"] = integrated_jitter(offsets, to_dbc(total), f0) * 1e12
        for name, s in spectra.items():
            figures[f"jitter_{name}_ps"] = integrated_jitter(offsets, to_dbc(s), f0) * 1e12
        for name, s in parts.items():
            figures[f"osc_{name}_jitter_ps"] = integrated_jitter(offsets, to_dbc(s), f0) * 1e12
        columns["total"] = total
        columns.update(spectra)

    with open(args.out, "w") as handle:
        handle.write("offset_hz," + ",".join(f"{name}_dbc_hz" for name in columns) + "\n")
        for k, offset in enumerate(offsets):
            row = [offset] + [to_dbc(values[k]) for values in columns.values()]
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.noise")
    steps = parser.add_subparsers(dest="step", required=True)

    isf = steps.add_parser("isf", help="ISF from the two kicked runs, and the held points from the unkicked one")
    isf.add_argument("--kicked", required=True, help="wrdata of the tank's differential voltage, with kicks")
    isf.add_argument("--opposite", required=True, help="the same with every kick of the opposite sign")
    isf.add_argument("--free", required=True,
                     help="wrdata of the tank and of both nodes of every pair, in pair order, without kicks")
    isf.add_argument("--kicks", required=True, help="lines of kick time, pair and charge")
    isf.add_argument("--out", required=True, help="JSON file for the ISF and held points")
    isf.add_argument("--points", type=int, default=8, help="held points through the cycle")
    isf.add_argument("--average", type=int, default=2, help="crossings averaged before each kick")
    isf.add_argument("--harmonics", type=int, default=3)
    isf.add_argument("--pairs", nargs="+", default=list(PAIRS), help="names of the kicked node pairs")

    combine = steps.add_parser("combine", help="phase noise by source and jitter at one channel")
    combine.add_argument("--isf", required=True)
    combine.add_argument("--held", nargs="+", required=True, help="raw files of the held decks, in point order")
    combine.add_argument("--pump", help="raw file of the pump's noise with both sides on")
    combine.add_argument("--out", required=True, help="CSV of the spectra by source")
    combine.add_argument("--setting",
                         help="JSON of the loop parameters (SI units), temp (C) and oscillator power (W); "
                              "without it and --pump only the free-running oscillator is given")
    combine.add_argument("--buffer", help="raw file of the LO buffer's input stage at its self-bias point, "
                                           "with the tank's source as input")
    combine.add_argument("--edges", help="raw file of a minimum inverter at its trip point")
    combine.add_argument("--gates", type=float, default=24,
                         help="logic stages in the reference and divider paths, each with the inverter's noise")
    combine.add_argument("--slew", type=float, default=1.8e10, help="slew at each stage's threshold (V/s)")
    combine.add_argument("--scale", action="append", default=[], metavar="PATTERN=FACTOR",
                         help="scale the noise of the matching oscillator-side devices, to weigh a change")
    combine.add_argument("--white-only", action="store_true",
                         help="keep only the noise near the carrier, without its slow part")
    args = parser.parse_args(argv)
    if args.step == "combine" and (args.pump is None) != (args.setting is None):
        parser.error("--pump and --setting go together")
    if args.step == "combine" and ((args.buffer is None) != (args.edges is None)
                                   or (args.buffer is not None and args.setting is None)):
        parser.error("--buffer and --edges go together, and with the loop's --setting")

    try:
        figures = isf_step(args) if args.step == "isf" else combine_step(args)
    except (NoiseError, isf_module.IsfError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
