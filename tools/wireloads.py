#!/usr/bin/env python3
"""Every row's margin at the estimated and the doubled wire load, with the ring's detail.

Reads the values.csv and the bench logs of two runs, the sign-off run (wire load 0.15 fF
on each local net) and the make wireloads run (0.30 fF), and writes a Markdown table.
"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
# The benches that make wireloads runs; the logic, driver and flow benches run the
# register-transfer logic or the routed block, on which the analog nets' wire load does not bear
WIRE_BENCHES = ("vco", "model", "lock", "cp", "pfd", "div", "buf", "hold", "lockwin")
LIMIT_FILES = ("signoff/ferry.limits.toml", "signoff/ferry.toml")
NUMBER = r"[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"


class RunError(Exception):
    """A run folder that is missing or cannot be read."""


def spec_rows(root=ROOT):
    """Return the specification's rows, from the limits file and the project's rows."""
    rows = []
    for name in LIMIT_FILES:
        with open(root / name, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def folders_of(folder):
    """Return a run as a list of spec folders, the first read first."""
    return [Path(item) for item in folder] if isinstance(folder, (list, tuple)) else [Path(folder)]


def read_values(folder):
    """Return {(row, corner): [values]} from a run's values.csv; a value that is not a number fails.

    A run given as several folders, such as a bench run again on its own, takes each
    row and corner from the first folder that holds it.
    """
    folders = folders_of(folder)
    if len(folders) > 1:
        merged = {}
        for item in folders:
            for key, found in read_values(item).items():
                merged.setdefault(key, found)
        return merged
    path = folders[0] / "values.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunError(f"{path} has no row, where and value columns")
        for line in reader:
            corner = line["where"].split()[0] if line["where"] else ""
            try:
                value = float(line["value"])
            except ValueError as error:
                raise RunError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from error
            values.setdefault((line["row"], corner), []).append(value)
    return values


def margin(row, value):
    """Return the distance of a value inside the row's limits, negative outside, in the row's unit."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise ValueError(f"row {row['name']} has no limit")
    return min(distances)


def worst(row, values):
    """Return the value with the least margin, or None when there is none."""
    if not values:
        return None
    return min(values, key=lambda value: margin(row, value))


def limit_text(row):
    """Return the row's limit in words."""
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    return f"{text} {unit}".strip()


def number(value):
    """Return a figure as printed in the tables."""
    return "none" if value is None else f"{value:.4g}".replace("-", "−")


