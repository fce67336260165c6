#!/usr/bin/env python3
"""Charge pump schematic writer"""
import argparse
import ast
from pathlib import Path

BITS = 8

HEADER = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

NOTES = [
    "Current-steering charge pump, 8 binary-weighted bits of 0.9 uA at tt. Written by tools/cp_schematic.py, so edit the script and not this file.",
    "Every source runs all the time. Each bit steers its up and its down current either into vctrl or into dump, which a unity-gain buffer holds at vctrl, so the source drains never float and never move between pulses.",
    "Replica bias: the replica branch carries 32 units through closed output switches, and the amplifier trims vbp until the replica node rep sits at vctrl, so up matches down across the window.",
    "ibias is sunk here by the diode-connected nmos stack Nrefa to Nrefd, 7.0 uA at tt (eight pump units) from bias, scaling as vdd / rfac.",
]

PINS = [("ipin", name) for name in ["up", "upb", "dn", "dnb"]]
PINS += [("ipin", f"code{bit}") for bit in range(BITS)]
PINS += [("ipin", "ibias"), ("iopin", "vctrl"), ("iopin", "vdd"), ("iopin", "vss")]

# Gate sizes of the switch drivers by bit: (pmos, nmos) fins of one NAND or NOR input
NAND_FINS = [(1, 2)] * 4 + [(2, 4), (4, 8), (8, 16), (16, 32)]
NOR_FINS = [(2, 1)] * 4 + [(4, 2), (8, 4), (16, 8), (32, 16)]

SWITCH = {"p": "pmos_lvt", "n": "nmos_lvt"}


