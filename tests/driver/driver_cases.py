"""Bring-up driver cases"""
import collections
import os
import pathlib
import sys

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import Timer

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import ferry_cases  # noqa: E402
from driver_library import READ_HOOK, RESULTS, TIME_HOOK, WRITE_HOOK, load_library  # noqa: E402
from ferry_cases import (  # noqa: E402
    BAND, CTRL, ERROR, GAIN_HIGH, GAIN_LOW, KCAL_HIGH, KCAL_LOW, LOCK_LIMIT_US, PCLK_NS, PUMP, REFTIMEOUT,
    RUN, STATE_START, STATUS, Bench, now_us, outer_reference, record)
from model import timestep, trim  # noqa: E402

BUDGET_US = 20
SHORT_BUDGET_US = 9
RETRY_HZ = 225e6
RESET_KCAL = 12039
FAST_BUS_NS = PCLK_NS / 6
ALONE_US = 3
LATE_START_US = 2
CASE_LIMIT_US = 80
LOCKED, LOST = 0x1, 0x2
STATUS_CROSSING_READS = 16
CROSSED_BITWISE = {KCAL_LOW: "KCAL", KCAL_HIGH: "KCAL", BAND: "BAND", PUMP: "PUMP"}

_library = None


def library():
    """Open the library that the bench built, once for the whole run."""
    global _library
    if _library is None:
        path = os.environ.get("FERRY_DRIVER_LIBRARY")
        if not path:
            raise RuntimeError("FERRY_DRIVER_LIBRARY is not set")
        _library = load_library(path)
    return _library


class Host:
    """The C driver on the bench's bus, each register access one APB transaction."""

    def __init__(self, bench):
        self.bench = bench
        self.library = library()
        self.bus_hz = round(1e9 / bench.bus_ns)
        self.reads = collections.Counter()
        self.faults = []
        self.run = True
        self.run_writes = []
        self.read_hook = READ_HOOK(self._read)
        self.write_hook = WRITE_HOOK(self._write)
        self.time_hook = TIME_HOOK(self._time)
        self.library.ferry_set_access(self.read_hook, self.write_hook, self.time_hook)

    # A callback must not raise into C, so an access that fails is kept and read as zero
    def _read(self, address):
        try:
            value = resume(self.bench.read)(address)
        except BaseException as error:  # noqa: BLE001
            self.faults.append(f"read {address:#x}: {error!r}")
            return 0
        self.reads[address] += 1
        return value

    def _write(self, address, value):
        if address in CROSSED_BITWISE and self.run:
            self.faults.append(f"{CROSSED_BITWISE[address]} written with CTRL.run set at {now_us():.3f} us")
        if address == CTRL:
            self.run = bool(value & RUN)
        try:
            resume(self.bench.write)(address, value)
        except BaseException as error:  # noqa: BLE001
            self.faults.append(f"write {address:#x}: {error!r}")
        if address == CTRL and value & RUN:
            self.run_writes.append(now_us())

    # Whole microseconds of simulation time, read in the simulator's own thread
    def _time(self):
        async def clock():
            return int(now_us()) & 0xFFFFFFFF

        try:
            return resume(clock)()
        except BaseException as error:  # noqa: BLE001
            self.faults.append(f"time: {error!r}")
            return 0

    async def call(self, name, *arguments):
        """Run one driver function in its own thread, return its result code."""
        function = getattr(self.library, name)

        # Wrap the foreign function, which has no name for the thread
        def run():
            return function(*arguments)

        return await bridge(run)()

    def status_reads(self):
        return self.reads[STATUS]


def name_of(code):
    for name, value in RESULTS.items():
        if value == code:
            return name
    return f"undefined result {code}"


def expect(problems, code, wanted):
    if code != RESULTS[wanted]:
        problems.append(f"driver returned {name_of(code)}, expected {wanted}")


async def read_word(bench, low, high):
    return await bench.read(low) | (await bench.read(high)) << 8


