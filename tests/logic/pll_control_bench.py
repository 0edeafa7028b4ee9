import collections
import itertools
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer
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
PERIOD_PS = round(1e12 / F_REF)
START, TRIM_STEP, PRESET_HOLD = 0, 2, 9  # state_t codes in rtl/pll_control.sv
HOP_LIMIT = 200  # 4 us from the channel change to the lock flag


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
        self.visit_index = []
        self.visit_counts = []
        self.edges = collections.deque()
        self.edge_ready = Event()
        self.enable_index = None
        self.preset_changes = []  # (time in ps, value)

    # CHECKS

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)
            self.dut._log.error(message)
        return bool(condition)

    def finish(self):
        rises = self.hop_lock_rises()
        self.check(not rises, f"lock rose before the release of a hop, cycles {rises[:4]}")
        with open(os.environ["TOKLA_HOP_LOCKS"], "a") as handle:
            handle.write(f"{len(rises)}\n")
        assert not self.misses, "; ".join(self.misses[:8])

    def hop_lock_rises(self):
        """Cycles at which lock rises between the edge that takes a channel request and the release that
        follows it. Lock in that span could only be the old channel's."""
        rises, taken, preset_seen = [], False, False
        for index in range(1, len(self.trace)):
            entry, before = self.trace[index], self.trace[index - 1]
            if entry["active"] != before["active"]:
                taken, preset_seen = True, False
                if entry["lock"]:
                    rises.append(index)
                continue
            if not taken:
                continue
            if entry["preset"]:
                preset_seen = True
            elif preset_seen:
                taken = False
                continue
            if entry["lock"] and not before["lock"]:
                rises.append(index)
        return rises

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
        self.preset_task = cocotb.start_soon(self._watch_preset())

    def stop(self):
        self.plant_task.cancel()
        self.divider_task.cancel()
        self.preset_task.cancel()

    # preset must rise and fall only while clk_ref is low, away from the edges that the PFD compares
    async def _watch_preset(self):
        dut = self.dut
        while True:
            await dut.preset.value_change
            now = get_sim_time(unit="ps")
            value, clock = dut.preset.value, dut.clk_ref.value
            self.preset_changes.append((now, int(value) if value.is_resolvable else -1))
            self.check(clock.is_resolvable and int(clock) == 0,
                       f"preset changed to {value} at {now} ps with clk_ref at {clock}")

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

    def _send(self, edges):
        if edges:
            self.edges.extend(edges)
            self.edge_ready.set()

    async def _plant(self):
        dut = self.dut
        previous_valid = 0
        while True:
            await FallingEdge(dut.clk_ref)
            start = get_sim_time(unit="ps")
            # preset changes on this edge, so the outputs are read just after it
            await Timer(1, unit="ps")
            entry = {name: self._value(name) for name in OUTPUTS}
            entry["state"] = int(dut.state.value) if dut.state.value.is_resolvable else -1
            entry["active"] = self._value("active")
            entry["time"] = start
            entry["hold"] = entry["state"] == PRESET_HOLD
            # fast_start bypasses the tail filter, so it may be high only while the start-up holds it
            if entry["fast_start"]:
                self.check(entry["state"] == START, f"cycle {len(self.trace)}: fast_start high in state {entry['state']}")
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
                self.visit_index.append(index)
                self.visit_counts.append(self.counts[band])
            entry["shift"] = self._value("shift_up") - self._value("shift_down")

            flags, edges = self.plant.step(start * 1e-12, entry)
            for name, value in flags.items():
                getattr(dut, name).value = value
            middle = (start + PERIOD_PS // 2 + 1) * 1e-12
            self._send([t for t in edges if t <= middle])
            later = [t for t in edges if t > middle]
            entry.update(flags)
            entry.update(self.plant.record)
            self.trace.append(entry)

            if entry["lock"]:
                self.check(not entry["cal_fail"], f"cycle {index}: lock with cal_fail")
                self.check(not entry["preset"], f"cycle {index}: lock with preset")

            # A release on the rising edge reaches the plant in the middle of its step, which is run again from there
            if self.plant.held_step is not None:
                await RisingEdge(dut.clk_ref)
                await Timer(1, unit="ps")
                if not self._value("preset"):
                    later = self.plant.release_within(self.preset_changes[-1][0] * 1e-12, entry)
                    entry.update(self.plant.record)
            self._send(later)

    # STEPS

    @property
    def now(self):
        return len(self.trace) - 1

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk_ref)
        await Timer(1, unit="ns")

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

    def counts_between(self, start, stop):
        """Bands counted after cycle start up to stop, in order, with their counts."""
        taken = [(band, count) for index, band, count in zip(self.visit_index, self.visits, self.visit_counts)
                 if start < index <= stop]
        return [band for band, _ in taken], dict(taken)

    def relative(self, index):
        return None if index is None else index - self.enable_index

    def preset_cycle(self, index):
        """Time at which preset took the value that trace entry index shows, in cycles counted like the
        trace (entry i shows the outputs of rising edge i), so a change on a falling edge ends in .5."""
        if index is None:
            return None
        entry = self.trace[index]
        changes = [(t, value) for t, value in self.preset_changes if t <= entry["time"]]
        if not self.check(changes and changes[-1][1] == entry["preset"],
                          f"cycle {index}: preset {entry['preset']} with no change to it"):
            return None
        return (changes[-1][0] - self.trace[0]["time"]) / PERIOD_PS + 0.5

    def since(self, index, start):
        """Cycles from rising edge start to the preset change that trace entry index shows."""
        cycle = self.preset_cycle(index)
        return None if cycle is None or start is None else cycle - start

    # COMMON CHECKS

    def lock_checks(self, release, lock, label):
        """Lock comes no earlier than its windows and phase run allow, and means lock."""
        if not self.check(lock is not None, f"{label}: no lock"):
            return
        earliest = release + PARAMS["LOCK_WINDOWS"] * PARAMS["LOCK_WINDOW_CYCLES"]
        self.check(lock >= earliest, f"{label}: lock {lock - release} cycles after release, before the windows")
        # the logic sees a flag SYNC_STAGES + 1 edges after the plant sets it
        seen = lock - PARAMS["SYNC_STAGES"] - 1
        recent = self.trace[seen - PARAMS["PHASE_OK_CYCLES"] + 1:seen + 1]
        self.check(all(entry["phase_ok"] for entry in recent),
                   f"{label}: lock without {PARAMS['PHASE_OK_CYCLES']} cycles of phase_ok")
        entry = self.trace[lock]
        self.check(math.isfinite(entry["phase_deg"]) and abs(entry["phase_deg"]) < 5.0,
                   f"{label}: lock with the phase {entry['phase_deg']:.2f} degrees off")

    async def cold_start(self, label, limit=1600):
        """Start from reset and check the sequence against model.sequence. Returns the release and
        lock indices."""
        await self.start()
        ended = await self.until(lambda e: e["lock"] or e["cal_fail"], limit)
        lock = ended if ended is not None and self.trace[ended]["lock"] else None
        release = self.first(lambda e: self.enable_index is not None and not e["preset"], self.enable_index or 0)
        expected = sequence.cold_start(self.counts, PARAMS, self.plant.vreg_ok_cycles, self.channel)
        fast_end = self.first(lambda e: not e["fast_start"], self.enable_index)
        trim_start = self.first(lambda e: e["trim"] == 8, self.enable_index)
        self.check(self.trace[self.enable_index]["fast_start"], f"{label}: fast_start does not rise with enable")
        self.check(self.relative(fast_end) == expected["fast_start_end"],
                   f"{label}: fast_start ends at {self.relative(fast_end)}, sequence {expected['fast_start_end']}")
        self.check(self.relative(trim_start) == expected["trim_start"],
                   f"{label}: trim starts at {self.relative(trim_start)}, sequence {expected['trim_start']}")
        self.check(fast_end is not None and trim_start is not None and fast_end < trim_start,
                   f"{label}: fast_start ends at {self.relative(fast_end)}, not before the trim at "
                   f"{self.relative(trim_start)}")
        self.check(fast_end is not None and not any(e["fast_start"] for e in self.trace[fast_end:]),
                   f"{label}: fast_start rises again after the start-up")
        self.check(self.since(release, self.enable_index) == expected["release"],
                   f"{label}: release at {self.since(release, self.enable_index)}, sequence {expected['release']}")
        self.check(self.visits == expected["visits"],
                   f"{label}: bands counted {self.visits}, sequence {expected['visits']}")
        for channel in sequence.CHANNELS:
            entry = await self.read(ADDR_TABLE + channel - 16)
            self.check(entry & 0x0F == expected["bands"][channel] and entry & 0x40,
                       f"{label}: table entry of {channel} reads {entry:#04x}, sequence band "
                       f"{expected['bands'][channel]}")
            self.check(bool(entry & 0x80) == (channel in expected["failed"]),
                       f"{label}: failed bit of {channel} reads {entry >> 7}")
        self.cold = {"release": self.since(release, self.enable_index), "lock": self.relative(lock),
                     "expected": expected}
        return release, lock

    def lowest_passing(self):
        """Lowest code with amp_ok that the last trim search found, from trim_failing."""
        return self._value("trim_failing") + 1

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
    kept = sequence.trim_code(bench.plant.amp_threshold, PARAMS)
    bench.check(bench.trace[-1]["trim"] == kept,
                f"{label}: trim {bench.trace[-1]['trim']}, sequence {kept} for a lowest passing code of "
                f"{bench.plant.amp_threshold}")
    bench.check(bench.lowest_passing() == max(bench.plant.amp_threshold, 1),
                f"{label}: lowest passing code {bench.lowest_passing()}, plant {bench.plant.amp_threshold}")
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


