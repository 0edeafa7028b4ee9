import csv
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm
from scipy.optimize import brentq

TWO_PI = 2.0 * math.pi
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(8)


# PARAMETERS

@dataclass(frozen=True)
class LoopParams:
    fref: float          # Hz
    n: float             # division ratio
    kvco: float          # Hz/V of the LO at the operating point
    icp_up: float        # A
    icp_dn: float        # A
    r: float             # Ohm, in series with c1
    c1: float            # F
    c2: float            # F, across r and c1
    delay: float = 0.0   # s, loop delay from the oscillator to the pump
    tune_pole: float = 0.0  # s, time constant of the tune path
    reset: float = 0.0   # s, detector reset width

    def __post_init__(self):
        for name in ("fref", "n", "kvco", "icp_up", "icp_dn", "r", "c1",
                     "c2", "delay", "tune_pole", "reset"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ValueError(f"{name} must be a number, not {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
            if name in ("c2", "delay", "tune_pole", "reset"):
                if value < 0:
                    raise ValueError(f"{name} must not be negative ({value})")
            elif value <= 0:
                raise ValueError(f"{name} must be positive ({value})")


def pump_gain(p):
    """Pump current that sets the small-signal gain in lock.

    With unequal currents the reset overlap leaves a net charge, which the weaker side cancels with a pulse of
    its own every cycle, so a small phase change only moves that side's pulse.
    """
    return min(p.icp_up, p.icp_dn)


def static_phase_deg(p):
    """Locked phase error (divider edge after reference edge positive) from the reset overlap."""
    if p.icp_up > p.icp_dn:
        return -(p.icp_up - p.icp_dn) * p.reset / p.icp_dn * p.fref * 360.0
    return (p.icp_dn - p.icp_up) * p.reset / p.icp_up * p.fref * 360.0


# SAMPLED LOOP

def _loop_matrices(p):
    """State matrix, jump per unit pump charge, and divider phase row.

    States are the C1 voltage, vctrl (when C2 is there), the tune node (when the tune path has a pole) and the
    divider phase in radians.
    """
    index = {"c1": 0}
    if p.c2 > 0:
        index["vctrl"] = len(index)
    if p.tune_pole > 0:
        index["tune"] = len(index)
    index["phase"] = len(index)
    size = len(index)
    a = np.zeros((size, size))
    jump = np.zeros(size)

    # filter
    c1, ph = index["c1"], index["phase"]
    control = np.zeros(size)
    if p.c2 > 0:
        v = index["vctrl"]
        a[c1, c1], a[c1, v] = -1 / (p.r * p.c1), 1 / (p.r * p.c1)
        a[v, c1], a[v, v] = 1 / (p.r * p.c2), -1 / (p.r * p.c2)
        jump[v] = 1 / p.c2
        control[v] = 1.0
        through_r = 0.0
    else:
        jump[c1] = 1 / p.c1
        control[c1] = 1.0
        through_r = p.r

    # tune path
    gain = TWO_PI * p.kvco / p.n
    if p.tune_pole > 0:
        t = index["tune"]
        a[t] += control / p.tune_pole
        a[t, t] -= 1 / p.tune_pole
        jump[t] += through_r / p.tune_pole
        a[ph, t] = gain
    else:
        a[ph] += gain * control
        jump[ph] += gain * through_r

    row = np.zeros(size)
    row[ph] = 1.0
    return a, jump, row


def _as_frequencies(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be finite and positive")
    return f


def open_loop(p, f):
    """Loop gain of the sampled loop at offset f (Hz), phase error to phase error over one reference cycle.

    The pump charge of each reference edge lands one loop delay after the edge, and the divider phase is
    sampled at the following edges, so L(z) = Icp T / 2pi * z^-m * c (zI - e^AT)^-1 e^A(T-r) b with the loop
    delay equal to m T + r.
    """
    f = _as_frequencies(f)
    a, jump, row = _loop_matrices(p)
    period = 1.0 / p.fref
    whole = math.floor(p.delay / period)
    rest = p.delay - whole * period
    transition = expm(a * period)
    landing = expm(a * (period - rest)) @ jump

    z = np.exp(1j * TWO_PI * f.ravel() * period)
    system = z[:, None, None] * np.eye(len(row)) - transition
    state = np.linalg.solve(system, np.broadcast_to(landing, (len(z), len(row)))[..., None])[..., 0]
    gain = pump_gain(p) * period / TWO_PI * (state @ row) * z ** (-whole)
    return gain.reshape(f.shape) if f.ndim else complex(gain[0])


def _phase_deg(gain):
    # Keep the phase in (-360, 0] so that the margin reads 180 + phase below crossover
    phase = np.degrees(np.angle(gain))
    return np.where(phase > 0, phase - 360.0, phase)


def _first_crossing(function, low, high, points=1500):
    grid = np.geomspace(low, high, points)
    values = function(grid)
    below = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    if len(below) == 0:
        return None
    k = below[0]
    return brentq(function, grid[k], grid[k + 1], xtol=1e-9 * grid[k], rtol=1e-12)


def crossover(p):
    """Open-loop unity-gain frequency (Hz) and the phase margin there (degrees)."""
    top = 0.4999 * p.fref
    fc = _first_crossing(lambda f: np.log(np.abs(open_loop(p, f))), 1e-6 * p.fref, top)
    if fc is None:
        raise ValueError("the loop gain does not cross unity below half the reference frequency")
    return fc, 180.0 + float(_phase_deg(open_loop(p, fc)))


def bandwidth_3db(p):
    """Frequency (Hz) where the reference transfer has fallen 3 dB below its gain in band."""
    def excess(f):
        gain = open_loop(p, f)
        return np.abs(gain / (1 + gain)) ** 2 - 0.5

    f3 = _first_crossing(excess, 1e-6 * p.fref, 0.4999 * p.fref)
    if f3 is None:
        raise ValueError("the closed loop does not fall 3 dB below half the reference frequency")
    return f3


def linear_step_response(p, cycles, phase_step_deg):
    """Phase error (degrees) per reference cycle of the linearised sampled loop after a phase step."""
    if cycles < 1:
        raise ValueError("cycles must be positive")
    a, jump, row = _loop_matrices(p)
    period = 1.0 / p.fref
    whole = math.floor(p.delay / period)
    transition = expm(a * period)
    landing = expm(a * (period - (p.delay - whole * period))) @ jump
    gain = pump_gain(p) * period / TWO_PI

    state = np.zeros(len(row))
    charges = [0.0] * whole
    errors = []
    for _ in range(cycles):
        error = math.radians(phase_step_deg) - row @ state
        errors.append(math.degrees(error))
        charges.append(gain * error)
        state = transition @ state + landing * charges.pop(0)
    return np.array(errors)


# NOISE TRANSFERS

def closed_loop(p, f, kvreg=None):
    """Transfers to the LO phase (rad) at offset f.

    reference: rad per rad of reference phase, N in band
    oscillator: rad per rad of free-running LO phase
    pump: rad per A of pump noise current
    resistor: rad per V of noise in series with R
    vreg: rad per V on vreg, given the LO's vreg sensitivity kvreg (Hz/V)
    """
    f = _as_frequencies(f)
    gain = open_loop(p, f)
    s = 1j * TWO_PI * f
    error = 1.0 / (1.0 + gain)
    tune = TWO_PI * p.kvco / (s * (1.0 + s * p.tune_pole))

    impedance = (1.0 + s * p.r * p.c1) / (s * (p.c1 + p.c2 + s * p.r * p.c1 * p.c2))
    divider = p.c1 / (p.c1 + p.c2 + s * p.r * p.c1 * p.c2)

    transfers = {
        "reference": p.n * gain * error,
        "oscillator": error,
        "pump": impedance * tune * error,
        "resistor": divider * tune * error,
    }
    if kvreg is not None:
        if not math.isfinite(kvreg):
            raise ValueError(f"kvreg is {kvreg}")
        transfers["vreg"] = TWO_PI * kvreg / s * error
    return transfers


# TUNING CURVES

def linear_tuning(p, v0, f0=None):
    """Straight tuning line through f0 (n fref unless given) at v0 with the slope kvco."""
    f0 = p.n * p.fref if f0 is None else f0
    return lambda v: f0 + p.kvco * (np.asarray(v, dtype=float) - v0)


def lock_voltage(tuning, frequency, low=0.0, high=1.8):
    """Control voltage at which tuning gives frequency, searched between low and high."""
    def miss(v):
        return float(np.asarray(tuning(np.array([v])), dtype=float).ravel()[0]) - frequency

    low_miss, high_miss = miss(low), miss(high)
    if not (math.isfinite(low_miss) and math.isfinite(high_miss)) or low_miss * high_miss > 0:
        raise ValueError(f"tuning does not reach {frequency:.6g} Hz between {low} V and {high} V")
    return brentq(miss, low, high, xtol=1e-12)


def read_band_table(path):
    """Band table (band, vctrl_v, f_mhz) as {band: (vctrl in V, f in Hz)}, sorted by vctrl."""
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"band", "vctrl_v", "f_mhz"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        for line, row in enumerate(reader, start=2):
            try:
                band = int(row["band"])
                point = (float(row["vctrl_v"]), float(row["f_mhz"]) * 1e6)
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}:{line}: {error}") from error
            if not all(math.isfinite(x) for x in point) or point[1] <= 0:
                raise ValueError(f"{path}:{line}: bad point {row}")
            rows.setdefault(band, []).append(point)
    if not rows:
        raise ValueError(f"{path}: no rows")

    table = {}
    for band, points in rows.items():
        points.sort()
        vctrl = np.array([v for v, _ in points])
        if len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0):
            raise ValueError(f"{path}: band {band} needs two or more distinct vctrl points")
        table[band] = (vctrl, np.array([f for _, f in points]))
    return table


def band_tuning(table, band):
    """Tuning curve of one band, monotone between its points and flat beyond them."""
    vctrl, frequency = table[band]
    curve = PchipInterpolator(vctrl, frequency)
    return lambda v: curve(np.clip(np.asarray(v, dtype=float), vctrl[0], vctrl[-1]))


def band_residual(table, n, vmid, fref=50e6, count_cycles=32, modulus=16):
    """Band that the search keeps for channel n, and the worst residual that the table allows.

    The worst residual is half the local step between the bands around the target at vmid plus one count of
    the band measurement, which counts divider edges at division ratio modulus over count_cycles reference
    cycles. Where the target lies beyond every band, the nearest band's own miss replaces the half step.
    """
    if n <= 0 or count_cycles <= 0 or modulus <= 0:
        raise ValueError("n, count_cycles and modulus must be positive")
    target = n * fref
    at_vmid = {band: float(band_tuning(table, band)(vmid)) for band in table}
    nearest = min(at_vmid, key=lambda band: abs(at_vmid[band] - target))
    residual = at_vmid[nearest] / target - 1.0

    below = [f for f in at_vmid.values() if f <= target]
    above = [f for f in at_vmid.values() if f > target]
    resolution = modulus / (n * count_cycles)
    if below and above:
        step = (min(above) - max(below)) / target
        worst = step / 2 + resolution
    else:
        step = math.nan
        worst = abs(residual) + resolution
    return {"band": nearest, "residual": residual, "step": step,
            "resolution": resolution, "worst": worst}


# TIME-DOMAIN LOOP

class TimeLoop:
    """Charge-pump loop stepped one reference cycle at a time.

    Each step runs from half a reference period before a reference edge to half a period after it, so the
    edge and its divider edge fall inside the same step while the loop is near lock. Between detector events
    the pump current is constant and the filter and tune node are solved in closed form. The oscillator phase
    is the integral of tuning(v_tune), found by Gauss-Legendre quadrature, and every divider edge is located
    by a root search on that integral.
    """

    def __init__(self, p, tuning, vctrl=None, phase_deg=0.0, v_c1=None):
        self.p = p
        self.n = p.n
        self.period = 1.0 / p.fref
        self.tuning = tuning
        if vctrl is None:
            vctrl = lock_voltage(tuning, p.n * p.fref)
        self.vctrl = self.v_tune = float(vctrl)
        self.v_c1 = self.vctrl if v_c1 is None else float(v_c1)
        if p.c2 == 0 and self.v_c1 != self.vctrl:
            raise ValueError("without C2 the C1 node and vctrl are one node at rest")
        if p.delay >= 0.5 * self.period:
            raise ValueError("a loop delay of half a reference period or more moves divider edges out of their step")
        self.held = None
        self.release_at = None
        self.up = self.dn = False
        self.reset_end = None
        self.arrivals = []   # divider edges on their way to the detector
        self.recent = []     # latest divider edges at the detector
        self.lo_cycles = 0.0

        # First reference edge at t = 0, and its divider edge phase_deg later as it would come with the pump off
        self.time = -0.5 * self.period
        self.next_ref = 0.0
        if not -180.0 < phase_deg < 180.0:
            raise ValueError(f"phase_deg must lie within +-180 degrees ({phase_deg})")
        crossing = phase_deg / 360.0 * self.period - p.delay - self.time
        if crossing > 0:
            self.div_phase = -self._cycles(crossing, self._coefficients(0.0)) / self.n
        else:
            self.div_phase = -crossing * self.frequency / self.n

    # CONTROLS

    def preset(self, v):
        """Hold vctrl and C1 at v with the pump off and the detector cleared."""
        self.held = float(v)
        self.release_at = None
        self.v_c1 = self.vctrl = self.held
        self.up = self.dn = False
        self.reset_end = None

    def release(self, at=None):
        """Free the pump and detector now, or at loop time `at` (s, the first reference edge is at 0).

        Between steps the release falls half a reference period from the compared edges, as the logic's
        does. A release at the instant of a reference edge comes just after it, so the detector misses that
        edge and takes the next divider edge first.
        """
        if at is None or at <= self.time:
            self.held = None
            self.release_at = None
        else:
            self.release_at = float(at)

    def set_tuning(self, tuning):
        self.tuning = tuning

    def set_division(self, n):
        if n <= 0:
            raise ValueError(f"division ratio must be positive ({n})")
        self.n = n

    def step_reference(self, phase_deg):
        """Advance the reference phase from the next edge on (positive makes the divider lag)."""
        if not -180.0 < phase_deg < 180.0:
            raise ValueError(f"phase_deg must lie within +-180 degrees ({phase_deg})")
        self.next_ref -= phase_deg / 360.0 * self.period

    @property
    def frequency(self):
        return float(self._frequency(np.array([self.v_tune]))[0])

    # FILTER AND OSCILLATOR

    def _frequency(self, v):
        f = np.asarray(self.tuning(v), dtype=float)
        if f.shape != v.shape:
            f = np.array([float(self.tuning(x)) for x in v.ravel()]).reshape(v.shape)
        if not np.all(np.isfinite(f)) or np.any(f <= 0):
            raise ValueError(f"tuning gave {f.ravel()[:3]} Hz near {v.ravel()[0]:.4g} V")
        return f

    def _current(self):
        if self.held is not None:
            return 0.0
        return self.p.icp_up * self.up - self.p.icp_dn * self.dn

    def _coefficients(self, current):
        """vctrl(t) = alpha + beta t + gamma exp(-t / tau) under a constant pump current."""
        p = self.p
        if self.held is not None:
            return self.held, 0.0, 0.0, 1.0
        if p.c2 > 0:
            total = p.c1 + p.c2
            tau = p.r * p.c1 * p.c2 / total
            charge = p.c1 * self.v_c1 + p.c2 * self.vctrl
            settled = current * p.r * p.c1 / total
            return ((charge + p.c1 * settled) / total, current / total,
                    p.c1 * (self.vctrl - self.v_c1 - settled) / total, tau)
        return self.v_c1 + p.r * current, current / p.c1, 0.0, 1.0

    def _tune(self, t, coefficients):
        alpha, beta, gamma, tau = coefficients
        pole = self.p.tune_pole
        if pole == 0:
            return alpha + beta * t + gamma * np.exp(-t / tau)
        if gamma == 0:
            forced, extra = 0.0, 0.0
        elif abs(tau - pole) > 1e-9 * pole:
            forced = gamma * tau / (tau - pole)
            extra = forced * np.exp(-t / tau)
        else:
            # Repeated pole: the exponential drive resonates with the tune pole
            forced, extra = 0.0, gamma * t / pole * np.exp(-t / pole)
        free = self.v_tune - alpha + beta * pole - forced
        return alpha + beta * (t - pole) + extra + free * np.exp(-t / pole)

    def _cycles(self, h, coefficients):
        """LO cycles over the first h seconds of a segment."""
        if h <= 0:
            return 0.0
        t = 0.5 * h * (_NODES + 1.0)
        return 0.5 * h * float(_WEIGHTS @ self._frequency(self._tune(t, coefficients)))

    def _advance(self, h, coefficients, current):
        p = self.p
        v_tune = float(self._tune(np.array(h), coefficients))
        if self.held is not None:
            self.v_c1 = self.vctrl = self.held
        elif p.c2 > 0:
            total = p.c1 + p.c2
            charge = p.c1 * self.v_c1 + p.c2 * self.vctrl + current * h
            settled = current * p.r * p.c1 / total
            difference = settled + (self.vctrl - self.v_c1 - settled) * math.exp(-h * total / (p.r * p.c1 * p.c2))
            self.vctrl = (charge + p.c1 * difference) / total
            self.v_c1 = (charge - p.c2 * difference) / total
        else:
            self.v_c1 += current * h / p.c1
            self.vctrl = self.v_c1 + p.r * current
        self.v_tune = v_tune if p.tune_pole > 0 else self.vctrl
        self.time += h

    # EVENTS

    def _next_event(self, stop):
        events = [(stop, 4, "stop")]
        if self.next_ref <= stop:
            events.append((self.next_ref, 2, "ref"))
        if self.release_at is not None and self.release_at <= stop:
            events.append((self.release_at, 3, "release"))
        if self.arrivals and self.arrivals[0] <= stop:
            events.append((self.arrivals[0], 1, "div"))
        if self.reset_end is not None:
            events.append((self.reset_end, 0, "reset"))
        return min(events)

    def _detector(self, kind):
        if self.held is not None or self.reset_end is not None:
            return
        if kind == "ref":
            self.up = True
        else:
            self.dn = True
        if self.up and self.dn:
            self.reset_end = self.time + self.p.reset

    def step(self):
        """Run one reference cycle and report it.

        time is the reference edge of the cycle, phase_deg its error against the nearest divider edge
        (divider edge later is positive), f_lo and ppm the mean LO frequency over the step, vctrl and v_c1 the
        filter at the end of the step, count the divider edges in the step, up_s and dn_s the pump's on-times.
        """
        stop = self.time + self.period
        start_cycles = self.lo_cycles
        count, up_time, dn_time = 0, 0.0, 0.0
        edges = []

        while True:
            when, _, kind = self._next_event(stop)
            current = self._current()
            coefficients = self._coefficients(current)
            h = max(when - self.time, 0.0)

            # divider edge inside the segment
            cycles = self._cycles(h, coefficients)
            to_edge = (math.floor(self.div_phase) + 1.0 - self.div_phase) * self.n
            if h > 0 and cycles >= to_edge:
                h = brentq(lambda s: self._cycles(s, coefficients) - to_edge, 0.0, h,
                           xtol=1e-18, rtol=1e-14)
                cycles, kind = to_edge, "crossing"

            self._advance(h, coefficients, current)
            self.lo_cycles += cycles
            up_time += h * self.up
            dn_time += h * self.dn

            if kind == "crossing":
                self.div_phase = math.floor(self.div_phase) + 1.0
                self.arrivals.append(self.time + self.p.delay)
                continue
            self.div_phase += cycles / self.n
            if kind == "stop":
                break
            if kind == "reset":
                self.up = self.dn = False
                self.reset_end = None
            elif kind == "release":
                self.held = None
                self.release_at = None
            elif kind == "ref":
                self.next_ref += self.period
                edges.append(self.time)
                self._detector("ref")
            else:
                self.arrivals.pop(0)
                self.recent = (self.recent + [self.time])[-4:]
                count += 1
                self._detector("div")

        self.time = stop
        phase = math.nan
        if edges and self.recent:
            nearest = min(self.recent, key=lambda t: abs(t - edges[-1]))
            phase = (nearest - edges[-1]) * self.p.fref * 360.0
        f_lo = (self.lo_cycles - start_cycles) / self.period
        return {
            "time": edges[-1] if edges else stop - 0.5 * self.period,
            "phase_deg": phase,
            "f_lo": f_lo,
            "ppm": (f_lo / (self.n * self.p.fref) - 1.0) * 1e6,
            "vctrl": self.vctrl,
            "v_c1": self.v_c1,
            "count": count,
            "up_s": up_time,
            "dn_s": dn_time,
        }


def run(loop, cycles):
    """Step the loop and gather the records as arrays."""
    records = [loop.step() for _ in range(cycles)]
    return {key: np.array([r[key] for r in records]) for key in records[0]} if records else {}


# SETTLING

def settle_time(times, phase_deg, ppm, centre_deg=0.0, phase_band=5.0, ppm_band=50.0):
    """Time of the first cycle after which every cycle stays within the phase and frequency bands.

    Returns inf when the last cycle is outside. NaN counts as outside.
    """
    times, phase_deg, ppm = (np.asarray(x, dtype=float) for x in (times, phase_deg, ppm))
    if times.ndim != 1 or len(times) == 0 or phase_deg.shape != times.shape or ppm.shape != times.shape:
        raise ValueError("times, phase_deg and ppm must be equal, non-empty 1-D arrays")
    inside = (np.abs(phase_deg - centre_deg) <= phase_band) & (np.abs(ppm) <= ppm_band)
    outside = np.flatnonzero(~inside)
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(times) - 1:
        return math.inf
    return float(times[outside[-1] + 1])


def step_response(p, cycles, phase_step_deg, freq_offset_ppm=0.0, tuning=None, vctrl=None, v_c1=None):
    """Phase error (degrees) per reference cycle after a phase step, starting from the given LO offset.

    The filter starts at rest at the voltage that gives the offset, unless vctrl (and v_c1) are given, and
    cycle 0 is the first reference edge after the step. Without a tuning curve the loop uses a straight line
    of slope kvco.
    """
    if cycles < 1:
        raise ValueError("cycles must be positive")
    if tuning is None:
        tuning = linear_tuning(p, 0.9)
    if vctrl is None:
        vctrl = lock_voltage(tuning, p.n * p.fref * (1.0 + freq_offset_ppm * 1e-6))
    loop = TimeLoop(p, tuning, vctrl=vctrl, phase_deg=phase_step_deg, v_c1=v_c1)
    return run(loop, cycles)["phase_deg"]


def agreement_pct(model, measured, step_deg, offset_deg=0.0):
    """Largest difference between two step responses as a percentage of the step.

    offset_deg is the locked phase of the measured loop before the step, which is taken off the measured
    response.
    """
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float) - offset_deg
    if model.ndim != 1 or model.shape != measured.shape or len(model) == 0:
        raise ValueError(f"responses must be equal, non-empty 1-D arrays ({model.shape}, {measured.shape})")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise ValueError("responses must be finite")
    if not math.isfinite(step_deg) or step_deg == 0:
        raise ValueError(f"step_deg must be finite and non-zero ({step_deg})")
    return float(np.max(np.abs(model - measured)) / abs(step_deg) * 100.0)