def ring_without_gain(corner, share):
    """Return band curves with each band's tuning cut to a share around its middle tap."""
    curves = timestep.load_curves(ferry_cases.CURVES[corner])
    rows = []
    for row in curves["bands_hz"]:
        if row is None or None in row:
            rows.append(row)
            continue
        middle = row[2]
        rows.append([middle + share * (hertz - middle) for hertz in row])
    return timestep.check_curves({**curves, "bands_hz": rows})


def reftimeout_for(reference, bus_hz):
    """Return the REFTIMEOUT that covers four reference beats of eight cycles."""
    return -(-32 * bus_hz // round(reference))


def calibration_starts(bench):
    return sum(1 for _, state in bench.states if state == STATE_START)


# Clean start at one corner and reference
async def clean_case(dut, name, corner, reference, bus_ns=PCLK_NS):
    bench = Bench(dut, corner, reference, bus_ns)
    await bench.start()
    host = Host(bench)
    called_at = now_us()
    code = await host.call("ferry_bring_up", round(reference), host.bus_hz, BUDGET_US)
    returned_at = now_us()
    lock_us = returned_at - called_at
    problems = []
    expect(problems, code, "ok")
    if not int(dut.locked.value):
        problems.append("locked low when the driver returned")
    if lock_us > LOCK_LIMIT_US:
        problems.append(f"locked {lock_us:.2f} us after the call, limit {LOCK_LIMIT_US:.0f} us")
    kcal = trim.kcal_for(reference)
    written = await read_word(bench, KCAL_LOW, KCAL_HIGH)
    if written != kcal:
        problems.append(f"KCAL {written} against {kcal}")
    timeout = await bench.read(REFTIMEOUT)
    if timeout != reftimeout_for(reference, host.bus_hz):
        problems.append(f"REFTIMEOUT {timeout} against {reftimeout_for(reference, host.bus_hz)}")
    gain = await read_word(bench, GAIN_LOW, GAIN_HIGH)
    pump = await bench.read(PUMP)
    if gain <= 0 or pump != trim.pump_code(gain, kcal):
        problems.append(f"code {pump} for gain count {gain}")

    # Check that the calibration started by reset was kept when its KCAL was right
    starts = calibration_starts(bench)
    kept = kcal == RESET_KCAL and bus_ns == PCLK_NS
    if kept and starts != 1:
        problems.append(f"{starts} calibration starts where the one from reset had the right KCAL")
    elif kcal != RESET_KCAL and starts != 2:
        problems.append(f"{starts} calibration starts where KCAL had to be written")
    problems = bench.problems + host.faults + problems
    record(name, not problems, "; ".join(problems) or
           f"KCAL {written}, REFTIMEOUT {timeout}, band {int(dut.band.value)}, gain count {gain}, code {pump}, "
           f"locked {lock_us:.2f} us after the call (limit {LOCK_LIMIT_US:.0f} us), {starts} calibration starts, "
           f"{host.status_reads()} status polls", kcal=written, band=int(dut.band.value), code=pump, lock_us=lock_us)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def clean_tt_200mhz(dut):
    await clean_case(dut, "clean_tt_200mhz", "tt", 200e6)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def clean_tt_250mhz(dut):
    await clean_case(dut, "clean_tt_250mhz", "tt", 250e6)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def clean_ss_200mhz(dut):
    await clean_case(dut, "clean_ss_200mhz", "ss", 200e6)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def clean_ss_250mhz(dut):
    await clean_case(dut, "clean_ss_250mhz", "ss", 250e6)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def clean_ff_200mhz(dut):
    await clean_case(dut, "clean_ff_200mhz", "ff", 200e6)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def clean_ff_250mhz(dut):
    await clean_case(dut, "clean_ff_250mhz", "ff", 250e6)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def clean_tt_200mhz_fast_bus(dut):
    await clean_case(dut, "clean_tt_200mhz_fast_bus", "tt", 200e6, FAST_BUS_NS)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def late_start_fast_bus(dut):
    name = "late_start_fast_bus"
    reference = 200e6
    bench = Bench(dut, "tt", reference, FAST_BUS_NS)
    await bench.start()
    host = Host(bench)

    # Leave the reset value of REFTIMEOUT in place for a while, which is shorter than a beat here
    await Timer(LATE_START_US * 1000, unit="ns")
    error = await bench.read(ERROR)
    starts = calibration_starts(bench)

    called_at = now_us()
    code = await host.call("ferry_bring_up", round(reference), host.bus_hz, BUDGET_US)
    returned_at = now_us()
    problems = []
    expect(problems, code, "ok")
    if not int(dut.locked.value):
        problems.append("locked low when the driver returned")
    final_error = await bench.read(ERROR)
    if final_error:
        problems.append(f"ERROR {final_error} after the bring-up")
    problems = bench.problems + host.faults + problems
    record(name, not problems, "; ".join(problems) or
           f"ERROR {error} and {starts} calibration starts {LATE_START_US} us after reset, "
           f"then locked {returned_at - called_at:.2f} us after the call with ERROR clear",
           error_before=error, starts_before=starts)


async def locked_at_tt(dut, reference):
    """Bring the loop up through the driver at tt, return the bench, host and problems."""
    bench = Bench(dut, "tt", reference)
    await bench.start()
    host = Host(bench)
    problems = []
    code = await host.call("ferry_bring_up", round(reference), host.bus_hz, BUDGET_US)
    expect(problems, code, "ok")
    return bench, host, problems


async def drop_lock(bench, reference, problems):
    """Push the ring 30 % fast until the logic drops lock, then let it go."""
    bench.loop.pinned_hz = reference * timestep.DIVIDE * 1.3
    if not await bench.wait_state([STATE_START], 2.0):
        problems.append("no loss of lock with the ring 30 % fast")
    bench.loop.pinned_hz = None


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def loss_and_relock(dut):
    name = "loss_and_relock"
    reference = 225e6
    bench, host, problems = await locked_at_tt(dut, reference)
    first = await bench.read(PUMP)

    # Check that a loop in lock is left alone
    before = now_us()
    code = await host.call("ferry_service", BUDGET_US)
    expect(problems, code, "ok")
    if bench.started_since(before):
        problems.append("calibration restarted while in lock")

    # Read STATUS until lost crosses to the bus, which takes a few bus cycles through the handshake
    await drop_lock(bench, reference, problems)
    for _ in range(STATUS_CROSSING_READS):
        status = await bench.read(STATUS)
        if status & LOST:
            break
    else:
        problems.append(f"STATUS {status:#04x} without lost in {STATUS_CROSSING_READS} reads before the relock")

    # Relock through the driver
    called_at = now_us()
    code = await host.call("ferry_service", BUDGET_US)
    returned_at = now_us()
    expect(problems, code, "ok")
    if not bench.started_since(called_at):
        problems.append("the driver did not restart calibration")
    status = await bench.read(STATUS)
    second = await bench.read(PUMP)
    if status & (LOCKED | LOST) != LOCKED:
        problems.append(f"STATUS {status:#04x} after the relock")
    if abs(second - first) > 1:
        problems.append(f"code {second} after the relock against {first}")
    problems = bench.problems + host.faults + problems
    record(name, not problems, "; ".join(problems) or
           f"lost flagged, relocked {returned_at - called_at:.2f} us after the call, code {first} then {second}")


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def service_after_relock(dut):
    name = "service_after_relock"
    reference = 225e6
    bench, host, problems = await locked_at_tt(dut, reference)

    # Drop lock and let the logic relock by itself
    await drop_lock(bench, reference, problems)
    if await bench.wait_locked(10.0) is None:
        problems.append("the logic did not relock by itself")
    status = await bench.read(STATUS)
    if status & (LOCKED | LOST) != LOCKED | LOST:
        problems.append(f"STATUS {status:#04x} before the service call, expected locked and lost")

    # Service the loop, which must only clear the flag
    called_at = now_us()
    code = await host.call("ferry_service", BUDGET_US)
    returned_at = now_us()
    expect(problems, code, "relocked")
    await Timer(500, unit="ns")
    if bench.started_since(called_at):
        problems.append("the driver restarted calibration of a locked loop")
    status = await bench.read(STATUS)
    if status & (LOCKED | LOST) != LOCKED or not int(dut.locked.value):
        problems.append(f"STATUS {status:#04x} after the service call")
    problems = bench.problems + host.faults + problems
    record(name, not problems, "; ".join(problems) or
           f"relocked by the logic, lost cleared {returned_at - called_at:.3f} us after the call, no restart")



async def reset_logic(dut):
    """Pulse the logic's reset while the loop model runs on."""
    dut.rst_n.value = 0
    await Timer(50, unit="ns")
    dut.rst_n.value = 1


async def calibration(bench):
    band = await bench.read(BAND)
    gain = await read_word(bench, GAIN_LOW, GAIN_HIGH)
    code = await bench.read(PUMP)
    kcal = await read_word(bench, KCAL_LOW, KCAL_HIGH)
    return band, gain, code, kcal


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def relock_new_reference(dut):
    name = "relock_new_reference"
    references = (200e6, 250e6)
    bench = Bench(dut, "ff", references[0])
    await bench.start()
    host = Host(bench)
    problems = []

    # Bring up at each reference, the second after a reset of the logic
    fresh = {}
    for reference in references:
        if fresh:
            await reset_logic(dut)
            bench.set_reference(reference)
        code = await host.call("ferry_bring_up", round(reference), host.bus_hz, BUDGET_US)
        expect(problems, code, "ok")
        fresh[reference] = await calibration(bench)

    # Change the reference and leave the logic alone for a while, then relock through the driver.
    # The loop can follow the step within its band and hold lock with the old code, so the
    # driver must not wait for a loss.
    figures = []
    for reference in references:
        bench.set_reference(reference)
        await Timer(ALONE_US * 1000, unit="ns")
        alone = (int(dut.band.value), int(dut.code.value), int(dut.locked.value), bench.loop.vctrl)
        called_at = now_us()
        code = await host.call("ferry_relock", round(reference), host.bus_hz, BUDGET_US)
        returned_at = now_us()
        expect(problems, code, "ok")
        band, gain, pump, kcal = await calibration(bench)
        want_band, _, want_code, _ = fresh[reference]
        label = f"{reference / 1e6:.0f} MHz"
        if not int(dut.locked.value):
            problems.append(f"locked low after the relock at {label}")
        if kcal != trim.kcal_for(reference):
            problems.append(f"KCAL {kcal} at {label} against {trim.kcal_for(reference)}")
        if gain <= 0 or pump != trim.pump_code(gain, trim.kcal_for(reference)):
            problems.append(f"code {pump} for gain count {gain} at {label}")
        if band != want_band or abs(pump - want_code) > 1:
            problems.append(f"band {band} and code {pump} at {label} against {want_band} and {want_code} from a fresh bring-up")
        figures.append(f"{label}: band {alone[0]} code {alone[1]} locked {alone[2]} vctrl {alone[3]:.3f} V "
                       f"{ALONE_US} us after the change, driver relock to band {band} code {pump} in "
                       f"{returned_at - called_at:.2f} us, fresh bring-up band {want_band} code {want_code}")
    problems = bench.problems + host.faults + problems
    record(name, not problems, "; ".join(problems) or "; ".join(figures))

async def error_case(dut, name, corner, reference, wanted, bench=None, budget_us=BUDGET_US):
    bench = bench or Bench(dut, corner, reference)
    await bench.start()
    host = Host(bench)
    code = await host.call("ferry_bring_up", round(reference), host.bus_hz, budget_us)
    problems = []
    expect(problems, code, wanted)
    if int(dut.locked.value):
        problems.append("locked high")
    return bench, host, code, problems


async def range_case(dut, name, corner, side, wanted):
    reference = outer_reference(corner, side)
    bench, host, code, problems = await error_case(dut, name, corner, reference, wanted)
    error = await bench.read(ERROR)
    if int(dut.pfd_en.value) or int(dut.code.value):
        problems.append("loop left closed")

    # Bring the loop up again at a reference in range, past the error of the failed run
    bench.set_reference(RETRY_HZ)
    code = await host.call("ferry_bring_up", round(RETRY_HZ), host.bus_hz, BUDGET_US)
    expect(problems, code, "ok")
    problems = bench.problems + host.faults + problems
    record(name, not problems, "; ".join(problems) or
           f"ERROR {error} at {reference / 1e6:.1f} MHz with the loop open, then lock at {RETRY_HZ / 1e6:.0f} MHz")


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def reference_too_low(dut):
    await range_case(dut, "reference_too_low", "ff", "low", "reference_low")


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def reference_too_high(dut):
    await range_case(dut, "reference_too_high", "ss", "high", "reference_high")


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def no_reference_at_start(dut):
    name = "no_reference_at_start"
    reference = 225e6
    bench = Bench(dut, "tt", reference)
    await bench.start(reference_running=False)
    host = Host(bench)
    problems = []
    code = await host.call("ferry_bring_up", round(reference), host.bus_hz, BUDGET_US)
    expect(problems, code, "no_reference")

    # Start the reference and bring the loop up again
    bench.set_reference(reference)
    await Timer(200, unit="ns")
    code = await host.call("ferry_bring_up", round(reference), host.bus_hz, BUDGET_US)
    expect(problems, code, "ok")
    error = await bench.read(ERROR)
    status = await bench.read(STATUS)
    if error or not status & LOCKED:
        problems.append(f"after the reference started: ERROR {error}, STATUS {status:#04x}")
    problems = bench.problems + host.faults + problems
    record(name, not problems, "; ".join(problems) or "no reference, then locked once the reference ran")


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def gain_out_of_range(dut):
    name = "gain_out_of_range"
    reference = 225e6
    bench = Bench(dut, "tt", reference)
    bench.curves = ring_without_gain("tt", 0.1)
    bench.loop = timestep.Loop(bench.curves, window=ferry_cases.WINDOW_S["tt"])
    bench, host, code, problems = await error_case(dut, name, "tt", reference, "gain_range", bench)
    gain = await read_word(bench, GAIN_LOW, GAIN_HIGH)
    problems = bench.problems + host.faults + problems
    record(name, not problems, "; ".join(problems) or
           f"{name_of(code)} with a tenth of the tuning gain, gain count {gain}")


async def budget_case(dut, name, bus_ns):
    reference = 225e6
    bench = Bench(dut, "tt", reference, bus_ns)
    bench.loop.pump_stuck = +1
    bench, host, code, problems = await error_case(dut, name, "tt", reference, "lock_timeout", bench,
                                                   SHORT_BUDGET_US)
    returned_at = now_us()

    # Time the lock wait from the write that started calibration
    waited = returned_at - host.run_writes[-1] if host.run_writes else None
    if waited is None:
        problems.append("calibration never started")
    elif not SHORT_BUDGET_US < waited <= SHORT_BUDGET_US + 1.1:
        problems.append(f"lock wait of {waited:.2f} us against a budget of {SHORT_BUDGET_US} us")
    restarts = calibration_starts(bench)
    problems = bench.problems + host.faults + problems
    record(name, not problems, "; ".join(problems) or
           f"{name_of(code)} after a lock wait of {waited:.2f} us (budget {SHORT_BUDGET_US} us) on a "
           f"{host.bus_hz / 1e6:.0f} MHz bus, {host.status_reads()} status polls, {restarts} calibration starts",
           waited_us=waited, polls=host.status_reads())


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def lock_budget_exhausted(dut):
    await budget_case(dut, "lock_budget_exhausted", PCLK_NS)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def lock_budget_fast_bus(dut):
    await budget_case(dut, "lock_budget_fast_bus", FAST_BUS_NS)