async def walk_hops(bench, label, bands):
    """Every ordered hop once, each checked against the sequence, to lock. Returns the longest time
    from a channel change to the lock flag, in cycles, or None when a hop did not release."""
    dut = bench.dut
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
        unlocked = bench.first(lambda e: not e["lock"], change + 1)
        bench.check(unlocked is not None and unlocked - change == timing["request"],
                    f"{hop}: lock falls at {None if unlocked is None else unlocked - change}, sequence {timing['request']}")
        bench.check(bench.since(rise, change) == timing["preset_rise"],
                    f"{hop}: preset rises at {bench.since(rise, change)}, sequence {timing['preset_rise']}")
        bench.check(bench.since(release, change) == timing["release"],
                    f"{hop}: release at {bench.since(release, change)}, sequence {timing['release']}")
        if release is None:
            return None
        entry = bench.trace[release]
        bench.check(entry["band"] == bands[after] and entry["swallow"] == after - 16,
                    f"{hop}: band {entry['band']} swallow {entry['swallow']}, table {bands[after]}")
        bench.lock_checks(release, lock, hop)
        bench.check(not any(e["lol"] or e["state"] == TRIM_STEP for e in bench.trace[change:]),
                    f"{hop}: lol or a new trim")
        if lock is not None:
            longest = max(longest, lock - change)
    return longest


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def every_hop(dut, corner):
    bench = Bench(dut, corner, channel=16)
    label = label_of("every_hop", corner)
    await bench.cold_start(label)
    longest = await walk_hops(bench, label, bench.cold["expected"]["bands"])
    record(bench, label, hops=len(hop_order()) - 1, longest_to_lock=longest)
    bench.stop()
    bench.finish()


