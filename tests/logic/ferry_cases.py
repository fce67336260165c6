"""Calibration logic cases"""
import json
import os
import pathlib
import sys

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ferry import closed_loop  # noqa: E402
from model import timestep, trim  # noqa: E402

CASES = ROOT / "tests" / "cases"
CURVES = {corner: CASES / f"band_curves_{corner}.json" for corner in ("tt", "ss", "ff")}
LOCK_LIMIT_US = 6.0

# Windows of the lockwin schematic from its bench at each corner
WINDOW_S = {"tt": 98e-12, "ss": 122e-12, "ff": 78e-12}
PCLK_NS = 10.0

CTRL, STATUS, ERROR, BAND, PUMP, KCAL_LOW, KCAL_HIGH, GAIN_LOW, GAIN_HIGH, REFTIMEOUT, ID = (
    0x0, 0x1, 0x2, 0x3, 0x4, 0x5, 0x6, 0x7, 0x8, 0x9, 0xF)
RUN, AUTO_RELOCK = 0x1, 0x2


def record(name, passed, detail, **figures):
    """Add a case's result to the results file and print it."""
    path = os.environ.get("FERRY_RESULTS")
    results = {}
    if path and os.path.exists(path):
        with open(path) as handle:
            results = json.load(handle)
    results[name] = {"passed": bool(passed), "detail": detail, **figures}
    if path:
        with open(path, "w") as handle:
            json.dump(results, handle, indent=1)
    print(f"case {name}: {'pass' if passed else 'FAIL'} ({detail})", flush=True)


def now_us():
    return get_sim_time("fs") * 1e-9


class Bench:
    """One closed loop: the RTL, the model and the checks that hold in every case."""

    def __init__(self, dut, corner, reference, bus_ns=PCLK_NS):
        self.dut = dut
        self.bus_ns = bus_ns
        self.curves = timestep.load_curves(CURVES[corner])
        self.loop = timestep.Loop(self.curves, window=WINDOW_S[corner])
        self.reference = reference
        self.problems = []
        self.release_times = []
        self.states = []

    async def start(self, reference_running=True):
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_half_ps.value = 0.5e12 / self.reference if reference_running else 0.0
        dut.pclk_half_ps.value = self.bus_ns * 500.0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.pe_set.value = 0
        cocotb.start_soon(closed_loop.close_loop(dut, self.loop))
        cocotb.start_soon(self.watch_presets())
        cocotb.start_soon(self.watch_release())
        cocotb.start_soon(self.watch_states())
        if os.environ.get("FERRY_TRACE"):
            cocotb.start_soon(self.trace())
        await Timer(50, unit="ns")
        dut.rst_n.value = 1
        self.reset_release = now_us()

    def set_reference(self, hertz):
        self.reference = hertz
        self.dut.ref_half_ps.value = 0.5e12 / hertz if hertz > 0 else 0.0

    # Print each sequencer step
    async def trace(self):
        dut = self.dut
        while True:
            await First(dut.dut.state.value_change, dut.locked.value_change)
            await ReadOnly()
            print(f"trace {now_us():8.3f} us: state {int(dut.dut.state.value)} band {int(dut.band.value)} "
                  f"code {int(dut.code.value)} sel {int(dut.sel.value):05b} locked {int(dut.locked.value)} "
                  f"vctrl {self.loop.vctrl:.3f} ring {self.loop.ring_hz(int(dut.band.value), 1) / 1e9:.3f} GHz",
                  flush=True)

    # Keep each sequencer step with its time, and check settle against it
    async def watch_states(self):
        state = self.dut.dut.state
        while True:
            await state.value_change
            await ReadOnly()
            step = int(state.value)
            self.states.append((now_us(), step))
            settle = int(self.dut.settle.value)
            if (step in (STATE_IDLE, STATE_START)) != bool(settle):
                self.problems.append(f"settle {settle} in state {step} at {now_us():.3f} us")

    def started_since(self, moment):
        return any(time > moment and state == STATE_START for time, state in self.states)

    # Check the preset rule on every change
    async def watch_presets(self):
        dut = self.dut
        while True:
            await First(dut.sel.value_change, dut.code.value_change, dut.pfd_en.value_change)
            await ReadOnly()
            sel = int(dut.sel.value)
            if sel and (int(dut.code.value) or int(dut.pfd_en.value)):
                self.problems.append(
                    f"preset {sel:05b} with code {int(dut.code.value)} and pfd_en {int(dut.pfd_en.value)} at {now_us():.3f} us")

    # Check that the PFD is released on the reference's falling edge
    async def watch_release(self):
        dut = self.dut
        while True:
            await dut.pfd_en.value_change
            await ReadOnly()
            if int(dut.pfd_en.value):
                self.release_times.append(now_us())
                if int(dut.ref_clk.value) != 0:
                    self.problems.append(f"PFD released with the reference high at {now_us():.3f} us")

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await ReadOnly()
        value = int(dut.prdata.value)
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def write_kcal(self, kcal):
        await self.write(CTRL, 0)
        await self.write(KCAL_LOW, kcal & 0xFF)
        await self.write(KCAL_HIGH, kcal >> 8)
        await self.write(CTRL, RUN | AUTO_RELOCK)

    async def wait_locked(self, limit_us):
        """Return the time at which locked rises, or None after limit_us."""
        dut = self.dut
        if int(dut.locked.value):
            return now_us()
        deadline = Timer(round(limit_us * 1e3), unit="ns")
        fired = await First(RisingEdge(dut.locked), deadline)
        if fired is deadline:
            return None
        return now_us()

    async def wait_state(self, states, limit_us):
        """Wait until the sequencer enters one of the states, return whether it did."""
        state = self.dut.dut.state
        deadline = now_us() + limit_us
        while int(state.value) not in states:
            left = deadline - now_us()
            if left <= 0:
                return False
            timeout = Timer(max(1, round(left * 1e6)), unit="ps")
            if await First(state.value_change, timeout) is timeout:
                return int(state.value) in states
        return True

    def expected_band(self, target):
        """Return the band whose middle-tap frequency is nearest the target."""
        middle = [self.loop.curves.frequency(b, 0.5 * self.loop.vdd) for b in range(8)]
        return min(range(8), key=lambda b: abs(middle[b] - target)), middle

    def in_window(self):
        return 0.15 <= self.loop.vctrl <= self.loop.vdd - 0.15