def row_values(folder, values, row, corner):
    """Return a row's values at a corner: from values.csv, else from its bench's log.

    signoff leaves a row out of values.csv when its bench gives no value at some corner,
    so the figures of the other corners are read from their logs. Only a command bench's
    log is read so: signoff voids a deck's run on any ngspice error, after the deck may
    have printed its figures, so a deck's row missing from values.csv has no figure.
    """
    if (row["name"], corner) in values:
        return values[(row["name"], corner)]
    bench, name = row["figure"].split(".", 1)
    try:
        text = bench_log(folder, bench, corner)
    except RunError:
        return []
    if not command_log(folder, bench, corner):
        return []
    return [float(value) for value in
            re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(" + NUMBER + r")\s*$", text, re.M)]


def row_table(rows, base, doubled, base_folder=None, doubled_folder=None):
    """Return the Markdown lines of every row at each corner, and the (row, corner) pairs that fail at 2x."""
    lines = ["| Row | Limit | Corner | 1× | Margin 1× | 2× | Margin 2× | Change |",
             "|---|---|---|---|---|---|---|---|"]
    misses = []
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        for corner in row.get("corners", CORNERS):
            one = worst(row, row_values(base_folder, base, row, corner) if base_folder else
                        base.get((row["name"], corner), []))
            one_margin = None if one is None else margin(row, one)
            if bench not in WIRE_BENCHES:
                lines.append(f"| {row['name']} | {limit_text(row)} | {corner} | {number(one)} | "
                             f"{number(one_margin)} | not run | | |")
                continue
            two = worst(row, row_values(doubled_folder, doubled, row, corner) if doubled_folder else
                        doubled.get((row["name"], corner), []))
            two_margin = None if two is None else margin(row, two)
            change = None if one is None or two is None else two - one
            if (two_margin is None or two_margin < 0) and not row.get("stretch"):
                misses.append((row["name"], corner))
            one_mark = " **miss**" if one_margin is not None and one_margin < 0 else ""
            mark = " **miss**" if two_margin is not None and two_margin < 0 else ""
            lines.append(f"| {row['name']} | {limit_text(row)} | {corner} | {number(one)} | {number(one_margin)}{one_mark} | "
                         f"{number(two)} | {number(two_margin)}{mark} | {number(change)} |")
    return lines, misses


def bench_log(folder, bench, corner):
    """Return the text of a bench's log at a corner: command.log for a command, run.log for a deck.

    Of several folders, the first that holds the bench at the corner is read.
    """
    for item in folders_of(folder):
        for path in sorted((item / bench).glob(f"{corner}*")):
            if path.name == corner or path.name.startswith(corner + "_"):
                for name in ("command.log", "run.log"):
                    if (path / name).is_file():
                        return (path / name).read_text(errors="replace")
    raise RunError(f"no log of bench {bench} at {corner} under {', '.join(map(str, folders_of(folder)))}")


def command_log(folder, bench, corner):
    """Return whether the bench's log at the corner is a command's log."""
    for item in folders_of(folder):
        for path in sorted((item / bench).glob(f"{corner}*")):
            if path.name == corner or path.name.startswith(corner + "_"):
                return (path / "command.log").is_file()
    return False


def ring_detail(text):
    """Return the model bench's band table, trim, margins and jitter shares from its log."""
    bands = {int(band): [float(value) for value in values.split()]
             for band, values in re.findall(r"^vco band (\d+): ((?:" + NUMBER + r" )+)GHz", text, re.M)}
    trims = {}
    for reference, band, count, code in re.findall(
            r"^reference (\d+) MHz: band (\d+), gain count (\d+), code (\d+)", text, re.M):
        trims[int(reference)] = {"band": int(band), "count": int(count), "code": int(code)}
    for reference, ugb, phase in re.findall(
            r"^reference (\d+) MHz: unity gain (" + NUMBER + r") MHz, margin (" + NUMBER + r") deg", text, re.M):
        trims.setdefault(int(reference), {}).update(ugb=float(ugb), pm=float(phase))
    jitter = {name: float(value) for name, value in
              re.findall(r"^jitter from (.+?): (" + NUMBER + r") ps rms", text, re.M)}
    total = re.search(r"^jitter_ps = (" + NUMBER + r")", text, re.M)
    if len(bands) != 8 or any(len(values) != 5 for values in bands.values()):
        raise RunError("the model log does not hold every band at five taps")
    if not trims or total is None:
        raise RunError("the model log holds no trim or no jitter")
    return {"bands": bands, "trims": trims, "jitter": jitter, "jitter_total": float(total.group(1))}


def figure(text, name):
    """Return a 'name = number' figure of a log, or None."""
    found = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(" + NUMBER + r")", text, re.M)
    return float(found[-1]) if found else None


def ring_lines(base_folder, doubled_folder):
    """Return the Markdown lines of the ring and band bank at 1x and 2x at each corner."""
    lines = []
    for corner in CORNERS:
        runs = {}
        for label, folder in (("1×", base_folder), ("2×", doubled_folder)):
            try:
                runs[label] = {"model": ring_detail(bench_log(folder, "model", corner)),
                               "vco": bench_log(folder, "vco", corner), "div": bench_log(folder, "div", corner),
                               "lock": bench_log(folder, "lock", corner)}
            except RunError as error:
                runs[label] = error
        lines += [f"### {corner}", ""]
        failed = [f"{label}: {run}" for label, run in runs.items() if isinstance(run, RunError)]
        if failed:
            lines += ["No detail: " + "; ".join(failed) + ".", ""]
            continue
        lines += ["Band frequencies (GHz) at the taps 0.23, 0.36, 0.50, 0.64 and 0.77 of vdd, model bench:", "",
                  "| Band | 1× | 2× | Change at the middle tap |", "|---|---|---|---|"]
        for band in range(8):
            one, two = runs["1×"]["model"]["bands"][band], runs["2×"]["model"]["bands"][band]
            change = (two[2] / one[2] - 1) * 100
            lines.append(f"| {band} | {' '.join(f'{v:.3f}' for v in one)} | {' '.join(f'{v:.3f}' for v in two)} | "
                         f"{change:+.2f} % |")
        lines += ["", "| Reference | Figure | 1× | 2× |", "|---|---|---|---|"]
        for reference in sorted(runs["1×"]["model"]["trims"]):
            one = runs["1×"]["model"]["trims"][reference]
            two = runs["2×"]["model"]["trims"].get(reference, {})
            for key, name in (("band", "band"), ("count", "gain count"), ("code", "pump code"),
                              ("ugb", "unity gain (MHz)"), ("pm", "phase margin (deg)")):
                lines.append(f"| {reference} MHz | {name} | {number(one.get(key))} | {number(two.get(key))} |")
        lines += ["", "| Figure | 1× | 2× |", "|---|---|---|"]
        for name in ("ring", "ring bias"):
            lines.append(f"| jitter from the {name} (ps rms, model) | {number(runs['1×']['model']['jitter'].get(name))} | "
                         f"{number(runs['2×']['model']['jitter'].get(name))} |")
        lines.append(f"| jitter, total (ps rms, model) | {number(runs['1×']['model']['jitter_total'])} | "
                     f"{number(runs['2×']['model']['jitter_total'])} |")
        shares = []
        for label in ("1×", "2×"):
            detail = runs[label]["model"]
            ring = sum(detail["jitter"].get(name, 0.0) ** 2 for name in ("ring", "ring bias"))
            shares.append(100 * ring / detail["jitter_total"] ** 2)
        lines.append(f"| ring and its bias, share of the jitter variance (%, model) | {number(shares[0])} | "
                     f"{number(shares[1])} |")
        powers = [(figure(runs[label]["vco"], "power_mw"), figure(runs[label]["lock"], "power_mw"))
                  for label in ("1×", "2×")]
        lines.append("| ring power over the PLL's in lock (%; band 3 at the middle tap against 8 GHz) | "
                     + " | ".join(number(None if None in pair else 100 * pair[0] / pair[1]) for pair in powers)
                     + " |")
        for bench, name, words in (("vco", "power_mw", "ring power, band 3 at the middle tap (mW)"),
                                   ("lock", "power_mw", "PLL power in lock at 8 GHz (mW)"),
                                   ("div", "ring_low_ghz", "divider bench's ring, lowest (GHz)"),
                                   ("div", "ring_high_ghz", "divider bench's ring, highest (GHz)"),
                                   ("div", "top_margin_pct", "divider margin above the ring (%)"),
                                   ("div", "bottom_margin_pct", "divider margin below the ring (%)")):
            lines.append(f"| {words} | {number(figure(runs['1×'][bench], name))} | "
                         f"{number(figure(runs['2×'][bench], name))} |")
        lines.append("")
    return lines


def report(base_folder, doubled_folder, root=ROOT):
    """Return the whole Markdown report and the (row, corner) pairs that miss at 2x."""
    rows = spec_rows(root)
    base, doubled = read_values(base_folder), read_values(doubled_folder)
    table, misses = row_table(rows, base, doubled, base_folder, doubled_folder)
    lines = ["<!-- Generated by tools/wireloads.py from the runs named below; do not edit. -->", "",
             "# Doubled wire loads", "",
             f"1×: wire load 0.15 fF on each local net, run folders "
             + ", ".join(f"`{item}`" for item in folders_of(base_folder)) + ".",
             "2×: wire load 0.30 fF (`make wireloads`), run folders "
             + ", ".join(f"`{item}`" for item in folders_of(doubled_folder))
             + "; where a bench was run again on its own, its folder comes first and is read first.",
             "Each figure is the worst at the corner; the margin is its distance inside the limit in the row's "
             "unit, negative outside. Figures come from the schematic, except the rows and lines marked model. "
             "A row whose bench gave no value at some corner is missing from values.csv; its other corners are "
             "read from the bench's log. The rows of the logic, driver and flow benches are not run at 2×, "
             "because the analog nets' wire load does not bear on the register-transfer logic, and the "
             "flow times the routed block with its own wires.", "",
             *table, ""]
    if misses:
        lines += ["Rows that miss or give no figure at 2×: "
                  + ", ".join(f"{name} at {corner}" for name, corner in misses) + ".", ""]
    else:
        lines += ["Every row holds at 2×.", ""]
    lines += ["## The ring and its band bank", "", *ring_lines(base_folder, doubled_folder)]
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--base", required=True, help="spec folder of the run at the estimated wire load")
    parser.add_argument("--doubled", required=True, nargs="+",
                        help="spec folders of the run at the doubled wire load, a bench run again on its own first")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    return write_report("wireloads", lambda: report(Path(args.base), [Path(item) for item in args.doubled]),
                        args.output)


def write_report(label, build, output):
    """Write the report that build returns with its misses, or print why there is none; return the exit code."""
    try:
        text, misses = build()
    except (RunError, OSError, ValueError) as error:
        print(f"{label}: {error}")
        return 1
    Path(output).write_text(text)
    print(f"{label}: {output} written, {len(misses)} pairs miss or have no figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