# FRESH TABLE AT THE WORST RESIDUALS

# Bands at vmid with the kept trim (MHz). Channel 20 keeps a band 6.3 % fast, because the next band is 8 % slow,
# and channel 16 keeps one 4 % slow, because the next is 10 % fast. 18 sits between two bands 2.2 % either way.
FRESH_LADDER_MHZ = (1400, 1320, 1240, 1160, 1063, 920, 880, 768, 720, 680, 640, 600, 570, 540, 510, 480)


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def fresh_table(dut, corner):
    bench = Bench(dut, corner, channel=16)
    label = label_of("fresh_table", corner)
    trim = sequence.trim_code(bench.plant.amp_threshold, PARAMS)
    bench.plant.place({band: f * 1e6 for band, f in enumerate(FRESH_LADDER_MHZ)}, trim)
    await bench.cold_start(label)
    bands = bench.cold["expected"]["bands"]
    offsets = {n: FRESH_LADDER_MHZ[bands[n]] / (50.0 * n) - 1.0 for n in sequence.CHANNELS}
    bench.check(abs(offsets[20] - 0.063) < 0.002 and abs(offsets[16] + 0.04) < 0.002,
                f"{label}: entries sit at {', '.join(f'{n}: {100 * o:+.1f} %' for n, o in offsets.items())}")
    longest = await walk_hops(bench, label, bands)
    bench.check(longest is not None and longest <= HOP_LIMIT,
                f"{label}: longest hop {longest} cycles to the lock flag, limit {HOP_LIMIT}")
    bench.check(not any(e["shift"] for e in bench.trace), f"{label}: table shift marked")
    bench.check(not await bench.read(ADDR_STATUS) & STATUS_SHIFT, f"{label}: status shows a shift")
    lowest = min(e["vctrl"] for e in bench.trace if not e["preset"])
    highest = max(e["vctrl"] for e in bench.trace if not e["preset"])
    record(bench, label, longest_to_lock=longest, vctrl_low_v=round(lowest, 3), vctrl_high_v=round(highest, 3),
           offsets_pct=",".join(f"{100 * offsets[n]:+.1f}" for n in sequence.CHANNELS))
    bench.stop()
    bench.finish()


# CYCLE SLIP

def trim_starts(bench, start=0):
    """Cycles at which a trim search sets its first code."""
    return [i for i in range(max(start, 1), len(bench.trace))
            if bench.trace[i]["state"] == TRIM_STEP and bench.trace[i - 1]["state"] != TRIM_STEP]