STATE_IDLE, STATE_START, STATE_TRACK, STATE_FAIL = 0, 1, 8, 9


def midpoint_reference(corner, fraction):
    """Return a reference whose target lies a fraction of the way from a slower band to the next faster.

    The pair is the one whose midpoint lies nearest 225 MHz, so both sides use the same pair.
    """
    curves = timestep.BandCurves(timestep.load_curves(CURVES[corner]))
    vmid = 0.5 * curves.vdd
    middle = [curves.frequency(b, vmid) for b in range(8)]
    pairs = [band for band in range(7) if 200e6 <= (middle[band] + middle[band + 1]) / 2 / timestep.DIVIDE <= 250e6]
    if not pairs:
        raise ValueError(f"no band pair at {corner} has its midpoint inside 200 to 250 MHz")
    band = min(pairs, key=lambda b: abs((middle[b] + middle[b + 1]) / 2 / timestep.DIVIDE - 225e6))
    target = middle[band + 1] + fraction * (middle[band] - middle[band + 1])
    return target / timestep.DIVIDE


def lowest_gain_reference(corner):
    """Return the reference in 200 to 250 MHz whose calibrated band has the smallest gain count."""
    curves = timestep.BandCurves(timestep.load_curves(CURVES[corner]))
    vdd = curves.vdd
    middle = [curves.frequency(b, 0.5 * vdd) for b in range(8)]
    best = None
    for step in range(51):
        reference = 200e6 + step * 1e6
        band = min(range(8), key=lambda b: abs(middle[b] - reference * timestep.DIVIDE))
        delta = (trim.gain_count(curves.frequency(band, 0.64 * vdd), reference)
                 - trim.gain_count(curves.frequency(band, 0.36 * vdd), reference))
        if best is None or delta < best[0]:
            best = (delta, reference)
    return best[1]


