import collections
import itertools
import math
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import sequence  # noqa: E402
from plant import F_REF, TRIM_PULL, Plant  # noqa: E402

PARAMS = sequence.read_params(ROOT / "rtl" / "pll_control_params.svh")
CORNERS = ["tt", "slow", "fast"]
OUTPUTS = ["enable", "fast_start", "preset", "band", "trim", "swallow", "lock", "lol", "cal_fail", "reg_rdata"]

ADDR_CHANNEL, ADDR_CONTROL, ADDR_STATUS, ADDR_BAND, ADDR_TRIM = 0x0, 0x1, 0x2, 0x3, 0x4
ADDR_MANUAL_BAND, ADDR_MANUAL_TRIM, ADDR_COUNT, ADDR_TABLE = 0x5, 0x6, 0x7, 0x8
STATUS_BUSY, STATUS_SHIFT, STATUS_BAD = 0x10, 0x20, 0x08

DIVIDER_HIGH_PS = 3000


class Bench:
    """The logic, its plant and the record of every reference cycle."""

    def __init__(self, dut, corner="tt", channel=16, **plant_options):
        self.dut = dut
        self.plant = Plant(corner, **{k: v for k, v in plant_options.items() if k in ("scale", "seed")})
        for name, value in plant_options.items():
            if name not in ("scale", "seed"):
                setattr(self.plant, name, value)
        self.channel = channel
        self.trace = []
        self.misses = []
        self.counts = {}
        self.visits = []
        self.edges = collections.deque()
        self.edge_ready = Event()
        self.enable_index = None

    # CHECKS

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)
            self.dut._log.error(message)
        return bool(condition)

    def finish(self):
        assert not self.misses, "; ".join(self.misses[:8])

    # START

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_div.value = 0
        for name in ("amp_ok", "phase_ok", "vctrl_low", "vctrl_high", "vreg_ok", "reg_write"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = ADDR_STATUS
        dut.reg_wdata.value = 0
        dut.channel.value = self.channel
        Clock(dut.clk_ref, 20, unit="ns").start()
        for _ in range(3):
            await FallingEdge(dut.clk_ref)
        dut.rst_n.value = 1
        self.plant_task = cocotb.start_soon(self._plant())
        self.divider_task = cocotb.start_soon(self._divider())

    def stop(self):
        self.plant_task.cancel()
        self.divider_task.cancel()

    async def _divider(self):
        dut = self.dut
        while True:
            if not self.edges:
                self.edge_ready.clear()
                await self.edge_ready.wait()
                continue
            when = round(self.edges.popleft() * 1e12)
            now = get_sim_time(unit="ps")
            await Timer(max(when - now, 1), unit="ps")
            dut.clk_div.value = 1
            await Timer(DIVIDER_HIGH_PS, unit="ps")
            dut.clk_div.value = 0

    def _value(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.check(False, f"cycle {len(self.trace)}: {name} is {value}")
            return 0
        return int(value)

    async def _plant(self):
        dut = self.dut
        previous_valid = 0
        while True:
            await FallingEdge(dut.clk_ref)
            entry = {name: self._value(name) for name in OUTPUTS}
            entry["state"] = int(dut.state.value) if dut.state.value.is_resolvable else -1
            entry["active"] = self._value("active")
            index = len(self.trace)
            if self.enable_index is None and entry["enable"]:
                self.enable_index = index

            # band counts as the logic took them
            valid = self._value("count_valid")
            fresh = valid & ~previous_valid
            previous_valid = valid
            if fresh:
                band = fresh.bit_length() - 1
                self.counts[band] = self._value("last_count")
                self.visits.append(band)

            flags, edges = self.plant.step(get_sim_time(unit="ps") * 1e-12, entry)
            for name, value in flags.items():
                getattr(dut, name).value = value
            if edges:
                self.edges.extend(edges)
                self.edge_ready.set()
            entry.update(flags)
            entry.update(self.plant.record)
            self.trace.append(entry)

            if entry["lock"]:
                self.check(not entry["cal_fail"], f"cycle {index}: lock with cal_fail")
                self.check(not entry["preset"], f"cycle {index}: lock with preset")

    # STEPS

    @property
    def now(self):
        return len(self.trace) - 1

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk_ref)

    async def until(self, condition, limit):
        """Index of the first new cycle that meets condition, or None after limit cycles."""
        start = len(self.trace)
        while len(self.trace) < start + limit:
            await FallingEdge(self.dut.clk_ref)
            await Timer(1, unit="ns")
            if self.trace and len(self.trace) > start and condition(self.trace[-1]):
                return len(self.trace) - 1
        return None

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_write.value = 1
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        await FallingEdge(dut.clk_ref)
        dut.reg_write.value = 0
        dut.reg_addr.value = ADDR_STATUS

    async def read(self, address):
        dut = self.dut
        dut.reg_addr.value = address
        await Timer(1, unit="ns")
        value = dut.reg_rdata.value
        dut.reg_addr.value = ADDR_STATUS
        if not value.is_resolvable:
            self.check(False, f"register {address:#x} reads {value}")
            return 0
        return int(value)

    def first(self, condition, start=0, stop=None):
        for index in range(start, len(self.trace) if stop is None else stop):
            if condition(self.trace[index]):
                return index
        return None

    def relative(self, index):
        return None if index is None else index - self.enable_index

    # COMMON CHECKS

    def lock_checks(self, release, lock, label):
        """Lock comes no earlier than its windows and phase run allow, and means lock."""
        if not self.check(lock is not None, f"{label}: no lock"):
            return
        earliest = release + PARAMS["LOCK_WINDOWS"] * PARAMS["LOCK_WINDOW_CYCLES"]
        self.check(lock >= earliest, f"{label}: lock {lock - release} cycles after release, before the windows")
        recent = self.trace[lock - PARAMS["PHASE_OK_CYCLES"]:lock]
        self.check(all(entry["phase_ok"] for entry in recent),
                   f"{label}: lock without {PARAMS['PHASE_OK_CYCLES']} cycles of phase_ok")
        entry = self.trace[lock]
        self.check(math.isfinite(entry["phase_deg"]) and abs(entry["phase_deg"]) < 3.0,
                   f"{label}: lock with the phase {entry['phase_deg']:.2f} degrees off")

    async def cold_start(self, label, limit=1600):
        """Start from reset and check the sequence against model.sequence. Returns the release and
        lock indices."""
        await self.start()
        lock = await self.until(lambda e: e["lock"], limit)
        release = self.first(lambda e: self.enable_index is not None and not e["preset"], self.enable_index or 0)
        expected = sequence.cold_start(self.counts, PARAMS, self.plant.vreg_ok_cycles, self.channel)
        fast_end = self.first(lambda e: not e["fast_start"], self.enable_index)
        trim_start = self.first(lambda e: e["trim"] == 8, self.enable_index)
        self.check(self.relative(fast_end) == expected["fast_start_end"],
                   f"{label}: fast_start ends at {self.relative(fast_end)}, sequence {expected['fast_start_end']}")
        self.check(self.relative(trim_start) == expected["trim_start"],
                   f"{label}: trim starts at {self.relative(trim_start)}, sequence {expected['trim_start']}")
        self.check(self.relative(release) == expected["release"],
                   f"{label}: release at {self.relative(release)}, sequence {expected['release']}")
        self.check(self.visits == expected["visits"],
                   f"{label}: bands counted {self.visits}, sequence {expected['visits']}")
        for channel in sequence.CHANNELS:
            entry = await self.read(ADDR_TABLE + channel - 16)
            self.check(entry & 0x0F == expected["bands"][channel] and entry & 0x40,
                       f"{label}: table entry of {channel} reads {entry:#04x}, sequence band "
                       f"{expected['bands'][channel]}")
            self.check(bool(entry & 0x80) == (channel in expected["failed"]),
                       f"{label}: failed bit of {channel} reads {entry >> 7}")
        self.cold = {"release": self.relative(release), "lock": self.relative(lock), "expected": expected}
        return release, lock

    def nearest_checks(self, label, trim):
        """Each band kept is the nearest at vmid, within one count of the search."""
        factor = (1.0 + TRIM_PULL * (15 - trim)) * self.plant.scale
        at_vmid = {b: float(self.plant.curves[b](self.plant.vmid)) * factor for b in self.plant.curves}
        resolution = F_REF * sequence.SEARCH_MODULUS / PARAMS["BAND_COUNT_CYCLES"]
        for channel, band in self.cold["expected"]["bands"].items():
            target = channel * F_REF
            best = min(abs(f - target) for f in at_vmid.values())
            self.check(abs(at_vmid[band] - target) <= best + resolution,
                       f"{label}: band {band} for {channel} is {at_vmid[band] / 1e6:.0f} MHz, "
                       f"nearest is {best / 1e6:.0f} MHz off")


def label_of(name, corner):
    return f"{name}[{corner}]"


def record(bench, name, **figures):
    line = " ".join(f"{key}={value}" for key, value in figures.items())
    bench.dut._log.info(f"FIGURES {name} {line}")


# COLD START

@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def cold_start(dut, corner):
    bench = Bench(dut, corner, channel=18)
    label = label_of("cold_start", corner)
    release, lock = await bench.cold_start(label)
    bench.lock_checks(release, lock, label)
    bench.check(bench.trace[-1]["trim"] == max(bench.plant.amp_threshold, 1),
                f"{label}: trim {bench.trace[-1]['trim']}, lowest passing code {bench.plant.amp_threshold}")
    bench.nearest_checks(label, bench.trace[-1]["trim"])
    bench.check(not any(e["lol"] or e["cal_fail"] for e in bench.trace), f"{label}: lol or cal_fail")
    bench.check(len(bench.visits) == len(set(bench.visits)), f"{label}: a band counted twice")
    record(bench, label, release=bench.cold["release"], lock=bench.cold["lock"], bands=len(bench.visits))
    bench.stop()
    bench.finish()


# HOPS

def hop_order():
    """Every ordered pair of channels once, as one walk from 16."""
    remaining = {a: [b for b in sequence.CHANNELS if b != a] for a in sequence.CHANNELS}
    walk, stack = [], [16]
    while stack:
        here = stack[-1]
        if remaining[here]:
            stack.append(remaining[here].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def every_hop(dut, corner):
    bench = Bench(dut, corner, channel=16)
    label = label_of("every_hop", corner)
    release, lock = await bench.cold_start(label)
    bands = bench.cold["expected"]["bands"]
    timing = sequence.hop(PARAMS)
    longest = 0
    walk = hop_order()
    for before, after in zip(walk, walk[1:]):
        hop = f"{label} {before}->{after}"
        await bench.until(lambda e: True, 8)
        dut.channel.value = after
        change = bench.now
        rise = await bench.until(lambda e: e["preset"], 40)
        lock = await bench.until(lambda e: e["lock"], 600)
        release = bench.first(lambda e: not e["preset"], rise) if rise is not None else None
        bench.check(rise is not None and rise - change == timing["preset_rise"],
                    f"{hop}: preset rises at {None if rise is None else rise - change}, sequence {timing['preset_rise']}")
        bench.check(release is not None and release - change == timing["release"],
                    f"{hop}: release at {None if release is None else release - change}, sequence {timing['release']}")
        if release is None:
            break
        entry = bench.trace[release]
        bench.check(entry["band"] == bands[after] and entry["swallow"] == after - 16,
                    f"{hop}: band {entry['band']} swallow {entry['swallow']}, table {bands[after]}")
        bench.lock_checks(release, lock, hop)
        bench.check(not any(e["lol"] or e["state"] == 2 for e in bench.trace[change:]), f"{hop}: lol or a new trim")
        if lock is not None:
            longest = max(longest, lock - change)
    record(bench, label, hops=len(walk) - 1, longest_to_lock=longest)
    bench.stop()
    bench.finish()