async def relock_checks(bench, label, start, channel):
    """A new search of one channel from the trim that starts at `start`, checked against the
    sequence, then lock. Returns the lock index."""
    release = await bench.until(lambda e: not e["preset"], 700)
    if not bench.check(release is not None, f"{label}: no release after the new search"):
        return None
    visits, counts = bench.counts_between(start, release)
    expected = sequence.relock(counts, PARAMS, channel)
    bench.check(visits == expected["visits"], f"{label}: new search counted {visits}, sequence {expected['visits']}")
    bench.check(bench.since(release, start) == expected["release"],
                f"{label}: release {bench.since(release, start)} cycles after the trim, sequence {expected['release']}")
    bench.check(bench.trace[release]["band"] == expected["band"],
                f"{label}: band {bench.trace[release]['band']} after the new search, sequence {expected['band']}")
    lock = await bench.until(lambda e: e["lock"], 600)
    bench.lock_checks(release, lock, label)
    return lock


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def cycle_slip(dut, corner):
    bench = Bench(dut, corner, channel=18)
    label = label_of("cycle_slip", corner)
    await bench.cold_start(label)
    before = [await bench.read(ADDR_TABLE + c) for c in range(5)]
    await bench.cycles(40)
    bench.plant.drop_edges = 1
    slip = bench.now
    lol = await bench.until(lambda e: e["lol"], 2 * PARAMS["LOCK_WINDOW_CYCLES"] + 8)
    if bench.check(lol is not None, f"{label}: no lol after a slip"):
        bench.check(not bench.trace[lol]["lock"], f"{label}: lock stays with lol")
        bench.check(trim_starts(bench, slip) == [lol], f"{label}: the new trim does not start with lol")
        await relock_checks(bench, label, lol, 18)
        bench.check(bench.trace[-1]["lol"] == 1, f"{label}: lol is not sticky")
        after = [await bench.read(ADDR_TABLE + c) for c in range(5)]
        bench.check(after[:2] + after[3:] == before[:2] + before[3:], f"{label}: other entries changed")
        await bench.write(ADDR_STATUS, 0x02)
        await bench.cycles(2)
        bench.check(bench.trace[-1]["lol"] == 0 and bench.trace[-1]["lock"] == 1, f"{label}: lol not cleared")
    bench.stop()
    bench.finish()


# PINNED LOOP

@cocotb.test()
@cocotb.parametrize(pin=[0.01, 0.02], corner=CORNERS)
async def pinned(dut, pin, corner):
    bench = Bench(dut, corner, channel=18)
    label = label_of(f"pinned_{round(pin * 100)}pct", corner)
    await bench.cold_start(label)
    await bench.cycles(40)
    bench.plant.pin = pin
    start = bench.now
    lol = await bench.until(lambda e: e["lol"], 400)
    bench.check(lol is not None, f"{label}: no lol with the loop {pin:.0%} off")
    failed = await bench.until(lambda e: e["cal_fail"], 1600)
    await bench.cycles(100)
    bench.check(not any(e["lock"] for e in bench.trace[lol or start:]), f"{label}: lock while pinned")
    timeout = sequence.lock_timeout(PARAMS)

    # lol searches again, its release times out and searches again, and the second timeout marks the entry failed
    starts = trim_starts(bench, start)
    bench.check(len(starts) == 2 and starts[0] == lol, f"{label}: new searches at {starts}, lol at {lol}")
    releases = [bench.first(lambda e: not e["preset"], first) for first in starts]
    if bench.check(len(starts) == 2 and None not in releases and failed is not None,
                   f"{label}: releases {releases} and cal_fail at {failed}"):
        first_release, second_release = (bench.preset_cycle(index) for index in releases)
        bench.check(starts[1] - first_release == timeout,
                    f"{label}: search {starts[1] - first_release} cycles after release, sequence {timeout}")
        _, counts = bench.counts_between(starts[1], releases[1])
        expected = sequence.research(counts, PARAMS, 18)
        bench.check(second_release - first_release == expected["release"],
                    f"{label}: release {second_release - first_release} cycles after the last, "
                    f"sequence {expected['release']}")
        bench.check(failed - second_release == timeout,
                    f"{label}: cal_fail {failed - second_release} cycles after the release, sequence {timeout}")
        bench.check(all(e["cal_fail"] and e["preset"] for e in bench.trace[failed:]), f"{label}: cal_fail not held")
        bench.check(await bench.read(ADDR_TABLE + 2) & 0x80, f"{label}: entry of 18 not marked failed")

    # once free, another channel locks, 18 stays failed without a search, and a recalibration brings it back
    bench.plant.pin = None
    dut.channel.value = 17
    lock = await bench.until(lambda e: e["lock"], 600)
    bench.check(lock is not None and not bench.trace[lock]["cal_fail"], f"{label}: no lock on 17 once free")
    dut.channel.value = 18
    back = bench.now
    await bench.cycles(400)
    bench.check(not trim_starts(bench, back), f"{label}: a failed entry searched again on a hop")
    bench.check(all(e["cal_fail"] and not e["lock"] for e in bench.trace[back + 20:]),
                f"{label}: 18 not held in cal_fail")
    await bench.write(ADDR_CONTROL, 0x02)
    lock = await bench.until(lambda e: e["lock"], 1600)
    bench.check(lock is not None and bench.trace[lock]["active"] == 2, f"{label}: no lock on 18 after recalibration")
    bench.check(not await bench.read(ADDR_TABLE + 2) & 0x80, f"{label}: entry of 18 still failed")
    bench.stop()
    bench.finish()


# CHANNEL WORDS OUTSIDE 16 TO 20