async def lock_case(dut, name, corner, reference, kcal=None):
    bench = Bench(dut, corner, reference)
    await bench.start()
    if kcal is not None:
        await bench.write_kcal(kcal)
    locked_at = await bench.wait_locked(10.0)
    return bench, locked_at


async def midpoint_case(dut, name, fraction):
    reference = midpoint_reference("tt", fraction)
    bench, locked_at = await lock_case(dut, name, "tt", reference, trim.kcal_for(reference))
    target = reference * timestep.DIVIDE
    want, middle = bench.expected_band(target)
    band = int(dut.band.value)
    problems = list(bench.problems)
    if locked_at is None:
        problems.append("no lock within 10 us")
    elif locked_at - bench.reset_release > LOCK_LIMIT_US:
        problems.append(f"lock after {locked_at - bench.reset_release:.2f} us")
    if band != want:
        problems.append(f"kept band {band}, nearer band {want}")
    if not bench.in_window():
        problems.append(f"vctrl {bench.loop.vctrl:.3f} V outside the pump window")
    record(name, not problems, "; ".join(problems) or
           f"{reference / 1e6:.2f} MHz, band {band}, vctrl {bench.loop.vctrl:.3f} V, lock at {locked_at - bench.reset_release:.2f} us",
           band=band)


@cocotb.test()
async def midpoint_fast_side(dut):
    await midpoint_case(dut, "midpoint_fast_side", 0.6)


@cocotb.test()
async def midpoint_slow_side(dut):
    await midpoint_case(dut, "midpoint_slow_side", 0.4)


@cocotb.test()
async def lowest_gain_ss(dut):
    name = "lowest_gain_ss"
    reference = lowest_gain_reference("ss")
    kcal = trim.kcal_for(reference)
    bench, locked_at = await lock_case(dut, name, "ss", reference, kcal)
    problems = list(bench.problems)
    band = int(dut.band.value)
    vdd = bench.loop.vdd
    low = trim.gain_count(bench.loop.curves.frequency(band, 0.36 * vdd), reference)
    high = trim.gain_count(bench.loop.curves.frequency(band, 0.64 * vdd), reference)
    gain = await bench.read(GAIN_LOW) | (await bench.read(GAIN_HIGH)) << 8
    code = await bench.read(PUMP)
    error = await bench.read(ERROR)
    if locked_at is None:
        problems.append("no lock within 10 us")
    if error:
        problems.append(f"error {error}")
    if abs(gain - (high - low)) > 2:
        problems.append(f"gain count {gain} against {high - low} from the curves")
    if gain > 0 and code != trim.pump_code(gain, kcal):
        problems.append(f"code {code} against {trim.pump_code(gain, kcal)} from the trim")
    record(name, not problems, "; ".join(problems) or
           f"{reference / 1e6:.0f} MHz, band {band}, gain count {gain}, code {code}",
           gain_count=gain, code=code)


@cocotb.test()
async def ff_200mhz(dut):
    name = "ff_200mhz"
    bench, locked_at = await lock_case(dut, name, "ff", 200e6)
    problems = list(bench.problems)
    error = await bench.read(ERROR)
    if error:
        problems.append(f"error {error}")
    if locked_at is None:
        problems.append("no lock within 10 us")
    elif locked_at - bench.reset_release > LOCK_LIMIT_US:
        problems.append(f"lock after {locked_at - bench.reset_release:.2f} us")
    if not bench.in_window():
        problems.append(f"vctrl {bench.loop.vctrl:.3f} V outside the pump window")
    record(name, not problems, "; ".join(problems) or
           f"band {int(dut.band.value)}, code {int(dut.code.value)}, lock at {locked_at - bench.reset_release:.2f} us")


