import numpy as np

from model.edges import crossings

TWO_PI = 2 * np.pi


class IsfError(ValueError):
    pass


def _waveform(time, value, name):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise IsfError(f"{name}: time and value differ in shape")
    if len(time) < 3 or not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise IsfError(f"{name}: empty or non-finite waveform")
    if np.any(np.diff(time) <= 0):
        raise IsfError(f"{name}: time does not increase")
    return time, value


# PHASE AGAINST THE UNKICKED RUN

def _rising(time, value, threshold):
    """Rising crossings of a tank that went below the threshold by a quarter of its peak since the last.

    A kick that lands near a crossing against the slope can take the tank back across the threshold, and
    it would cross a second time.
    """
    edges = crossings(time, value, threshold)
    arm = threshold - 0.25 * (np.max(value) - threshold)
    index = np.searchsorted(time, edges)
    kept = []
    start = 0
    for edge, stop in zip(edges, index):
        if stop > start and np.min(value[start:stop]) < arm:
            kept.append(edge)
            start = stop
    return np.array(kept)


def phase_offsets(time_kicked, kicked, time_free, free, threshold=0.0):
    """Rising crossings of the kicked run and its phase against the unkicked run (rad).

    A positive phase means the kicked run crosses earlier. Both runs must start
    together, so that their crossings pair up in order.
    """
    time_kicked, kicked = _waveform(time_kicked, kicked, "kicked run")
    time_free, free = _waveform(time_free, free, "unkicked run")
    edges = _rising(time_kicked, kicked, threshold)
    reference = _rising(time_free, free, threshold)
    if len(edges) < 4 or len(reference) < 4:
        raise IsfError("fewer than four rising crossings in a run")

    count = min(len(edges), len(reference))
    edges, reference = edges[:count], reference[:count]
    periods = np.diff(reference)
    period = np.r_[periods, periods[-1]]
    if np.any(np.abs(edges - reference) > period / 4):
        raise IsfError("the runs drift apart by more than a quarter period")
    return edges, -TWO_PI * (edges - reference) / period, float(np.median(periods))


# KICKS

def extract(time_kicked, kicked, time_free, free, kick_times, charges, qmax=1.0,
            average=3, threshold=0.0, guard=0.25):
    """ISF points from charge kicks, as (phase of each kick in rad, ISF), in kick order.

    The phase of a kick counts from the last rising crossing before it. Each
    kick's phase step is the settled phase over the last `average` crossings
    before the next kick, less the same figure before the kick. Crossings
    within `guard` of a period before a kick are left out of both, since a
    kick that overlaps a crossing already moves it. With qmax = 1 the result
    is the sensitivity in rad per coulomb.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), kick_times.shape)
    if kick_times.ndim != 1 or len(kick_times) < 1:
        raise IsfError("no kicks")
    if not np.all(np.isfinite(kick_times)) or not np.all(np.isfinite(charges)):
        raise IsfError("non-finite kick time or charge")
    if np.any(np.diff(kick_times) <= 0):
        raise IsfError("kick times do not increase")
    if np.any(charges == 0) or not qmax > 0:
        raise IsfError("a kick charge is zero or qmax is not positive")

    edges, phase, period = phase_offsets(time_kicked, kicked, time_free, free, threshold)
    bounds = np.r_[kick_times - guard * period, edges[-1] + period / 2]

    settled = []
    for start, stop in zip(np.r_[edges[0] - period / 2, kick_times], bounds):
        inside = np.flatnonzero((edges > start) & (edges < stop))
        if len(inside) < average:
            raise IsfError(f"fewer than {average} crossings between {start:.4g} s and {stop:.4g} s")
        settled.append(phase[inside[-average:]].mean())
    steps = np.diff(settled)

    last = np.searchsorted(edges, kick_times) - 1
    theta = np.mod(TWO_PI * (kick_times - edges[last]) / period, TWO_PI)
    return theta, steps * qmax / charges


def extract_opposite(time_plus, plus, time_minus, minus, kick_times, charges, qmax=1.0,
                     average=3, threshold=0.0, guard=0.25):
    """ISF points from two runs with the same kicks of opposite sign, as (phase in rad, ISF).

    Each step is taken from the phase of one run against the other, so that errors that do not change
    sign with the kick cancel: the second-order response to a kick and the integration error that the
    kicks' breakpoints bring. charges are those of the first run. The phase of a kick is the mean of its
    phase in the two runs.
    """
    charges = np.broadcast_to(np.asarray(charges, dtype=float), np.shape(kick_times))
    theta_plus, gamma = extract(time_plus, plus, time_minus, minus, kick_times, 2 * charges, qmax,
                                average, threshold, guard)
    theta_minus, _ = extract(time_minus, minus, time_plus, plus, kick_times, -2 * charges, qmax,
                             average, threshold, guard)
    theta = np.mod(np.angle(np.exp(1j * theta_plus) + np.exp(1j * theta_minus)), TWO_PI)
    return theta, gamma


# FOURIER FIT

class Fourier:
    """Real Fourier series a0 + sum(a_k cos k theta + b_k sin k theta)."""

    def __init__(self, a0, a, b):
        self.a0 = float(a0)
        self.a = np.asarray(a, dtype=float)
        self.b = np.asarray(b, dtype=float)

    def __call__(self, theta):
        theta = np.asarray(theta, dtype=float)
        k = np.arange(1, len(self.a) + 1)
        angle = np.multiply.outer(theta, k)
        return self.a0 + np.cos(angle) @ self.a + np.sin(angle) @ self.b

    @property
    def mean(self):
        return self.a0

    @property
    def rms(self):
        return float(np.sqrt(self.a0 ** 2 + 0.5 * np.sum(self.a ** 2 + self.b ** 2)))


def fit(theta, gamma, harmonics=3):
    """Least-squares Fourier series through ISF points."""
    theta = np.asarray(theta, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if theta.shape != gamma.shape or theta.ndim != 1:
        raise IsfError("phases and ISF values differ in shape")
    if not np.all(np.isfinite(theta)) or not np.all(np.isfinite(gamma)):
        raise IsfError("non-finite ISF point")
    if len(theta) < 2 * harmonics + 3:
        raise IsfError(f"{len(theta)} points are too few for {harmonics} harmonics")
    k = np.arange(1, harmonics + 1)
    angle = np.multiply.outer(theta, k)
    basis = np.column_stack([np.ones_like(theta), np.cos(angle), np.sin(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, gamma, rcond=None)
    return Fourier(coefficients[0], coefficients[1:harmonics + 1], coefficients[harmonics + 1:])
