import math
import random
from pathlib import Path

import numpy as np

from model import loop as loop_model

ROOT = Path(__file__).resolve().parents[2]
F_REF = 50e6
PERIOD = 1.0 / F_REF

# Pump current from the loop bench. Time to vreg_ok from the startup bench at slow (3.64 us) and at the fast
# crossing (2.03 us), with tt taken between them. amp_threshold is the lowest trim code with amp_ok at band 8
# and vmid, 1 at tt, slow and fast in scratch runs on the extracted core, which no CI bench records yet.
CORNERS = {
    "tt": {"vdd": 1.80, "icp": 100.2e-6, "vreg_ok_cycles": 140, "amp_threshold": 1},
    "slow": {"vdd": 1.71, "icp": 84.0e-6, "vreg_ok_cycles": 182, "amp_threshold": 1},
    "fast": {"vdd": 1.89, "icp": 120.8e-6, "vreg_ok_cycles": 102, "amp_threshold": 1},
}

TRIM_PULL = 0.0087      # fractional frequency fall per trim code, from code 15 of the band table
AMP_DELAY_CYCLES = 10   # peak detector settling after a trim or amplitude change
DEAD_MARGIN = -3        # trim codes below threshold at which the tank stops
PHASE_OK_S = 150e-12    # detector phase window
JITTER_S = 2e-12        # rms jitter of the divider edges


class ScaledCurve:
    def __init__(self, curve, ratio):
        self.curve = curve
        self.ratio = ratio

    def __call__(self, vctrl):
        return self.curve(vctrl) * self.ratio


def band_table(corner):
    return loop_model.read_band_table(ROOT / "tests" / "cases" / f"band_table_{corner}.csv")