@cocotb.test()
async def offset_half_percent(dut):
    name = "offset_half_percent"
    reference = 225e6
    bench = Bench(dut, "tt", reference)
    await bench.start()
    await bench.write_kcal(trim.kcal_for(reference))
    problems = list()
    if not await bench.wait_state([STATE_TRACK], 8.0):
        problems.append("calibration did not close the loop")
    else:
        # Pin the ring 0.5 % fast so that no pump action can pull it in
        bench.loop.pinned_hz = reference * timestep.DIVIDE * 1.005
        closed_at = now_us()
        locked_at = await bench.wait_locked(3.0)
        if locked_at is not None:
            problems.append(f"lock asserted {locked_at - closed_at:.2f} us after the loop closed")
        if not bench.started_since(closed_at):
            problems.append("no recalibration after the loss")
    problems = bench.problems + problems
    record(name, not problems, "; ".join(problems) or "never locked, calibration restarted")


@cocotb.test()
async def pump_stuck(dut):
    name = "pump_stuck"
    reference = 225e6
    bench, locked_at = await lock_case(dut, name, "tt", reference, trim.kcal_for(reference))
    problems = list(bench.problems)
    if locked_at is None:
        problems.append("no lock before the pump fault")
    else:
        bench.loop.pump_stuck = +1
        lost_at = None
        for _ in range(40):
            await Timer(50, unit="ns")
            if not int(dut.locked.value):
                lost_at = now_us()
                break
        status = await bench.read(STATUS)
        if lost_at is None:
            problems.append("locked still high 2 us after the pump stuck")
        if not status & 0x2:
            problems.append(f"STATUS {status:#04x} without lost")
    record(name, not problems, "; ".join(problems) or "lock lost and flagged")


@cocotb.test()
async def no_reference_before_start(dut):
    name = "no_reference_before_start"
    reference = 225e6
    bench = Bench(dut, "tt", reference)
    await bench.start(reference_running=False)
    problems = []
    kcal = trim.kcal_for(reference)
    await bench.write_kcal(kcal)
    readback = await bench.read(KCAL_LOW) | (await bench.read(KCAL_HIGH)) << 8
    if readback != kcal:
        problems.append(f"KCAL read back {readback} against {kcal}")
    await Timer(round(80 * bench.bus_ns), unit="ns")
    error = await bench.read(ERROR)
    status = await bench.read(STATUS)
    if error != 4:
        problems.append(f"ERROR {error} with no reference")
    if status & 0x1:
        problems.append("locked with no reference")
    bench.set_reference(reference)
    await Timer(200, unit="ns")
    await bench.write(ERROR, 0)
    locked_at = await bench.wait_locked(10.0)
    error = await bench.read(ERROR)
    status = await bench.read(STATUS)
    if locked_at is None or not status & 0x1 or error:
        problems.append(f"after the reference started: ERROR {error}, STATUS {status:#04x}")
    problems = bench.problems + problems
    record(name, not problems, "; ".join(problems) or "bus served, error 4, then locked")


@cocotb.test()
async def no_reference_while_locked(dut):
    name = "no_reference_while_locked"
    reference = 225e6
    bench, locked_at = await lock_case(dut, name, "tt", reference, trim.kcal_for(reference))
    problems = list(bench.problems)
    if locked_at is None:
        problems.append("no lock before the reference stopped")
    else:
        bench.set_reference(0.0)
        await Timer(round(80 * bench.bus_ns), unit="ns")
        status = await bench.read(STATUS)
        error = await bench.read(ERROR)
        if status & 0x1:
            problems.append("STATUS still locked")
        if not status & 0x2:
            problems.append("lost not flagged")
        if error != 4:
            problems.append(f"ERROR {error}")
    record(name, not problems, "; ".join(problems) or "locked cleared, lost and error 4")


