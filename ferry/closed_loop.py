"""The logic closed around the time-stepped loop model"""
import argparse
import pathlib
import sys
import tempfile

from model import timestep

ROOT = pathlib.Path(__file__).resolve().parent.parent


RESOLVED = str.maketrans("LHlh", "0101")


def _known(signal):
    """Read a control as an integer, taking an unknown value as zero before reset."""
    # Read the simulator's bit string directly, because building a LogicArray for each
    # control at every ring edge took about as long as the model's own step
    bits = signal._handle.get_signal_val_binstr().translate(RESOLVED)
    try:
        return int(bits, 2)
    except ValueError:
        return 0


class Div4:
    """The testbench's div4 toggle, steered so its edges fall where the model's phase puts them.

    The testbench reads the half period when it starts each wait, and a write lands at the
    end of its time step, after the wait that began there. So each write sets the half
    period after the next edge, which is already fixed.
    """

    def __init__(self, signal):
        self.signal = signal
        self.used = 0.0
        self.written = 0.0
        self.written_at = None
        self.next_edge = None
        self.base = 0.0
        self.edges = 0
        self.started_at = None

    def write(self, now, half):
        if half != self.written:
            self.signal.value = half * 1e12
            self.written = half
            self.written_at = now

    def settle_writes(self, now):
        """Take the value that the testbench uses for a wait that starts now."""
        if self.written_at is not None and self.written_at < now:
            self.used = self.written

    def retune(self, loop, now, toggled, inputs):
        """Write the half period that puts the edge after the next at the model's phase."""
        self.settle_writes(now)
        if toggled:
            self.edges += 1
            self.next_edge = now + self.used if self.used > 0 else None
        hertz = loop.ring_hz(inputs["band"], inputs["en"])
        if hertz <= 0:
            self.write(now, 0.0)
            return
        shortest = 0.1 * timestep.HALF_TURN / hertz
        if self.next_edge is None or self.started_at == now:
            # Start a stopped toggle: its first edge comes one half turn from now
            self.base = loop.phase
            self.edges = 0
            wait = loop.time_to_phase(self.base + timestep.HALF_TURN, **inputs)
            if wait is None:
                self.write(now, 0.0)
                return
            self.write(now, max(wait, shortest))
            self.used = self.written
            self.next_edge = now + self.written
            self.started_at = now
            return
        if self.next_edge <= now + 0.5e-15:
            # The toggle due now has not been seen yet, and its own event will retune
            return
        target = self.base + (self.edges + 2) * timestep.HALF_TURN
        wait = loop.time_to_phase(target, **inputs)
        if wait is None:
            # The ring stalls before the target, so the toggle stops after its next edge
            self.write(now, 0.0)
            return
        self.write(now, max(now + wait - self.next_edge, shortest))


async def close_loop(dut, loop):
    """Run the model against the RTL: read its outputs at each edge, drive the ring back."""
    import cocotb
    from cocotb.triggers import First, RisingEdge, Timer
    from cocotb.utils import get_sim_time

    ref = dut.ref_clk
    fb = dut.fb
    pfd_en = dut.pfd_en
    div4 = Div4(dut.div4_half_ps)
    generation = 0

    async def drop_set(mark):
        await Timer(round(timestep.WINDOW_TAIL_S * 1e15), unit="fs")
        if mark == generation:
            dut.pe_set.value = 0

    code, sel, en, settle, band = dut.code, dut.sel, dut.en, dut.settle, dut.band

    def controls():
        bits = _known(sel)
        return {"code": _known(code), "pfd_en": _known(pfd_en), "sel": [(bits >> i) & 1 for i in range(5)],
                "en": _known(en), "settle": _known(settle), "band": _known(band)}

    # Each div4 toggle advances the model and places the edge after next
    async def follow_toggles():
        toggle = dut.div4.value_change
        while True:
            await toggle
            now = get_sim_time("fs") * 1e-15
            held = controls()
            loop.advance(now, held["code"], held["pfd_en"], held["sel"], held["en"], held["settle"], band=held["band"])
            div4.retune(loop, now, True, held)

    cocotb.start_soon(follow_toggles())
    while True:
        ref_rise = RisingEdge(ref)
        fb_rise = RisingEdge(fb)
        release = pfd_en.value_change
        fired = await First(ref_rise, fb_rise, release)
        now = get_sim_time("fs") * 1e-15

        # Read the inputs that held since the last edge
        held = controls()
        enabled = 1 - held["pfd_en"] if fired is release else held["pfd_en"]
        loop.advance(now, held["code"], enabled, held["sel"], held["en"], held["settle"], band=held["band"])

        # Apply the PFD edge and the phase window
        width = None
        if fired is ref_rise:
            width = loop.ref_edge(enabled)
        elif fired is fb_rise:
            width = loop.fb_edge(enabled)
        else:
            loop.reset_pfd()
        if (width is not None and width > loop.window) or loop.excess() > loop.window:
            generation += 1
            dut.pe_set.value = 1
            if width is not None:
                cocotb.start_soon(drop_set(generation))
        elif loop.state == 0 and int(dut.pe_set.value):
            generation += 1
            cocotb.start_soon(drop_set(generation))

        # Steer the ring's next edges from the state after this one
        div4.retune(loop, now, False, held)


def run_lock_time(curves, reference, build_dir=None):
    """Run the RTL under cocotb and Icarus from reset release to lock, return microseconds."""
    # The cocotb runner and the cases live with the logic bench
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import bench

    with tempfile.TemporaryDirectory(prefix="ferry-timestep-") as scratch:
        folder = pathlib.Path(build_dir or pathlib.Path(scratch) / "build")
        results = bench.run_cases(["lock_time"], folder,
                                  {"FERRY_CURVES": str(pathlib.Path(curves).resolve()),
                                   "FERRY_REFERENCE": repr(float(reference))},
                                  log_file=folder / "sim.log")
    record = results.get("lock_time")
    if not record or not record.get("passed") or record.get("lock_time_us") is None:
        raise RuntimeError(f"the loop did not lock: {record}")
    return record["lock_time_us"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="lock time of the RTL closed around the loop model")
    parser.add_argument("--curves", required=True)
    parser.add_argument("--reference", type=float, default=200e6)
    args = parser.parse_args(argv)
    timestep.load_curves(args.curves)
    timestep.finite_positive(args.reference, "reference")
    print(f"timestep: {args.curves} at {args.reference / 1e6:.1f} MHz", flush=True)
    lock_time = run_lock_time(args.curves, args.reference)
    print(f"lock_time_us = {lock_time:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
