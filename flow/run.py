#!/usr/bin/env python3
"""Ferry-TXclock logic flow run"""
import argparse
import atexit
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import figures

FLOW_DIR = Path(__file__).resolve().parent
sys.path.insert(0, str(FLOW_DIR.parent))
from ferry import spice  # noqa: E402
ROOT = FLOW_DIR.parent
# Stop at the detailed router's own result. The flow's fill cells, density fill, final
# report and GDS give no figure, and the extraction below sees the same wires.
STAGES = {"synth": "synth", "floorplan": "floorplan", "place": "place", "cts": "cts", "route": "5_2_route"}
# The kit's slow and fast Liberty, read from the platform and not from the flow's own corners
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
RESULTS = "results/asap7/ferry_ctrl/base"
LOGS = "logs/asap7/ferry_ctrl/base"
ROUTED = "5_2_route.odb"
PARASITICS = "5_2_route.spef"


class FlowError(Exception):
    pass


def default_output():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def make_command(work, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={work}", "NUM_CORES=2", *targets]


def flow_environment():
    # abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    environment.pop("MAKEFLAGS", None)
    return environment


def run_stages(work, log_path, stages=STAGES, mode="w"):
    with open(log_path, mode) as log:
        for stage, target in stages.items():
            print(f"flow: {stage}", flush=True)
            start = time.monotonic()
            result = subprocess.run(make_command(work, target), stdout=log, stderr=subprocess.STDOUT,
                                    env=flow_environment(), cwd=ROOT)
            print(f"flow: {stage} took {time.monotonic() - start:.0f} s", flush=True)
            if result.returncode != 0:
                raise FlowError(f"the flow failed at {stage} (exit code {result.returncode}), see {log_path}")


def flow_variable(work, name):
    result = subprocess.run(make_command(work, f"print-{name}") + ["-s"], capture_output=True,
                            text=True, env=flow_environment(), cwd=ROOT)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}:"):
            values = line.split(":", 1)[1].split()
            if values:
                return values
    raise FlowError(f"the flow gives no {name}")


def extract_parasitics(work, output):
    results = work / RESULTS
    if not (results / ROUTED).is_file():
        raise FlowError(f"the flow left no {ROUTED}")

    environment = dict(flow_environment(), FERRY_ODB=str(results / ROUTED),
                       FERRY_RCX_RULES=flow_variable(work, "RCX_RULES")[0],
                       FERRY_SPEF=str(results / PARASITICS))
    log_path = output / "extraction.log"
    print("flow: extraction", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["openroad", "-threads", "2", "-no_init", "-no_splash", "-exit",
                                 str(FLOW_DIR / "extraction.tcl")],
                                stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if result.returncode != 0 or not (results / PARASITICS).is_file():
        raise FlowError(f"extraction failed (exit code {result.returncode}), see {log_path}")


def time_corner(work, corner, output):
    results = work / RESULTS
    for name in (ROUTED, PARASITICS):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    environment = dict(flow_environment(), FERRY_CORNER=corner,
                       FERRY_LIBERTY=" ".join(flow_variable(work, CORNERS[corner])),
                       FERRY_ODB=str(results / ROUTED), FERRY_SPEF=str(results / PARASITICS),
                       FERRY_SDC=str(FLOW_DIR / "constraints.sdc"))
    log_path = output / f"timing_{corner}.log"
    print(f"flow: timing at the {corner} corner", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["openroad", "-threads", "2", "-no_init", "-no_splash", "-exit",
                                 str(FLOW_DIR / "signoff_timing.tcl")],
                                stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed (exit code {result.returncode}), see {log_path}")
    return log_path.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=None, help="run folder (default build/flow)")
    parser.add_argument("--finish", action="store_true",
                        help="run the flow's finish stage on the last routed block, for its GDS")
    arguments = parser.parse_args()

    output = (arguments.out or default_output()).resolve()
    work = output / "work"
    if arguments.finish:
        try:
            if not (work / RESULTS / ROUTED).is_file():
                raise FlowError(f"no routed block in {work}")
            run_stages(work, output / "flow.log", {"finish": "finish"}, mode="a")
        except (FlowError, OSError) as error:
            print(f"flow: {error}", flush=True)
            return 1
        return 0

    start = time.monotonic()
    try:
        # Start from an empty run folder
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        run_stages(work, output / "flow.log")
        extract_parasitics(work, output)

        # Time both corners, then read the router's count
        logs = {corner: time_corner(work, corner, output) for corner in CORNERS}
        route_log = work / LOGS / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError("the flow left no detailed routing log")
        result = figures.summary(logs, route_log.read_text())
    except (FlowError, ValueError, OSError) as error:
        print(f"flow: {error}", flush=True)
        return 1

    # Report each corner, then the figures
    for corner, values in result["corners"].items():
        print(f"flow: {corner} corner, setup {values['setup']:.3f} ns, hold {values['hold']:.3f} ns, "
              f"slew {values['max_slew_violations']}, capacitance {values['max_capacitance_violations']}, "
              f"antenna {values['antenna_violations']}", flush=True)
    print(f"flow: detailed routing left {result['route_violations']} violations", flush=True)
    print(f"flow: wall time {time.monotonic() - start:.0f} s", flush=True)
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}", flush=True)
    return 0


if __name__ == "__main__":
    atexit.register(spice.report_cpu)
    sys.exit(main())