@cocotb.test()
async def relock_code(dut):
    name = "relock_code"
    reference = 225e6
    bench, locked_at = await lock_case(dut, name, "tt", reference, trim.kcal_for(reference))
    problems = list(bench.problems)
    if locked_at is None:
        problems.append("no first lock")
    else:
        first = await bench.read(PUMP)
        # Push the ring 30 % fast so that fb gains two cycles within a few references
        bench.loop.pinned_hz = reference * timestep.DIVIDE * 1.3
        if not await bench.wait_state([STATE_START], 1.0):
            problems.append("no loss of lock with the ring 30 % fast")
        bench.loop.pinned_hz = None
        relocked_at = await bench.wait_locked(10.0)
        second = await bench.read(PUMP)
        status = await bench.read(STATUS)
        if relocked_at is None:
            problems.append("no relock")
        if abs(second - first) > 1:
            problems.append(f"code {second} after relock against {first}")
        if not status & 0x2:
            problems.append("lost not flagged")
        problems = bench.problems + problems
        record(name, not problems, "; ".join(problems) or f"code {first} then {second}")
        return
    record(name, False, "; ".join(problems))


async def range_case(dut, name, corner, reference, error_wanted):
    bench = Bench(dut, corner, reference)
    await bench.start()
    problems = []
    if not await bench.wait_state([STATE_FAIL, STATE_TRACK], 8.0):
        problems.append("calibration did not finish")
    state = int(dut.dut.state.value)
    await Timer(200, unit="ns")
    error = await bench.read(ERROR)
    status = await bench.read(STATUS)
    if state != STATE_FAIL or error != error_wanted:
        problems.append(f"state {state}, ERROR {error} against {error_wanted}")
    if not status & 0x8 or status & 0x1:
        problems.append(f"STATUS {status:#04x}")
    if int(dut.pfd_en.value) or int(dut.code.value):
        problems.append("loop left closed")
    problems = bench.problems + problems
    record(name, not problems, "; ".join(problems) or f"error {error} at {reference / 1e6:.0f} MHz")


def outer_reference(corner, side):
    """Return a reference 5 % beyond what the outer band reaches at its outer tap."""
    curves = timestep.BandCurves(timestep.load_curves(CURVES[corner]))
    if side == "low":
        return 0.95 * curves.frequency(7, 0.23 * curves.vdd) / timestep.DIVIDE
    return 1.05 * curves.frequency(0, 0.77 * curves.vdd) / timestep.DIVIDE


@cocotb.test()
async def reference_too_low(dut):
    await range_case(dut, "reference_too_low", "ff", outer_reference("ff", "low"), 1)


@cocotb.test()
async def reference_too_high(dut):
    await range_case(dut, "reference_too_high", "ss", outer_reference("ss", "high"), 2)


@cocotb.test()
async def counts_from_release(dut):
    name = "counts_from_release"
    reference = 250e6
    period_us = 1e6 / reference
    bench, locked_at = await lock_case(dut, name, "tt", reference, trim.kcal_for(reference))
    problems = list(bench.problems)
    delays = []
    if locked_at is None:
        problems.append("no first lock")
    else:
        delays.append((locked_at - bench.release_times[-1]) / period_us)
        # Restart from run so that the second release follows a long fb history
        await bench.write(CTRL, 0)
        await Timer(200, unit="ns")
        await bench.write(CTRL, RUN | AUTO_RELOCK)
        await Timer(100, unit="ns")
        relocked_at = await bench.wait_locked(10.0)
        if relocked_at is None:
            problems.append("no second lock")
        else:
            delays.append((relocked_at - bench.release_times[-1]) / period_us)
    for delay in delays:
        if not 128 <= delay <= 320:
            problems.append(f"lock {delay:.0f} cycles after release")
    problems = bench.problems + problems
    record(name, not problems, "; ".join(problems) or
           "lock " + " and ".join(f"{d:.0f}" for d in delays) + " cycles after release")


STATE_SEARCH, STATE_NEAR, STATE_RANGE, STATE_GAIN_LOW, STATE_GAIN_HIGH = 2, 3, 4, 5, 6
DIV16_WRAP, DIV4_WRAP = 1 << 12, 1 << 14