@cocotb.test()
async def bad_channel(dut):
    bench = Bench(dut, "tt", channel=18)
    label = "bad_channel[tt]"
    await bench.cold_start(label)
    await bench.cycles(10)
    for word, by_register in ((21, False), (0, False), (31, False), (15, True), (22, True)):
        start = bench.now
        if by_register:
            await bench.write(ADDR_CHANNEL, word)
        else:
            dut.channel.value = word
        await bench.cycles(20)
        status = await bench.read(ADDR_STATUS)
        bench.check(status & STATUS_BAD, f"{label}: word {word} not flagged")
        bench.check(all(e["lock"] and not e["preset"] and e["active"] == 2 for e in bench.trace[start + 1:]),
                    f"{label}: word {word} changed the loop")
        bench.check(await bench.read(ADDR_CHANNEL) == 18, f"{label}: word {word} changed the channel")
        await bench.write(ADDR_STATUS, STATUS_BAD)
        await bench.cycles(1)
        bench.check(not await bench.read(ADDR_STATUS) & STATUS_BAD, f"{label}: bad_channel not cleared")
    dut.channel.value = 19
    rise = await bench.until(lambda e: e["preset"], 40)
    lock = await bench.until(lambda e: e["lock"], 600)
    bench.check(rise is not None and lock is not None and bench.trace[-1]["active"] == 3,
                f"{label}: no hop to a good word after bad ones")
    bench.stop()
    bench.finish()


# REGISTERS

@cocotb.test()
async def registers(dut):
    bench = Bench(dut, "tt", channel=17)
    label = "registers[tt]"
    await bench.start()
    await bench.cycles(2)
    reset_values = {ADDR_CHANNEL: 16, ADDR_CONTROL: 0, ADDR_STATUS: STATUS_BUSY, ADDR_BAND: 8, ADDR_TRIM: 15,
                    ADDR_MANUAL_BAND: 8, ADDR_MANUAL_TRIM: 15, ADDR_COUNT: 0, 0xD: 0, 0xE: 0, 0xF: 0}
    reset_values.update({ADDR_TABLE + c: 0x08 for c in range(5)})
    for address, value in reset_values.items():
        read = await bench.read(address)
        bench.check(read == value, f"{label}: register {address:#x} reads {read:#04x} after reset, not {value:#04x}")
    entry = bench.trace[-1]
    bench.check((entry["band"], entry["trim"], entry["preset"], entry["lock"], entry["lol"]) == (8, 15, 1, 0, 0),
                f"{label}: outputs after reset {entry}")

    await bench.write(ADDR_MANUAL_BAND, 0xF3)
    await bench.write(ADDR_MANUAL_TRIM, 0x5A)
    await bench.write(ADDR_BAND, 0x01)
    await bench.write(ADDR_COUNT, 0x55)
    bench.check(await bench.read(ADDR_MANUAL_BAND) == 0x03, f"{label}: manual band read-back")
    bench.check(await bench.read(ADDR_MANUAL_TRIM) == 0x0A, f"{label}: manual trim read-back")
    bench.check(await bench.read(ADDR_COUNT) == 0, f"{label}: count register took a write")
    bench.check(bench.trace[-1]["band"] == 8, f"{label}: band register took a write")
    bench.check(await bench.read(ADDR_CHANNEL) == 17, f"{label}: channel port not taken")

    lock = await bench.until(lambda e: e["lock"], 1600)
    bench.check(lock is not None, f"{label}: no lock")
    entry = bench.trace[-1]
    bench.check(await bench.read(ADDR_STATUS) == 0x01, f"{label}: status in lock")
    bench.check(await bench.read(ADDR_BAND) == entry["band"], f"{label}: band read-back")
    bench.check(await bench.read(ADDR_TRIM) == entry["trim"], f"{label}: trim read-back")
    bench.check(await bench.read(ADDR_COUNT) == bench.counts[bench.visits[-1]], f"{label}: last count read-back")
    for c in range(5):
        bench.check(await bench.read(ADDR_TABLE + c) & 0xC0 == 0x40, f"{label}: entry {16 + c} not valid")

    await bench.write(ADDR_CHANNEL, 20)
    bench.check(await bench.read(ADDR_CHANNEL) == 20, f"{label}: channel write read-back")
    await bench.until(lambda e: e["lock"], 600)
    await bench.write(ADDR_CONTROL, 0x02)
    await bench.cycles(1)
    bench.check(await bench.read(ADDR_CONTROL) == 0, f"{label}: recalibrate bit reads back")
    bench.check(await bench.read(ADDR_STATUS) & STATUS_BUSY, f"{label}: recalibration not busy")
    bench.check(bench.trace[-1]["enable"] and not bench.trace[-1]["lock"], f"{label}: recalibration outputs")
    lock = await bench.until(lambda e: e["lock"], 1600)
    bench.check(lock is not None and bench.trace[-1]["swallow"] == 4, f"{label}: no lock on 20 after recalibration")
    bench.stop()
    bench.finish()


# MANUAL MODE