class Sheet:
    """Collects the placed symbols and labels of one schematic."""

    def __init__(self):
        self.lines = []
        self.labels = 0
        self.column = 0
        self.row = 0

    def note(self, text, x, y, size=0.15):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=False):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def place(self):
        x, y = self.column * 260, self.row * 180
        self.column += 1
        if self.column == 16:
            self.column = 0
            self.row += 1
        return x, y

    def newline(self):
        if self.column:
            self.column = 0
            self.row += 1

    def fet(self, name, model, nfin, drain, gate, source, note=None):
        x, y = self.place()
        symbol = "pfet" if model.startswith("pmos") else "nfet"
        bulk = "vdd" if symbol == "pfet" else "vss"
        if note:
            self.note(note, x - 20, y + 40)
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} model={model} nfin={nfin}}}")
        self.label(x + 20, y - 30, drain)
        self.label(x - 20, y, gate, flip=True)
        self.label(x + 20, y + 30, source)
        self.label(x + 20, y, bulk)

    def cap(self, name, value, plus, minus, note=None):
        x, y = self.place()
        if note:
            self.note(note, x - 20, y + 40)
        self.lines.append(f"C {{cap.sym}} {x} {y} 0 0 {{name={name} value=\\{{{value}\\}}}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)

    def text(self):
        return HEADER + "\n".join(self.lines) + "\n"


def nand(sheet, name, a, b, out, fins, note):
    """Place a two-input NAND, input a next to the output."""
    p, n = fins
    sheet.fet(f"{name}pa", "pmos_lvt", p, out, a, "vdd", note)
    sheet.fet(f"{name}pb", "pmos_lvt", p, out, b, "vdd")
    sheet.fet(f"{name}na", "nmos_lvt", n, out, a, f"{name.lower()}x")
    sheet.fet(f"{name}nb", "nmos_lvt", n, f"{name.lower()}x", b, "vss")


def nor(sheet, name, a, b, out, fins, note):
    """Place a two-input NOR, input a next to the output."""
    p, n = fins
    sheet.fet(f"{name}pb", "pmos_lvt", p, f"{name.lower()}y", b, "vdd", note)
    sheet.fet(f"{name}pa", "pmos_lvt", p, out, a, f"{name.lower()}y")
    sheet.fet(f"{name}na", "nmos_lvt", n, out, a, "vss")
    sheet.fet(f"{name}nb", "nmos_lvt", n, out, b, "vss")


def stack(sheet, name, model, fins, top, gate, bottom, count, note):
    """Place count devices in series from top to bottom, all on one gate."""
    nodes = [top] + [f"{name.lower()}{index}" for index in range(1, count)] + [bottom]
    for index in range(count):
        sheet.fet(f"{name}{chr(ord('a') + index)}", model, fins, nodes[index], gate, nodes[index + 1],
                  note if index == 0 else None)


def bit(sheet, k, design):
    """Place one bit: its sources, its four switches and their drivers."""
    units = 1 << k
    up_fins, up_series = design["up"]
    down_fins, down_series = design["down"]
    stack(sheet, f"Nupc{k}", design["up_model"], up_fins * units, f"pu{k}", "vbp", "vdd", up_series,
          f"up source, {units} units at {up_fins} fin, {up_series} in series for a gm/Id near 14")
    sheet.fet(f"Nupsw{k}", SWITCH["p"], units, "vctrl", f"gp{k}", f"pu{k}",
              "up output switch, 1 fin a unit like the replica's")
    sheet.fet(f"Nupdp{k}", SWITCH["p"], units, "dump", f"gq{k}", f"pu{k}",
              "up dump switch, the output switch's twin, so pu sits at one level in both states")
    nand(sheet, f"Nupon{k}", "up", f"code{k}", f"gp{k}", NAND_FINS[k],
         "nand of up and the code bit closes the output switch")
    nor(sheet, f"Nupoff{k}", "upb", f"codeb{k}", f"gq{k}", NOR_FINS[k],
        "nor of upb and the inverted code bit opens the dump switch")
    stack(sheet, f"Ndnc{k}", "nmos_lvt", down_fins * units, f"pd{k}", "ibias", "vss", down_series,
          f"down source, {units} units at {down_fins} fin, {down_series} in series for a gm/Id near 14")
    sheet.fet(f"Ndnsw{k}", SWITCH["n"], units, "vctrl", f"gn{k}", f"pd{k}",
              "down output switch, 1 fin a unit like the replica's")
    sheet.fet(f"Ndndp{k}", SWITCH["n"], units, "dump", f"gd{k}", f"pd{k}",
              "down dump switch, the output switch's twin, so pd sits at one level in both states")
    nor(sheet, f"Ndnon{k}", "dnb", f"codeb{k}", f"gn{k}", NOR_FINS[k],
        "nor of dnb and the inverted code bit closes the output switch")
    nand(sheet, f"Ndnoff{k}", "dn", f"code{k}", f"gd{k}", NAND_FINS[k],
         "nand of dn and the code bit opens the dump switch")
    sheet.fet(f"Ninvp{k}", "pmos_lvt", 1, f"codeb{k}", f"code{k}", "vdd", "code bit inverter")
    sheet.fet(f"Ninvn{k}", "nmos_lvt", 1, f"codeb{k}", f"code{k}", "vss")
    sheet.newline()


def bias(sheet, design):
    """Place the reference diode, the replica loop and the dump buffer."""
    up_fins, up_series = design["up"]
    down_fins, down_series = design["down"]
    replica = design["replica"]
    sink = design["sink"]

    # Place the reference and bias diodes
    stack(sheet, "Nref", "nmos_lvt", 8 * down_fins, "ibias", "ibias", "vss", down_series,
          "reference diode for ibias, eight units, the stack of a down source")
    sheet.cap("C1", "1p*cfac", "ibias", "vss", "holds the nmos gates against switching kicks")
    stack(sheet, "Nbp", design["up_model"], 8 * up_fins, "vbp", "vbp", "vdd", up_series,
          "pmos bias diode, eight units, the stack of an up source")
    stack(sheet, "Nbpn", "nmos_lvt", 8 * down_fins, "vbp", "ibias", "vss", down_series,
          "eight-unit sink that feeds the pmos bias diode")
    sheet.cap("C2", "1p*cfac", "vdd", "vbp", "holds the pmos gates, sets the replica loop's dominant pole")
    sheet.newline()

    # Place the replica and its amplifier
    stack(sheet, "Nrep", design["up_model"], replica * up_fins, "w1", "vbp", "vdd", up_series,
          f"replica up source, {replica} units, large to keep its mismatch small")
    sheet.fet("Nrepsw", SWITCH["p"], replica, "rep", "vss", "w1", "closed up output switch")
    sheet.fet("Nrepnsw", SWITCH["n"], replica, "rep", "vdd", "w3", "closed down output switch")
    stack(sheet, "Nrepn", "nmos_lvt", replica * down_fins, "w3", "ibias", "vss", down_series,
          "replica down source")
    stack(sheet, "Namptail", "nmos_lvt", 8 * down_fins, "tn", "ibias", "vss", down_series,
          "amplifier tail, eight units")
    sheet.fet("Nampa", "nmos_slvt", design["amp"], "da", "rep", "tn",
              "input pair, slvt so that it still works near the low end of the window")
    sheet.fet("Nampb", "nmos_slvt", design["amp"], "db", "vctrl", "tn")
    sheet.fet("Nampm", "pmos_lvt", design["amp"], "da", "da", "vdd", "input pair loads, diodes")
    sheet.fet("Nampn", "pmos_lvt", design["amp"], "db", "db", "vdd")
    sheet.fet("Nampo", "pmos_lvt", design["amp"], "vbp", "da", "vdd",
              "output mirrors, so that vbp can swing close to either rail")
    sheet.fet("Nampq", "pmos_lvt", design["amp"], "dc", "db", "vdd")
    sheet.fet("Nampr", "nmos_lvt", design["amp"], "dc", "dc", "vss")
    sheet.fet("Namps", "nmos_lvt", design["amp"], "vbp", "dc", "vss")
    sheet.newline()

    # Place the dump buffer
    stack(sheet, "Nbuftail", "nmos_lvt", design["tail"] * down_fins, "tb", "ibias", "vss", down_series,
          f"dump buffer tail, {design['tail']} units, so dump recovers from each pulse within the cycle")
    sheet.fet("Nbufa", "nmos_slvt", design["buffer"], "ba", "dump", "tb", "buffer input pair, slvt like the amplifier's")
    sheet.fet("Nbufb", "nmos_slvt", design["buffer"], "bo", "vctrl", "tb")
    sheet.fet("Nbufm", "pmos_slvt", design["buffer"], "ba", "ba", "vdd",
              "buffer mirror load, slvt to keep the pair saturated at the top")
    sheet.fet("Nbufo", "pmos_slvt", design["buffer"], "bo", "ba", "vdd")
    sheet.fet("Nbufp", "pmos_slvt", design["output"], "dump", "bo", "vdd",
              "output device, 192 fins: 256 stalled the pump bench's dc sweep at tt, 128 left dump 15 mV low at the top")
    stack(sheet, "Nbufs", "nmos_lvt", sink * down_fins, "dump", "ibias", "vss", down_series,
          f"output sink, {sink} units, above the worst excess of up over down with offsets")
    sheet.cap("C3", design["miller"], "bo", "dump", "Miller capacitor, 0.2 pF left dump unsettled after four cycles")
    sheet.cap("C4", "2p*cfac", "dump", "vss", "holds dump through the switching edges")
    sheet.newline()


DESIGN = {
    "up_model": "pmos_slvt", "up": (1, 4), "down": (1, 4), "replica": 32, "amp": 16,
    "buffer": 16, "tail": 32, "output": 192, "sink": 192, "miller": "0.1p*cfac",
}


def schematic(design):
    sheet = Sheet()

    # Place the notes and pins
    for index, text in enumerate(NOTES):
        sheet.note(text, 0, -800 + 40 * index, size=0.3)
    for index, (kind, name) in enumerate(PINS):
        y = 40 * index
        sheet.lines.append(f"C {{{kind}.sym}} -400 {y} 0 0 {{name=p{index + 1} lab={name}}}")

    # Place the bits, then their bias
    for k in range(BITS):
        bit(sheet, k, design)
    bias(sheet, design)
    return sheet.text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=Path("cells/cp.sch"))
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                        help="override one entry of the design, as a Python literal")
    args = parser.parse_args()

    # Apply the overrides
    design = dict(DESIGN)
    for item in args.set:
        key, value = item.split("=", 1)
        if key not in design:
            raise SystemExit(f"unknown design entry {key}")
        design[key] = value if key in ("miller", "up_model") else ast.literal_eval(value)

    # Write the schematic
    args.output.write_text(schematic(design))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