class WrapWatch:
    """Record each calibration window's counter and whether it crossed the wrap, and
    optionally preload the counter just before each window so that it does."""

    def __init__(self, dut):
        self.dut = dut
        self.preload = False
        self.crossed = {"div16": 0, "div4": 0}
        self.windows = {"div16": 0, "div4": 0}

    def counter(self, state):
        if state == STATE_SEARCH:
            return "div16", self.dut.dut.div16_counter, DIV16_WRAP, 40
        return "div4", self.dut.dut.div4_counter, DIV4_WRAP, 200

    async def run(self):
        top = self.dut.dut
        start = None
        while True:
            await First(top.state.value_change, top.counting.value_change)
            await ReadOnly()
            state, counting = int(top.state.value), int(top.counting.value)
            if state not in (STATE_SEARCH, STATE_NEAR, STATE_RANGE, STATE_GAIN_LOW, STATE_GAIN_HIGH):
                start = None
                continue
            name, block, wrap, margin = self.counter(state)
            if counting and start is None:
                start = (name, int(top.count_start.value) % wrap)
            elif not counting:
                if start is not None:
                    # The window has just ended, read where its counter got to
                    now = int(top.window_now.value) % (DIV16_WRAP if start[0] == "div16" else DIV4_WRAP)
                    self.windows[start[0]] += 1
                    if now < start[1]:
                        self.crossed[start[0]] += 1
                    start = None
                if self.preload:
                    # Set the counter a little short of its wrap while the window settles
                    await Timer(1, unit="ps")
                    value = wrap - margin
                    block.count.value = value
                    block.gray.value = value ^ (value >> 1)


@cocotb.test()
async def window_across_wrap(dut):
    name = "window_across_wrap"
    reference = 250e6
    bench = Bench(dut, "ss", reference)
    watch = WrapWatch(dut)
    cocotb.start_soon(watch.run())
    await bench.start()
    await bench.write_kcal(trim.kcal_for(reference))
    problems = []
    runs = []
    for preload in (False, True):
        watch.preload = preload
        watch.crossed = {"div16": 0, "div4": 0}
        watch.windows = {"div16": 0, "div4": 0}
        if preload:
            # Calibrate again with every window set across its counter's wrap
            await bench.write(CTRL, 0)
            await Timer(200, unit="ns")
            await bench.write(CTRL, RUN | AUTO_RELOCK)
            await Timer(100, unit="ns")
        locked_at = await bench.wait_locked(10.0)
        band = await bench.read(BAND)
        code = await bench.read(PUMP)
        gain = await bench.read(GAIN_LOW) | (await bench.read(GAIN_HIGH)) << 8
        label = "across the wrap" if preload else "clear of the wrap"
        print(f"window_across_wrap: {label}: band {band}, code {code}, gain count {gain}, "
              f"crossed {watch.crossed} of {watch.windows} windows", flush=True)
        if locked_at is None:
            problems.append(f"no lock {label}")
        runs.append((band, code, gain, dict(watch.crossed), dict(watch.windows)))
    clear, across = runs
    if clear[3]["div16"] or clear[3]["div4"]:
        problems.append(f"the first calibration already crossed a wrap {clear[3]}")
    if across[3]["div16"] < 3 or across[3]["div16"] != across[4]["div16"]:
        problems.append(f"{across[3]['div16']} of {across[4]['div16']} search windows across the div16 wrap")
    if across[3]["div4"] < 2 or across[3]["div4"] != across[4]["div4"]:
        problems.append(f"{across[3]['div4']} of {across[4]['div4']} div4 windows across its wrap")
    if across[0] != clear[0] or across[1] != clear[1]:
        problems.append(f"band {across[0]} and code {across[1]} across the wrap against {clear[0]} and {clear[1]}")
    problems = bench.problems + problems
    record(name, not problems, "; ".join(problems) or
           f"band {across[0]}, code {across[1]} with {across[3]['div16']} search and {across[3]['div4']} div4 "
           f"windows across the wrap, as without", band=across[0], code=across[1])


