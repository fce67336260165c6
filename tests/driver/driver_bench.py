"""Bring-up driver bench"""
import argparse
import atexit
import os
import pathlib
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT))

import bench as logic_bench  # noqa: E402
from driver_library import build_library  # noqa: E402
from ferry import spice  # noqa: E402

CASES = [
    "clean_tt_200mhz", "clean_tt_250mhz", "clean_ss_200mhz", "clean_ss_250mhz",
    "clean_ff_200mhz", "clean_ff_250mhz", "clean_tt_200mhz_fast_bus", "late_start_fast_bus",
    "loss_and_relock", "service_after_relock", "relock_new_reference", "reference_too_low",
    "reference_too_high", "no_reference_at_start", "gain_out_of_range", "lock_budget_exhausted",
    "lock_budget_fast_bus",
]


def count_failures(cases, results):
    """Return the cases that failed or gave no result, and how many gave none."""
    failures = 0
    missing = 0
    for name in cases:
        entry = results.get(name)
        if entry is None:
            missing += 1
            failures += 1
            continue
        if not isinstance(entry, dict) or not isinstance(entry.get("passed"), bool):
            raise ValueError(f"case {name} has a garbled result: {entry!r}")
        if not entry["passed"]:
            failures += 1
    return failures, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="bring-up driver under cocotb and Icarus, closed around the loop model")
    parser.add_argument("--build", help="run folder (default: $SIGNOFF_DIR, else a temporary folder)")
    args = parser.parse_args(argv)
    build = args.build or os.environ.get("SIGNOFF_DIR")

    with tempfile.TemporaryDirectory(prefix="ferry-driver-") as scratch:
        folder = pathlib.Path(build or scratch).resolve() / "driver"

        # Build the library from the sources in this tree
        print("driver bench: building the library", flush=True)
        try:
            library = build_library(folder / "lib")
        except (RuntimeError, OSError) as error:
            print(f"driver bench: {error}", flush=True)
            return 1
        print(f"driver bench: built {library}", flush=True)

        # Run every case in one simulation
        print("driver bench: cases", flush=True)
        results = logic_bench.run_cases(CASES, folder / "cases", {"FERRY_DRIVER_LIBRARY": str(library)},
                                        module="driver_cases", test_dir=HERE)
    if not results:
        print("driver bench: the simulation gave no result", flush=True)
        return 1

    for name in CASES:
        entry = results.get(name)
        if entry is None:
            print(f"driver case {name}: no result", flush=True)
        else:
            verdict = "pass" if entry.get("passed") is True else "FAIL"
            print(f"driver case {name}: {verdict} ({entry.get('detail')})", flush=True)
    failures, missing = count_failures(CASES, results)
    print(f"failures = {failures}", flush=True)
    return 1 if missing else 0


if __name__ == "__main__":
    atexit.register(spice.report_cpu)
    sys.exit(main())
