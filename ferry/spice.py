"""ngspice runs for command benches"""
import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FATAL = re.compile(
    r"(^\s*error\b|fatal|aborted|timestep too small|no such vector|"
    r"could not find|unknown subckt|measure .* failed)",
    re.IGNORECASE | re.MULTILINE,
)


class SpiceError(RuntimeError):
    """A simulation that failed, ended early or printed an error."""


def osdi_path():
    """Return the BSIM-CMG OSDI library of the kit."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise SpiceError(f"missing {path}")
    return path


def report_cpu():
    """Print the CPU seconds of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"bench_cpu_s = {seconds:.1f}", flush=True)


def corner():
    """Return the corner that signoff set in the environment."""
    names = ["CORNER", "PROCESS", "VDD", "TEMP", "RFAC", "CFAC", "CWIRE",
             "HEADER", "NETLIST", "DIR"]
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise SpiceError("signoff did not set " + ", ".join("SIGNOFF_" + m for m in missing))
    env = {name.lower(): os.environ["SIGNOFF_" + name] for name in names}
    for name in ["vdd", "temp", "rfac", "cfac", "cwire"]:
        env[name] = float(env[name])
    env["dir"] = Path(env["dir"])
    env["seed"] = int(os.environ.get("SIGNOFF_SEED") or 1)
    return env


def parse_figures(text):
    """Return the 'name = number' lines of ngspice's output as a dict."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck, folder, name, stop=None, timeout=3600):
    """Run one deck in batch mode and return its printed figures.

    With stop given, the deck must print 'tran_end = <last time point>'
    and the run fails unless that time reached stop, because ngspice can
    abort a transient with exit code 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = f"set num_threads=1\nset numdgt=12\nosdi {osdi_path()}\n"
    init_file = folder / ".spiceinit"
    if not init_file.is_file() or init_file.read_text() != init:
        # Replace it in one step, because runs in other threads may read it meanwhile.
        partial = folder / f".spiceinit.{name}"
        partial.write_text(init)
        os.replace(partial, init_file)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
            text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{name}: ngspice ran past {timeout} s") from error
    log = result.stdout + "\n" + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = FATAL.search(log)
    if result.returncode != 0:
        said = f", after '{fatal.group(0).strip()}'" if fatal else ""
        raise SpiceError(f"{name}: ngspice exit code {result.returncode}{said}, see {folder / name}.log")
    if fatal:
        raise SpiceError(f"{name}: ngspice said '{fatal.group(0).strip()}', see {folder / name}.log")
    figures = parse_figures(result.stdout)
    if stop is not None:
        end = figures.get("tran_end")
        if end is None or end < stop * (1 - 1e-5):
            raise SpiceError(f"{name}: transient ended at {end} s, before {stop} s")
    return figures


def read_wrdata(path):
    """Return the time axis and the columns of a wrdata file (wr_singlescale)."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing waveform {path}")
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise SpiceError(f"garbled waveform {path}")
    return {name: data[:, index] for index, name in enumerate(header)}


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
               "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
SPICE_VALUE = re.compile(r"^\{?\s*([^*{}\s]+)\s*(?:\*\s*([a-z_]\w*))?\s*\}?$")


def spice_number(text):
    """Return the value of a SPICE number with its scale suffix (10k, 7.3p, 1e-12)."""
    match = SPICE_NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def filter_values(text, rfac, cfac):
    """Return R1, C1 and C2 of the lf subcircuit in a netlist text, with the corner's spread.

    Each value must be a number, or a number times rfac or cfac in braces.
    """
    factors = {"rfac": rfac, "cfac": cfac}
    inside = False
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "lf"
        elif head == ".ends":
            inside = False
        elif inside and head in ("r1", "c1", "c2"):
            if head in found or len(fields) < 4:
                raise ValueError(f"lf: unreadable or repeated {fields[0]}")
            match = SPICE_VALUE.match(" ".join(fields[3:]).lower())
            if not match or (match.group(2) and match.group(2) not in factors):
                raise ValueError(f"lf: unreadable value of {fields[0]}: {' '.join(fields[3:])}")
            scale = factors[match.group(2)] if match.group(2) else 1.0
            found[head] = spice_number(match.group(1)) * scale
    missing = [name for name in ("r1", "c1", "c2") if name not in found]
    if missing:
        raise ValueError("lf: no " + ", ".join(missing))
    if not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise ValueError(f"lf: values must be positive and finite, got {found}")
    return found