@cocotb.test()
async def no_reference_opens_loop(dut):
    name = "no_reference_opens_loop"
    reference = 225e6
    bench, locked_at = await lock_case(dut, name, "tt", reference, trim.kcal_for(reference))
    problems = list(bench.problems)
    if locked_at is None:
        record(name, False, "no lock before the reference stopped")
        return
    timeout = await bench.read(REFTIMEOUT)
    last_edge = [now_us()]
    dropped = {}

    async def watch_edges():
        while True:
            await dut.ref_clk.value_change
            last_edge[0] = now_us()

    async def watch_port(port, opened):
        while True:
            await ReadOnly()
            if opened(int(getattr(dut, port).value)):
                dropped[port] = now_us()
                return
            await getattr(dut, port).value_change

    # Stop the reference and time each port against its last edge
    cocotb.start_soon(watch_edges())
    bench.set_reference(0.0)
    for port in ("pfd_en", "code", "locked"):
        cocotb.start_soon(watch_port(port, lambda value: value == 0))
    await Timer(round((timeout + 20) * bench.bus_ns), unit="ns")
    limit = (timeout + 2) * bench.bus_ns * 1e-3
    for port in ("pfd_en", "code", "locked"):
        if port not in dropped:
            problems.append(f"{port} still on {(now_us() - last_edge[0]) * 1e3:.0f} ns after the last reference edge")
        elif dropped[port] - last_edge[0] > limit:
            problems.append(f"{port} off {(dropped[port] - last_edge[0]) * 1e3:.0f} ns after the last reference edge, "
                            f"limit {limit * 1e3:.0f} ns")
    opened_ns = max((dropped.get(port, now_us()) - last_edge[0]) * 1e3 for port in ("pfd_en", "code", "locked"))
    print(f"no_reference_opens_loop: loop open {opened_ns:.0f} ns after the last reference edge, "
          f"REFTIMEOUT {timeout}", flush=True)
    error = await bench.read(ERROR)
    if error != 4:
        problems.append(f"ERROR {error} with the reference stopped")

    # Start the reference again and wait for lock at the ports
    bench.set_reference(reference)
    restarted_at = now_us()
    await Timer(200, unit="ns")
    await bench.write(ERROR, 0)
    relocked_at = await bench.wait_locked(10.0)
    error = await bench.read(ERROR)
    status = await bench.read(STATUS)
    if relocked_at is None or not int(dut.pfd_en.value) or not int(dut.code.value):
        problems.append("no lock at the ports after the reference restarted")
    if not status & 0x1 or error:
        problems.append(f"after the restart: STATUS {status:#04x}, ERROR {error}")
    problems = bench.problems + problems
    record(name, not problems, "; ".join(problems) or
           f"ports open {opened_ns:.0f} ns after the last edge (limit {limit * 1e3:.0f} ns), "
           f"relock {relocked_at - restarted_at:.2f} us after the restart", open_ns=opened_ns)


async def disturbance_case(dut, name, label, disturb, reference=225e6, settle_us=6.0):
    """Lock, apply a disturbance that the loop can follow, and check that lock holds."""
    bench, locked_at = await lock_case(dut, name, "tt", reference, trim.kcal_for(reference))
    problems = list(bench.problems)
    if locked_at is None:
        record(name, False, "no lock before the step")
        return
    longest = [0]
    fell = []

    async def watch_pe():
        count = dut.dut.pe_count
        while True:
            await count.value_change
            longest[0] = max(longest[0], int(count.value))

    async def watch_lock():
        await FallingEdge(dut.locked)
        fell.append(now_us())

    cocotb.start_soon(watch_pe())
    cocotb.start_soon(watch_lock())
    stepped_at = now_us()
    disturb(bench)
    await Timer(round(settle_us * 1e3), unit="ns")
    status = await bench.read(STATUS)
    if fell:
        problems.append(f"locked fell {fell[0] - stepped_at:.3f} us after the step")
    if bench.started_since(stepped_at):
        problems.append("calibration restarted")
    if status & 0x2:
        problems.append("lost flagged")
    if not int(dut.locked.value):
        problems.append("not locked at the end")
    problems = bench.problems + problems
    record(name, not problems, "; ".join(problems) or
           f"{label}: lock held, longest pe run {longest[0]} cycles, vctrl {bench.loop.vctrl:.3f} V",
           pe_run=longest[0])


