#!/usr/bin/env python3
"""Bench CPU and wall minutes of a sign-off run"""
import argparse
import re
import sys
from pathlib import Path

CPU = re.compile(r"^\s*bench_cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
LOGS = ("command.log", "run.log")


class BenchTimeError(ValueError):
    """A run folder whose times cannot be read."""


def run_cpu(folder):
    """Return the bench's CPU seconds, the last bench_cpu_s its log printed."""
    folder = Path(folder)
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise BenchTimeError(f"{folder}: no command.log or run.log")
    found = CPU.findall(logs[0].read_text(errors="replace"))
    if not found:
        raise BenchTimeError(f"{logs[0]}: no bench_cpu_s line")
    seconds = float(found[-1])
    if not 0 <= seconds < 1e6:
        raise BenchTimeError(f"{logs[0]}: bench_cpu_s {seconds} is not a CPU time")
    return seconds


def run_wall(folder):
    """Return the seconds from the first to the last file written in the folder."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise BenchTimeError(f"{folder}: too few files to time")
    return max(times) - min(times)


def spec_runs(spec, label):
    """Yield (label, bench, corner, folder) for each bench run under a spec folder."""
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            yield label, bench.name, corner.name, corner


def collect(output):
    """Return a row for every bench run of the sign-off output folder, spec and faults."""
    output = Path(output)
    spec = output / "spec"
    if not spec.is_dir():
        raise BenchTimeError(f"{output}: no spec folder")
    runs = list(spec_runs(spec, "spec"))
    faults = output / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            if (fault / "run" / "spec").is_dir():
                runs += list(spec_runs(fault / "run" / "spec", fault.name))
    if not runs:
        raise BenchTimeError(f"{output}: no bench runs")
    return [{"run": label, "bench": bench, "corner": corner,
             "cpu": run_cpu(folder), "wall": run_wall(folder)} for label, bench, corner, folder in runs]


def table(rows):
    """Return a markdown table of CPU and wall minutes by bench and corner, with totals."""
    corners = sorted({row["corner"] for row in rows}, key=lambda name: ("tt", "ss", "ff").index(name)
                     if name in ("tt", "ss", "ff") else 3)
    keys = []
    for row in rows:
        key = (row["run"], row["bench"])
        if key not in keys:
            keys.append(key)
    keys.sort(key=lambda key: (key[0] != "spec", -sum(r["cpu"] for r in rows if (r["run"], r["bench"]) == key)))
    head = "| Run | Bench | " + " | ".join(f"CPU {c} | Wall {c}" for c in corners) + " | CPU total |"
    lines = [head, "|" + "---|" * (3 + 2 * len(corners))]
    for key in keys:
        cells = []
        for corner in corners:
            match = [r for r in rows if (r["run"], r["bench"], r["corner"]) == (*key, corner)]
            cells += [f"{match[0]['cpu'] / 60:.1f}", f"{match[0]['wall'] / 60:.1f}"] if match else ["", ""]
        total = sum(r["cpu"] for r in rows if (r["run"], r["bench"]) == key)
        lines.append(f"| {key[0]} | `{key[1]}` | " + " | ".join(cells) + f" | {total / 60:.1f} |")
    spec_total = sum(r["cpu"] for r in rows if r["run"] == "spec")
    fault_total = sum(r["cpu"] for r in rows if r["run"] != "spec")
    lines.append("")
    lines.append(f"Bench CPU: {spec_total / 60:.1f} minutes in the spec check, {fault_total / 60:.1f} in the faults, "
                 f"{(spec_total + fault_total) / 60:.1f} in all.")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="signoff's output folder, such as build/signoff/ferry")
    args = parser.parse_args()
    print(f"benchtime: reading {args.output}", file=sys.stderr)
    print(table(collect(args.output)))


if __name__ == "__main__":
    try:
        main()
    except (BenchTimeError, OSError) as error:
        print(f"benchtime failed: {error}", file=sys.stderr)
        sys.exit(1)
