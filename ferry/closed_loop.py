"""The logic closed around the time-stepped loop model"""
import argparse
import pathlib
import sys
import tempfile

from model import timestep

ROOT = pathlib.Path(__file__).resolve().parent.parent


def _known(signal):
    """Read a control as an integer, taking an unknown value as zero before reset."""
    value = signal.value
    return int(value) if value.is_resolvable else 0


async def close_loop(dut, loop):
    """Run the model against the RTL: read its outputs at each edge, drive the ring back."""
    import cocotb
    from cocotb.triggers import First, RisingEdge, Timer
    from cocotb.utils import get_sim_time

    ref = dut.ref_clk
    fb = dut.fb
    pfd_en = dut.pfd_en
    generation = 0

    async def drop_set(mark):
        await Timer(round(timestep.WINDOW_TAIL_S * 1e15), unit="fs")
        if mark == generation:
            dut.pe_set.value = 0

    while True:
        ref_rise = RisingEdge(ref)
        fb_rise = RisingEdge(fb)
        release = pfd_en.value_change
        fired = await First(ref_rise, fb_rise, release)
        now = get_sim_time("fs") * 1e-15

        # Read the inputs that held since the last edge
        code = _known(dut.code)
        enabled = 1 - _known(dut.pfd_en) if fired is release else _known(dut.pfd_en)
        sel = [(_known(dut.sel) >> i) & 1 for i in range(5)]
        en = _known(dut.en)
        settle = _known(dut.settle)
        band = _known(dut.band)
        loop.advance(now, code, enabled, sel, en, settle)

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

        # Retune the ring for the next interval
        hertz = loop.ring_hz(band, en)
        dut.div4_half_ps.value = 2e12 / hertz if hertz > 0 else 0.0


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