class Plant:
    """Analog side of the PLL around pll_control, stepped once per reference cycle.

    Every step runs from a falling edge of clk_ref to the next. It reads the logic's outputs,
    returns the flags, and gives the divider edges of the step as absolute times (s). The
    divider runs open loop while preset is high, from a phase accumulator, and closed loop
    after a release, through a fresh model.loop.TimeLoop whose filter starts at vmid. A
    release inside a step, which the logic must never make, is run again from its own
    instant by release_within.
    """

    def __init__(self, corner, scale=1.0, seed=1):
        self.corner = corner
        data = CORNERS[corner]
        self.table = band_table(corner)
        self.scale = scale
        self.vdd = data["vdd"]
        self.icp = data["icp"]
        self.vreg_ok_cycles = data["vreg_ok_cycles"]
        self.amp_threshold = data["amp_threshold"]
        self.vmid = float(self.table[8][0][len(self.table[8][0]) // 2])
        self.low_level = 0.55 / 1.8 * self.vdd
        self.high_level = 1.15 / 1.8 * self.vdd
        self.random = random.Random(seed)
        self.curves = {band: loop_model.band_tuning(self.table, band) for band in self.table}

        # disturbances set by the cases
        self.drift = 0.0          # fractional frequency change, for temperature
        self.pin = None           # the LO cannot rise above (1 - pin) of its channel
        self.drop_edges = 0       # divider edges to swallow, for a cycle slip
        self.vreg_never = False
        self.preset_lag_deg = None  # divider lag behind clk_ref while preset is held for a release

        # state
        self.enabled_for = None
        self.div_phase = 0.0      # divider cycles, open loop
        self.loop = None
        self.loop_origin = 0.0
        self.loop_settings = None
        self.last_edge = None
        self.held_step = None     # start and divider phase of a step run with preset high
        self.held_edges = []
        self.amp_history = []
        self.record = {}

    # OSCILLATOR

    def place(self, frequencies, trim):
        """Set every band to the given frequency at vmid with the given trim (Hz, by band), each with
        the shape of the corner's band that lies nearest that frequency."""
        factor = (1.0 + TRIM_PULL * (15 - trim)) * self.scale
        original = dict(self.curves)
        at_vmid = {band: float(curve(self.vmid)) * factor for band, curve in original.items()}
        if sorted(frequencies) != sorted(original):
            raise ValueError(f"a frequency is needed for each of the bands {sorted(original)}")
        self.curves = {}
        for band, wanted in frequencies.items():
            source = min(at_vmid, key=lambda b: abs(at_vmid[b] - wanted))
            self.curves[band] = ScaledCurve(original[source], wanted / at_vmid[source])

    def frequency(self, band, trim, vctrl):
        f = float(self.curves[band](vctrl)) * self.scale
        return f * (1.0 + TRIM_PULL * (15 - trim)) * (1.0 + self.drift)

    # A pinned loop sits at a pump rail, so the pin acts in closed loop only
    def tuning(self, band, trim, n):
        def curve(v):
            v = np.asarray(v, dtype=float)
            f = self.curves[band](v) * self.scale * (1.0 + TRIM_PULL * (15 - trim)) * (1.0 + self.drift)
            if self.pin is not None:
                f = np.minimum(f, (1.0 - self.pin) * n * F_REF)
            return f
        return curve

    def loop_params(self, n, band):
        slope = float(self.curves[band](self.vmid + 0.05) - self.curves[band](self.vmid - 0.05)) / 0.1
        return loop_model.LoopParams(fref=F_REF, n=n, kvco=max(slope * self.scale, 1e6),
                                     icp_up=self.icp, icp_dn=self.icp, r=6.0e3, c1=56.8e-12, c2=2.4e-12,
                                     delay=300e-12, tune_pole=2e-9, reset=200e-12)

    # ONE REFERENCE CYCLE

    def step(self, start, outputs):
        """Run the cycle from start (s, a falling edge of clk_ref). outputs holds enable, preset,
        band, trim and swallow, and hold when the logic holds preset for a release. Returns the
        flags and the divider edges of the cycle."""
        n = 16 + outputs["swallow"]
        band, trim = outputs["band"], outputs["trim"]
        record = {"f_lo": math.nan, "phase_deg": math.nan, "vctrl": self.vmid}
        self.held_step = None

        if outputs["enable"]:
            self.enabled_for = 0 if self.enabled_for is None else self.enabled_for + 1
        else:
            self.enabled_for = None
        vreg_ok = (self.enabled_for is not None and not self.vreg_never
                   and self.enabled_for >= self.vreg_ok_cycles)

        # amplitude, seen by the peak detector after its settling time
        margin = trim - self.amp_threshold
        self.amp_history.append(margin)
        self.amp_history = self.amp_history[-AMP_DELAY_CYCLES:]
        seen = self.amp_history[0]
        running = vreg_ok and margin >= DEAD_MARGIN
        amp_ok = vreg_ok and seen >= 0

        edges = []
        phase_ok = True
        vctrl = self.vmid
        if not running:
            self.loop = None
            self.last_edge = None
        elif outputs["preset"]:
            self.loop = None
            f_div = self.frequency(band, trim, self.vmid) / n
            if self.last_edge is not None:
                self.div_phase = (start - self.last_edge) * f_div
                self.last_edge = None

            # While held for a release with a lag set, the divider edge follows each reference edge by the lag
            if self.preset_lag_deg is not None and outputs.get("hold"):
                lag = self.preset_lag_deg / 360.0 * PERIOD
                self.div_phase = (1.0 - (PERIOD / 2 + lag) * f_div) % 1.0
                self.held_step = (start, self.div_phase)
                edges.append(start + PERIOD / 2 + lag)
            else:
                self.held_step = (start, self.div_phase)
                first = math.ceil(self.div_phase) - self.div_phase
                k = 0
                while (first + k) / f_div < PERIOD:
                    edges.append(start + (first + k) / f_div)
                    k += 1
                self.div_phase = (self.div_phase + PERIOD * f_div) % 1.0
            record["f_lo"] = f_div * n
        else:
            settings = (band, trim, n, self.drift, self.pin)
            if self.loop is None:
                self._start_loop(start, self.div_phase, outputs)
            elif settings != self.loop_settings:
                self.loop.set_tuning(self.tuning(band, trim, n))
                self.loop_settings = settings
            edges = self._loop_step(record)
            vctrl = record["vctrl"]
            phase = record["phase_deg"]
            phase_ok = math.isfinite(phase) and abs(phase) / 360.0 * PERIOD < PHASE_OK_S

        edges = self._deliver(edges)
        record["edges"] = len(edges)
        self.record = record
        self.held_edges = edges
        flags = {
            "amp_ok": int(amp_ok),
            "phase_ok": int(phase_ok),
            "vctrl_low": int(vctrl < self.low_level),
            "vctrl_high": int(vctrl > self.high_level),
            "vreg_ok": int(vreg_ok),
        }
        return flags, edges

    def release_within(self, when, outputs):
        """Run the step that step() ran with preset high again, with the detector released at when (s),
        and return the divider edges after that instant."""
        if self.held_step is None:
            raise ValueError("no step with preset high to release")
        start, div_phase = self.held_step
        self.held_step = None
        self._start_loop(start, div_phase, outputs)
        self.loop.preset(self.vmid)
        self.loop.release(at=when - self.loop_origin)
        record = dict(self.record)
        edges = self._deliver([t for t in self._loop_step(record) if t > when])
        record["edges"] = len(edges) + sum(1 for t in self.held_edges if t <= when)
        self.record = record
        return edges

    # CLOSED LOOP

    def _start_loop(self, start, div_phase, outputs):
        n = 16 + outputs["swallow"]
        band, trim = outputs["band"], outputs["trim"]
        next_edge = start + (math.ceil(div_phase) - div_phase) / (self.frequency(band, trim, self.vmid) / n)
        phase = ((next_edge - (start + PERIOD / 2)) / PERIOD * 360.0 + 180.0) % 360.0 - 180.0
        phase = min(max(phase, -179.9), 179.9)
        self.loop = loop_model.TimeLoop(self.loop_params(n, band), self.tuning(band, trim, n),
                                        vctrl=self.vmid, phase_deg=phase)
        self.loop_origin = start + PERIOD / 2
        self.loop_settings = (band, trim, n, self.drift, self.pin)

    def _loop_step(self, record):
        result = self.loop.step()
        count = result["count"]
        edges = []
        if count:
            edges = [self.loop_origin + t for t in self.loop.recent[-count:]]
            self.last_edge = edges[-1]
        record.update(f_lo=result["f_lo"], phase_deg=result["phase_deg"], vctrl=result["vctrl"],
                      ppm=result["ppm"])
        return edges

    def _deliver(self, edges):
        if self.drop_edges and edges:
            dropped = min(self.drop_edges, len(edges))
            edges = edges[dropped:]
            self.drop_edges -= dropped
        return [t + self.random.gauss(0.0, JITTER_S) for t in edges]