@cocotb.test()
async def manual(dut):
    bench = Bench(dut, "tt", channel=20)
    label = "manual[tt]"
    trim = 12
    # the band nearest 1000 MHz at vmid in the corner's table, at the manual trim
    band = min(bench.plant.curves, key=lambda b: abs(bench.plant.frequency(b, trim, bench.plant.vmid) - 20 * F_REF))
    await bench.start()
    await bench.cycles(2)
    await bench.write(ADDR_MANUAL_BAND, band)
    await bench.write(ADDR_MANUAL_TRIM, trim)
    await bench.write(ADDR_CONTROL, 0x01)
    release = await bench.until(lambda e: not e["preset"], 400)
    expected = sequence.manual_start(PARAMS, bench.plant.vreg_ok_cycles)
    bench.check(bench.since(release, bench.enable_index) == expected,
                f"{label}: release at {bench.since(release, bench.enable_index)}, sequence {expected}")
    bench.check(not bench.visits and not trim_starts(bench), f"{label}: trim or search in manual mode")
    entry = bench.trace[release]
    bench.check((entry["band"], entry["trim"], entry["swallow"]) == (band, trim, 4), f"{label}: codes at release {entry}")
    lock = await bench.until(lambda e: e["lock"], 300)
    bench.lock_checks(release, lock, label)

    other = band + 1 if band < 15 else band - 1
    await bench.write(ADDR_MANUAL_BAND, other)
    await bench.cycles(2)
    bench.check(bench.trace[-1]["band"] == other and not bench.trace[-1]["preset"], f"{label}: manual band not applied")
    await bench.write(ADDR_CONTROL, 0x00)
    start = bench.now
    await bench.cycles(3)
    bench.check(bool(trim_starts(bench, start)), f"{label}: no calibration on leaving manual mode")
    lock = await bench.until(lambda e: e["lock"], 1600)
    bench.check(lock is not None, f"{label}: no lock after leaving manual mode")
    bench.stop()
    bench.finish()


# TRIM MADE COLD, USED HOT

# The trim keeps code 15, so a fall of amp_ok in lock finds no code to raise. Lock must hold through it, and
# the new trim after a slip keeps 15 again from a hot lowest passing code two above the cold one.
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def trim_cold_hot(dut, corner):
    bench = Bench(dut, corner, channel=18)
    label = label_of("trim_cold_hot", corner)
    await bench.cold_start(label)
    await bench.cycles(20)
    cold = bench.trace[-1]["trim"]
    hot = bench.plant.amp_threshold + 2
    bench.check(cold == 15, f"{label}: trim {cold} kept cold")

    start = bench.now
    bench.plant.amp_threshold = 16
    for k in range(100):
        bench.plant.drift = -0.0002 * k
        await bench.cycles(2)
    span = bench.trace[start:]
    low = sum(1 for e in span if not e["amp_ok"])
    bench.check(low >= 8 * PARAMS["TRIM_STEP_CYCLES"], f"{label}: amp_ok low for {low} cycles only")
    bench.check(all(e["trim"] == cold for e in span),
                f"{label}: trim {sorted(set(e['trim'] for e in span))} with amp_ok low, cold {cold}")
    bench.check(all(e["lock"] and not e["lol"] for e in span), f"{label}: lock lost or lol with amp_ok low")

    bench.plant.amp_threshold = hot
    bench.plant.drop_edges = 1
    lol = await bench.until(lambda e: e["lol"], 40)
    if bench.check(lol is not None, f"{label}: no lol after a slip"):
        await relock_checks(bench, label, lol, 18)
        kept = sequence.trim_code(hot, PARAMS)
        bench.check(bench.trace[-1]["trim"] == kept == cold,
                    f"{label}: repeated trim {bench.trace[-1]['trim']}, sequence {kept} for a hot lowest passing "
                    f"code of {hot}, cold {cold}")
        bench.check(bench.lowest_passing() == hot, f"{label}: lowest passing code {bench.lowest_passing()} hot, "
                    f"plant {hot}")
    bench.stop()
    bench.finish()


# TABLE SHIFT

@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def table_shift(dut, corner):
    bench = Bench(dut, corner, channel=18)
    label = label_of("table_shift", corner)
    await bench.cold_start(label)
    await bench.cycles(20)
    before = [await bench.read(ADDR_TABLE + c) & 0x0F for c in range(5)]
    entry = bench.trace[-1]
    towards_high = corner != "fast"
    goal = bench.plant.high_level + 0.03 if towards_high else bench.plant.low_level - 0.03
    at_goal = bench.plant.frequency(entry["band"], entry["trim"], goal)
    drift = 18 * F_REF / at_goal - 1.0
    start = bench.now
    for k in range(1, 101):
        bench.plant.drift = drift * k / 100
        await bench.cycles(3)
    marked = await bench.until(lambda e: e["shift"] != 0, 300)
    flag = "vctrl_high" if towards_high else "vctrl_low"
    if bench.check(marked is not None, f"{label}: no table shift marked"):
        held = bench.trace[marked - PARAMS["SHIFT_HOLD_CYCLES"] - PARAMS["SYNC_STAGES"]:marked - PARAMS["SYNC_STAGES"]]
        bench.check(all(e[flag] for e in held), f"{label}: shift marked before {flag} held")
        bench.check(bench.trace[marked]["shift"] == (-1 if towards_high else 1), f"{label}: shift direction")
        bench.check(await bench.read(ADDR_STATUS) & STATUS_SHIFT, f"{label}: status shows no shift")
    bench.check(all(e["lock"] for e in bench.trace[start:]), f"{label}: lock lost while drifting")
    dut.channel.value = 19
    rise = await bench.until(lambda e: e["preset"], 40)
    lock = await bench.until(lambda e: e["lock"], 600)
    step = -1 if towards_high else 1
    after = [await bench.read(ADDR_TABLE + c) & 0x0F for c in range(5)]
    bench.check(after == [min(max(b + step, 0), 15) for b in before], f"{label}: table {before} became {after}")
    bench.check(rise is not None and bench.trace[rise + 1]["band"] == after[3], f"{label}: hop band")
    bench.check(lock is not None, f"{label}: no lock after the shifted hop")
    bench.stop()
    bench.finish()


