#!/usr/bin/env python3
"""Fill the generated parts of the datasheet and the README from one sign-off run.

The results table goes into both files, so that they show the same figures; the
pump's table of Kpd at the locked codes comes from the model bench's logs, and the
doubled wire load and crossing tables, which tools/wireloads.py and tools/crossings.py
write, go into the datasheet. Each part stands between a begin and an end marker.
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import wireloads  # noqa: E402

# Rows whose figure comes from the loop model (fed by schematic runs), not from a
# transistor run alone
MODEL_ROWS = {"ugb", "phase_margin", "jitter", "jitter_stretch", "lock_time", "hold_ugb"}
BENCH_WORDS = {"vco": "vco bench", "model": "model bench", "lock": "lock bench", "cp": "cp bench",
               "pfd": "pfd bench", "div": "div bench", "buf": "buf bench", "logic": "logic bench",
               "hold": "hold bench", "lockwin": "lockwin bench", "flow": "flow"}
OTHER_SOURCES = {"logic": "logic bench, RTL under Icarus", "driver": "driver bench, C driver on the RTL under Icarus",
                 "flow": "flow bench, routed logic with the flow's extracted parasitics"}


def pending_rows(root):
    """Return the rows that signoff/pending lists, from its ferry:spec:ROW keys."""
    rows = set()
    for line in (Path(root) / "signoff" / "pending").read_text().splitlines():
        match = re.match(r"ferry:spec:(\S+)\s", line)
        if match:
            rows.add(match.group(1))
    return rows


def spread(values):
    """Return one figure, or the least and greatest of several."""
    if not values:
        return "none"
    low, high = min(values), max(values)
    return wireloads.number(low) if low == high else f"{wireloads.number(low)} to {wireloads.number(high)}"


def results_lines(root, spec_folder):
    """Return the Markdown table of every row at each corner, with its least margin and where it comes from."""
    values = wireloads.read_values(spec_folder)
    pending = pending_rows(root)
    lines = ["| Row | Limit | tt | ss | ff | Least margin | From | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in wireloads.spec_rows(root):
        corners = row.get("corners", wireloads.CORNERS)
        cells, margins = [], []
        for corner in wireloads.CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            found = wireloads.row_values(spec_folder, values, row, corner)
            cells.append(spread(found))
            margins += [wireloads.margin(row, value) for value in found]
        if len(margins) < len(corners):
            least = "none at some corner"
        else:
            least = wireloads.number(min(margins))
        bench = row["figure"].split(".", 1)[0]
        if bench in OTHER_SOURCES:
            source = OTHER_SOURCES[bench]
        else:
            source = BENCH_WORDS.get(bench, bench) + (", model" if row["name"] in MODEL_ROWS else ", schematic")
        if row.get("stretch"):
            status = "stretch, printed only"
        elif row["name"] in pending:
            status = "pending"
        else:
            status = "met"
        lines.append(f"| {row['name']} | {wireloads.limit_text(row)} | {' | '.join(cells)} | {least} | {source} | "
                     f"{status} |")
    return lines


POINT_LINE = re.compile(r"^reference (\d+) MHz: code (\d+), vctrl ([0-9.]+) V, nominal ([0-9.]+) uA;")
GAIN_LINE = re.compile(r"^reference (\d+) MHz: Kpd ([0-9.]+) uA near zero \(ratio [0-9.]+\), ([0-9.]+) uA from 0 to "
                       r"\+50 ps \([0-9.]+\), ([0-9.]+) uA from -50 to 0 ps \([0-9.]+\)$")


def pump_points(log):
    """Return {reference MHz: (code, vctrl, nominal, near, plus, minus)} from a model bench log, currents in uA."""
    points, gains = {}, {}
    for line in Path(log).read_text().splitlines():
        match = POINT_LINE.match(line)
        if match:
            points[int(match.group(1))] = (int(match.group(2)), float(match.group(3)), float(match.group(4)))
        match = GAIN_LINE.match(line)
        if match:
            gains[int(match.group(1))] = tuple(float(match.group(index)) for index in (2, 3, 4))
    if not points or set(points) != set(gains):
        raise ValueError(f"{log}: the pulsed runs of some reference gave no code or no gains")
    return {reference: points[reference] + gains[reference] for reference in sorted(points)}


def pump_lines(spec_folder):
    """Return the Markdown table of Kpd at each corner's locked codes, from the model bench's logs."""
    lines = ["| Corner | Reference | Code | vctrl (V) | Code × unit (µA) | Kpd near zero (µA) | 0 to +50 ps (µA) "
             "| −50 to 0 ps (µA) |", "|---|---|---|---|---|---|---|---|"]
    for corner in wireloads.CORNERS:
        log = Path(spec_folder) / "model" / corner / "command.log"
        for reference, (code, vctrl, nominal, near, plus, minus) in pump_points(log).items():
            lines.append(f"| {corner} | {reference} MHz | {code} | {vctrl:.3f} | {nominal:.2f} | {near:.2f} | "
                         f"{plus:.2f} | {minus:.2f} |")
    return lines


def replace_part(text, name, body):
    """Return text with the lines between the part's begin and end markers replaced by body."""
    pattern = re.compile(r"(<!-- begin " + re.escape(name) + r"[^>]*-->\n).*?(<!-- end " + re.escape(name) + r" -->)",
                         re.S)
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"expected one begin and end marker of part {name}")
    return pattern.sub(lambda match: match.group(1) + body.rstrip("\n") + "\n" + match.group(2), text)


def generated_body(path):
    """Return a generated Markdown file without its first comment and title lines."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("<!-- Generated"):
        raise ValueError(f"{path} is not a generated table")
    body = [line for line in lines[1:] if not line.startswith("# ")]
    return "\n".join(body).strip("\n").replace("\n## ", "\n### ").replace("\n### tt", "\n#### tt") \
        .replace("\n### ss", "\n#### ss").replace("\n### ff", "\n#### ff")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="spec folder of the sign-off run")
    parser.add_argument("--label", required=True, help="the run's name, as the tables cite it")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--wireloads", default="doc/wireloads.md")
    parser.add_argument("--crossings", default="doc/crossings.md")
    args = parser.parse_args(argv)
    root = wireloads.ROOT
    try:
        table = "\n".join([f"Run: {args.label}. Generated by tools/datasheet.py from its values.csv and bench logs.",
                           "", *results_lines(root, Path(args.run))])
        for path in (args.readme, args.datasheet):
            text = replace_part(Path(path).read_text(), "results", table)
            if path == args.datasheet:
                text = replace_part(text, "pump", "\n".join(pump_lines(Path(args.run))))
                text = replace_part(text, "wireloads", generated_body(args.wireloads))
                text = replace_part(text, "crossings", generated_body(args.crossings))
            Path(path).write_text(text)
            print(f"datasheet: {path} filled from {args.run}")
    except (wireloads.RunError, OSError, ValueError) as error:
        print(f"datasheet: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
