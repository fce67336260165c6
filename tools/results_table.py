#!/usr/bin/env python3
"""Results table for the README"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss", "ff"]
SOURCE = {"model": "model", "lock": "schematic, lock run", "vco": "schematic, vco bench",
          "pfd": "schematic, pfd bench", "buf": "schematic, buf bench", "div": "schematic, div bench",
          "cp": "schematic, cp bench", "logic": "logic bench", "flow": "flow"}


def limit_text(spec):
    unit = (" " + spec["unit"]) if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}{unit}"
    if "min" in spec:
        return f"at least {spec['min']}{unit}"
    return f"at most {spec['max']}{unit}"


def met(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: results_table.py LIMITS VALUES_CSV PENDING")
    limits = tomllib.loads(Path(sys.argv[1]).read_text())
    values = {}
    with open(sys.argv[2]) as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = float(row["value"])
    pending = Path(sys.argv[3]).read_text()

    print("| Row | Limit | tt | ss | ff | Source | Status |")
    print("|---|---|---|---|---|---|---|")
    for spec in limits["spec"]:
        corners = spec.get("corners", CORNERS)
        cells, status = [], "met"
        for corner in CORNERS:
            value = values.get((spec["name"], corner))
            if corner not in corners:
                cells.append("")
            elif value is None:
                cells.append("none")
                status = "not measured"
            else:
                cells.append(f"{value:.4g}")
                if not met(spec, value) and status == "met":
                    status = "missed"
        if status != "met" and f"ferry:spec:{spec['name']} " in pending:
            status = "pending"
        if spec.get("stretch"):
            status = "stretch, " + status
        bench = spec["figure"].split(".")[0]
        print(f"| {spec['name']} | {limit_text(spec)} | " + " | ".join(cells)
              + f" | {SOURCE.get(bench, bench)} | {status} |")


if __name__ == "__main__":
    main()