# END BANDS

def end_band_bench(dut, end, corner, short, name):
    """Bench whose end band at vmid, after the trim's pull, lies short of its channel by the fraction short."""
    probe = Plant(corner)
    trim = sequence.trim_code(probe.amp_threshold, PARAMS)
    factor = 1.0 + TRIM_PULL * (15 - trim)
    band, channel, miss = (0, 20, -short) if end == "top" else (15, 16, short)
    scale = channel * F_REF * (1.0 + miss) / (float(probe.curves[band](probe.vmid)) * factor)
    bench = Bench(dut, corner, channel=channel, scale=scale)
    return bench, band, channel, label_of(f"{name}_{end}", corner)


@cocotb.test()
@cocotb.parametrize(end=["top", "bottom"], corner=CORNERS)
async def end_band(dut, end, corner):
    bench, band, channel, label = end_band_bench(dut, end, corner, 0.05, "end_band")
    release, lock = await bench.cold_start(label)
    bench.check(bench.cold["expected"]["bands"][channel] == band, f"{label}: band {bench.cold['expected']['bands']}")
    bench.check(not any(e["cal_fail"] for e in bench.trace), f"{label}: cal_fail for an end band within range")
    bench.lock_checks(release, lock, label)
    bench.stop()
    bench.finish()


@cocotb.test()
@cocotb.parametrize(end=["top", "bottom"], corner=CORNERS)
async def end_band_8pct(dut, end, corner):
    bench, band, channel, label = end_band_bench(dut, end, corner, 0.08, "end_band_8pct")
    await bench.cold_start(label)
    if not bench.trace[-1]["cal_fail"]:
        await bench.until(lambda e: e["cal_fail"] or e["lock"], 1600)
    failed = bench.first(lambda e: e["cal_fail"], bench.enable_index)
    await bench.cycles(100)
    bench.check(failed is not None, f"{label}: no cal_fail")
    bench.check(not any(e["lock"] for e in bench.trace), f"{label}: lock on an end band 8 % short")
    bench.check(all(e["cal_fail"] and e["preset"] for e in bench.trace[failed or len(bench.trace):]),
                f"{label}: cal_fail not held")
    bench.check(await bench.read(ADDR_TABLE + channel - 16) & 0x80, f"{label}: entry of {channel} not marked failed")
    record(bench, label, cal_fail=bench.relative(failed), searches=len(trim_starts(bench)),
           counts=",".join(str(c) for b, c in zip(bench.visits, bench.visit_counts) if b == band))
    bench.stop()
    bench.finish()


# CALIBRATION THAT CANNOT SUCCEED

@cocotb.test()
async def cal_fail_trim(dut):
    bench = Bench(dut, "tt", channel=18, amp_threshold=16)
    label = "cal_fail_trim[tt]"
    bench.check(sequence.trim_code(bench.plant.amp_threshold, PARAMS) is None, f"{label}: the sequence keeps a code")
    await bench.start()
    failed = await bench.until(lambda e: e["cal_fail"], 600)
    await bench.cycles(1000)
    expected = sequence.trim_start(PARAMS, bench.plant.vreg_ok_cycles) + sequence.trim_cycles(PARAMS)
    bench.check(bench.relative(failed) == expected, f"{label}: cal_fail at {bench.relative(failed)}, sequence {expected}")
    bench.check(not any(e["lock"] for e in bench.trace), f"{label}: lock")
    bench.check(all(e["cal_fail"] and e["preset"] for e in bench.trace[failed or 0:]), f"{label}: cal_fail not held")
    bench.check(not bench.visits, f"{label}: band search after a failed trim")
    bench.stop()
    bench.finish()


