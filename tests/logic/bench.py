"""Calibration logic bench"""
import atexit
import json
import os
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
from ferry import spice  # noqa: E402

SOURCES = [ROOT / "rtl" / "ferry_ctrl.sv", HERE / "ferry_tb.sv"]

CASES = [
    "midpoint_fast_side", "midpoint_slow_side", "lowest_gain_ss", "ff_200mhz",
    "offset_half_percent", "pump_stuck", "no_reference_before_start",
    "no_reference_while_locked", "relock_code", "reference_too_low",
    "reference_too_high", "counts_from_release", "window_across_wrap",
    "no_reference_opens_loop", "reference_step_one_percent", "ring_step_five_percent",
    "slip_flagged_at_once",
]


def run_cases(names, build_dir, env=None, log_file=None, module="ferry_cases", test_dir=HERE):
    """Build the RTL once and run the named cocotb cases of a module, return their records."""
    from cocotb_tools.runner import get_runner

    build_dir = pathlib.Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    results = build_dir / "results.json"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="ferry_tb", build_dir=build_dir,
                 timescale=("1ps", "1fs"), build_args=["-g2012"], always=True, log_file=log_file)
    path = os.pathsep.join([str(ROOT), str(HERE), os.environ.get("PYTHONPATH", "")])

    # Rewrite the asserts of the case module alone, because rewriting numpy and scipy as
    # they import took about 2 CPU-seconds at each simulator start
    rewrite = {"COCOTB_REWRITE_ASSERTION_FILES": f"{module}.py"}
    runner.test(test_module=module, hdl_toplevel="ferry_tb", testcase=list(names),
                build_dir=build_dir, test_dir=test_dir, seed=1,
                results_xml=str(build_dir / "results.xml"), log_file=log_file,
                extra_env={"FERRY_RESULTS": str(results), "PYTHONPATH": path, **rewrite, **(env or {})})
    if not results.exists():
        return {}
    with open(results) as handle:
        return json.load(handle)


def main():
    build = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="ferry-logic-") as scratch:
        folder = pathlib.Path(build or scratch) / "logic"
        print("logic bench: cases", flush=True)
        results = run_cases(CASES, folder / "cases")
        failures = 0
        for name in CASES:
            entry = results.get(name)
            if entry is None:
                print(f"logic case {name}: no result", flush=True)
                failures += 1
            elif not entry["passed"]:
                print(f"logic case {name}: FAIL ({entry['detail']})", flush=True)
                failures += 1
            else:
                print(f"logic case {name}: pass ({entry['detail']})", flush=True)
        print("logic bench: reset test", flush=True)
        reset = run_cases(["reset_outputs"], folder / "reset").get("reset_outputs")
    if reset is None:
        print("logic bench: the reset test gave no result", flush=True)
        return 1
    print(f"failures = {failures}", flush=True)
    print(f"unknown_outputs = {reset['unknown_outputs']}", flush=True)
    return 0 if len(results) == len(CASES) else 1


if __name__ == "__main__":
    atexit.register(spice.report_cpu)
    sys.exit(main())