# HOPS

def hop_time(p, residual, vmid, tuning=None, preset_cycles=5, phase_deg=0.0, cycles=300, hold=20):
    """Time (s) from the channel change to 50 ppm and 5 degrees.

    The loop is preset to vmid for preset_cycles with the LO off the channel by residual (a fraction) at
    vmid, then released between steps, half a reference period from the compared edges, where the logic
    releases it. A measured tuning curve is scaled so that it gives that residual at vmid, or taken as it is
    when residual is None (a band stored at another temperature). The run must stay settled for its last
    hold cycles, otherwise the hop counts as never settling (inf).
    """
    if not 0 < hold < cycles:
        raise ValueError(f"hold ({hold}) must lie between 0 and cycles ({cycles})")
    target = p.n * p.fref
    if residual is None:
        if tuning is None:
            raise ValueError("a hop without a residual needs the band's own tuning curve")
        scaled = tuning
    else:
        base = linear_tuning(p, vmid) if tuning is None else tuning
        scale = target * (1.0 + residual) / float(np.asarray(base(np.array([vmid]))).ravel()[0])
        scaled = lambda v: scale * np.asarray(base(v), dtype=float)

    loop = TimeLoop(p, scaled, vctrl=vmid, phase_deg=phase_deg)
    start = loop.time
    loop.preset(vmid)
    for _ in range(preset_cycles):
        loop.step()
    loop.release()

    records = run(loop, cycles)
    settled = settle_time(records["time"], records["phase_deg"], records["ppm"],
                          centre_deg=static_phase_deg(p))
    if settled > records["time"][-hold]:
        return math.inf
    return settled - start


def worst_hop_time(p, residual, vmid, tuning=None, phases=tuple(range(-150, 180, 30)), **options):
    """Longest hop over both signs of the residual (or the curve as it is) and the given starting phases."""
    residuals = [None] if residual is None else [abs(residual), -abs(residual)]
    return max(hop_time(p, r, vmid, tuning=tuning, phase_deg=phase, **options)
               for r in residuals for phase in phases)