@cocotb.test()
async def cal_fail_vreg(dut):
    bench = Bench(dut, "tt", channel=18, vreg_never=True)
    label = "cal_fail_vreg[tt]"
    await bench.start()
    failed = await bench.until(lambda e: e["cal_fail"], 600)
    await bench.cycles(800)
    expected = sequence.vreg_timeout(PARAMS)
    bench.check(bench.relative(failed) == expected, f"{label}: cal_fail at {bench.relative(failed)}, sequence {expected}")
    bench.check(not any(e["lock"] for e in bench.trace), f"{label}: lock")
    bench.check(all(e["cal_fail"] for e in bench.trace[failed or 0:]), f"{label}: cal_fail not held")
    fast_end = bench.first(lambda e: not e["fast_start"], bench.enable_index)
    bench.check(fast_end == failed and not any(e["fast_start"] for e in bench.trace[failed or 0:]),
                f"{label}: fast_start ends at {bench.relative(fast_end)}, cal_fail at {bench.relative(failed)}")
    bench.stop()
    bench.finish()


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def cal_fail_range(dut, corner):
    probe = Plant(corner)
    factor = 1.0 + TRIM_PULL * (15 - sequence.trim_code(probe.amp_threshold, PARAMS))
    scale = 800e6 / (float(probe.curves[0](probe.vmid)) * factor)
    bench = Bench(dut, corner, channel=16, scale=scale)
    label = label_of("cal_fail_range", corner)
    release, lock = await bench.cold_start(label)
    failed = bench.cold["expected"]["failed"]
    bench.check(20 in failed and 16 not in failed, f"{label}: failed channels {sorted(failed)}")
    bench.lock_checks(release, lock, label)
    for channel in (20, 16):
        dut.channel.value = channel
        start = bench.now
        await bench.cycles(500)
        span = bench.trace[start + 10:]
        if channel in failed:
            bench.check(all(e["cal_fail"] and not e["lock"] for e in span), f"{label}: {channel} not held in cal_fail")
        else:
            bench.check(any(e["lock"] for e in span) and not any(e["cal_fail"] for e in span),
                        f"{label}: no lock back on {channel}")
    bench.stop()
    bench.finish()


# SLOWLY SETTLING LOOP

@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def slow_settling(dut, corner):
    probe = Plant(corner)
    bench = Bench(dut, corner, channel=16, icp=0.25 * probe.icp)
    label = label_of("slow_settling", corner)
    release, lock = await bench.cold_start(label)
    bench.lock_checks(release, lock, label)
    walk = [20, 17, 19]
    for channel in walk:
        dut.channel.value = channel
        change = bench.now
        rise = await bench.until(lambda e: e["preset"], 40)
        lock = await bench.until(lambda e: e["lock"], 600)
        release = bench.first(lambda e: not e["preset"], rise) if rise is not None else None
        if not bench.check(lock is not None and release is not None, f"{label} ->{channel}: no lock"):
            break
        bench.lock_checks(release, lock, f"{label} ->{channel}")
        await bench.cycles(100)
        after = bench.trace[lock:]
        worst = max(abs(e["phase_deg"]) for e in after)
        bench.check(worst < 5.0, f"{label} ->{channel}: phase reaches {worst:.1f} degrees after lock")
        bench.check(all(e["lock"] for e in after), f"{label} ->{channel}: lock lost")
        record(bench, f"{label} ->{channel}", to_lock=lock - change, release_to_lock=lock - release,
               worst_after_deg=round(worst, 2))
    bench.stop()
    bench.finish()


# PRESET RELEASE AGAINST A LAGGING DIVIDER

def slip_checks(bench, release, lock, label):
    """From the release to lock every reference cycle holds exactly one divider edge, and the first
    compared pair shows the lag that the plant set."""
    steps = bench.trace[release:lock + 1]
    slips = [release + k for k, e in enumerate(steps) if e["edges"] != 1]
    counts = [bench.trace[i]["edges"] for i in slips[:4]]
    bench.check(not slips, f"{label}: cycle slip, cycles {slips[:4]} hold {counts} divider edges")
    first = bench.trace[release]["phase_deg"]
    bench.check(math.isfinite(first) and abs(first - bench.plant.preset_lag_deg) < 0.5,
                f"{label}: first phase {first:.2f} degrees, the plant set {bench.plant.preset_lag_deg}")
    return max(abs(e["phase_deg"]) for e in steps)


@cocotb.test()
@cocotb.parametrize(lag=[2.0, 10.0], corner=CORNERS)
async def preset_release(dut, lag, corner):
    bench = Bench(dut, corner, channel=18, preset_lag_deg=lag)
    label = label_of(f"preset_release_{lag:g}deg", corner)
    release, lock = await bench.cold_start(label)
    releases = [("cold start", release, lock)]
    for channel in (19, 18, 17):
        await bench.cycles(10)
        dut.channel.value = channel
        rise = await bench.until(lambda e: e["preset"], 40)
        lock = await bench.until(lambda e: e["lock"], 600)
        release = bench.first(lambda e: not e["preset"], rise) if rise is not None else None
        releases.append((f"->{channel}", release, lock))
    worst = 0.0
    for name, release, lock in releases:
        if bench.check(release is not None and lock is not None, f"{label} {name}: no release or no lock"):
            bench.lock_checks(release, lock, f"{label} {name}")
            worst = max(worst, slip_checks(bench, release, lock, f"{label} {name}"))
    rises = sum(1 for _, value in bench.preset_changes if value == 1)
    falls = sum(1 for _, value in bench.preset_changes if value == 0)
    bench.check(rises == 3 and falls == 4, f"{label}: preset rose {rises} and fell {falls} times")
    record(bench, label, releases=len(releases), worst_phase_deg=round(worst, 2))
    bench.stop()
    bench.finish()