@cocotb.test()
async def reference_step_one_percent(dut):
    await disturbance_case(dut, "reference_step_one_percent", "reference 1 % up",
                           lambda bench: bench.set_reference(bench.reference * 1.01))


@cocotb.test()
async def ring_step_five_percent(dut):
    def step(bench):
        bench.loop.ring_scale = 1.05
    await disturbance_case(dut, "ring_step_five_percent", "ring 5 % fast", step)


@cocotb.test()
async def slip_flagged_at_once(dut):
    name = "slip_flagged_at_once"
    reference = 225e6
    bench, locked_at = await lock_case(dut, name, "tt", reference, trim.kcal_for(reference))
    problems = list(bench.problems)
    if locked_at is None:
        record(name, False, "no lock before the step")
        return
    # Pin the ring 30 % fast so that fb gains two cycles within a few references
    stepped_at = now_us()
    bench.loop.pinned_hz = reference * timestep.DIVIDE * 1.3
    limit = 32
    timeout = Timer(round(limit * 1e9 / reference), unit="ns")
    cycles = None
    if await First(FallingEdge(dut.locked), timeout) is not timeout:
        cycles = (now_us() - stepped_at) * reference * 1e-6
    await Timer(200, unit="ns")
    status = await bench.read(STATUS)
    if cycles is None:
        problems.append(f"locked still high {limit} reference cycles after the step")
    if not status & 0x2:
        problems.append("lost not flagged")
    problems = bench.problems + problems
    record(name, not problems, "; ".join(problems) or
           f"locked fell {cycles:.0f} reference cycles after a 30 % step, lost flagged")


@cocotb.test()
async def lock_time(dut):
    name = "lock_time"
    path = os.environ.get("FERRY_CURVES")
    reference = float(os.environ.get("FERRY_REFERENCE", "200e6"))
    bench = Bench(dut, "tt", reference)
    if path:
        bench.curves = timestep.load_curves(path)
        bench.loop = timestep.Loop(bench.curves, window=WINDOW_S.get(bench.curves["corner"], timestep.WINDOW_S))
    await bench.start()
    locked_at = await bench.wait_locked(float(os.environ.get("FERRY_LIMIT_US", "20")))
    if locked_at is None:
        record(name, False, "no lock within 20 us", lock_time_us=None)
        return
    lock_us = locked_at - bench.reset_release
    problems = bench.problems
    record(name, not problems, "; ".join(problems) or f"{lock_us:.3f} us", lock_time_us=lock_us)


@cocotb.test()
async def reset_outputs(dut):
    """Count unknown outputs while in reset and after release, with and without clocks."""
    name = "reset_outputs"
    dut.rst_n.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.pe_set.value = 0
    dut.ref_half_ps.value = 0.0
    dut.pclk_half_ps.value = 0.0
    outputs = ["pe_clr", "en", "pfd_en", "settle", "band", "code", "sel", "locked", "prdata", "pready", "pslverr"]
    unknown = set()

    async def check(moment):
        await ReadOnly()
        for port in outputs:
            if not getattr(dut, port).value.is_resolvable:
                unknown.add(port)
                print(f"reset: {port} unknown {moment}", flush=True)
        await Timer(1, unit="ns")

    await Timer(5, unit="ns")
    await check("in reset with no clock")
    dut.ref_half_ps.value = 2500.0
    dut.pclk_half_ps.value = 5000.0
    await Timer(100, unit="ns")
    await check("in reset with clocks")
    dut.rst_n.value = 1
    for _ in range(20):
        await Timer(50, unit="ns")
        await check("after release")
    dut.psel.value = 1
    for address in range(16):
        dut.paddr.value = address
        await Timer(1, unit="ns")
        await check(f"reading {address:#x}")
    dut.psel.value = 0
    record(name, not unknown, ", ".join(sorted(unknown)) or "every output known", unknown_outputs=len(unknown))
