#!/usr/bin/env python3
"""Capacitances of the drawn capacitor array, from its extracted netlist beside the schematic.

    python3 layout/extraction_table.py [EXTRACTED] [SCHEMATIC]

EXTRACTED defaults to build/extracted/cap_array.spice, which `signoff extract
signoff/cap_array.toml` writes, and SCHEMATIC to cells/cap_array.spice. The script prints a
Markdown table of:
- the top plate's parasitic capacitance to ground (vss),
- each line's capacitance to ground and its coupling to `top`, for the bottom-plate lines and the
  CDAC nodes x8..x4 (a CDAC node's coupling to `top` adds to its bridge),
- the ratio error of C8 down to C4 against the sum of the capacitors below them (Cd included),
  where each main capacitor weighs its MIM units plus its line's coupling to `top`.

A MIM unit counts C = 2 fF/um2 x (w + 0.15 um)(l + 0.15 um), the kit's nominal model.
"""

import re
import sys
from collections import defaultdict

GROUND = "vss"
TOP = "top"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_CA = 2e-15      # F/um2, nominal sw_cap_mim_ca
MIM_DW = 0.15       # um, nominal sw_cap_mim_dw
MAIN = ["bp8", "bp7", "bp6", "bp5", "bp4", "bp3", "bp2", "bp1", "bp0", "bpd"]
CHECKED = ["bp8", "bp7", "bp6", "bp5", "bp4"]
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class NetlistError(ValueError):
    """The netlist cannot be read as the capacitor array."""


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError("not a number: %r" % text)
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def parse(text):
    """Ports, MIM units as (plate, line, farads) and summed capacitors {(a, b): farads}."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    ports, units, caps, inside = None, [], defaultdict(float), False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1] != "cap_array":
                raise NetlistError("unexpected subcircuit: %s" % line)
            ports, inside = words[2:], True
        elif head == ".ends":
            inside = False
        elif head == ".end":
            break
        elif not inside:
            raise NetlistError("line outside the subcircuit: %s" % line)
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError("short capacitor line: %s" % line)
            a, b = words[1], words[2]
            if a != b:
                caps[tuple(sorted((a, b)))] += value(words[3])
        elif head.startswith("x"):
            params = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            if len(words) < 4 or words[3] != MIM or "w" not in params or "l" not in params:
                raise NetlistError("not a MIM unit: %s" % line)
            w, l = value(params["w"]), value(params["l"])
            count = value(params.get("m", "1"))
            units.append((words[1], words[2], count * MIM_CA * (w + MIM_DW) * (l + MIM_DW)))
        else:
            raise NetlistError("unexpected line: %s" % line)
    if ports is None:
        raise NetlistError("no .subckt cap_array")
    if not units:
        raise NetlistError("no MIM units")
    return ports, units, dict(caps)


def coupling(caps, a, b):
    return caps.get(tuple(sorted((a, b))), 0.0)


def figures(text):
    """Named figures of one netlist: farads, and ratio errors as fractions."""
    ports, units, caps = parse(text)
    missing = [name for name in MAIN + [TOP, GROUND] if name not in ports]
    if missing:
        raise NetlistError("ports missing: %s" % " ".join(missing))
    lines = [p for p in ports if p not in (TOP, GROUND)]
    result = {"top_to_ground": coupling(caps, TOP, GROUND)}
    for line in lines:
        result[line + "_to_ground"] = coupling(caps, line, GROUND)
        result[line + "_to_top"] = coupling(caps, line, TOP)

    # Each main capacitor: its units on `top` plus its line's coupling to `top`
    weight = {line: coupling(caps, line, TOP) for line in MAIN}
    for plate, line, farads in units:
        if plate == TOP and line in weight:
            weight[line] += farads
    for index, line in enumerate(CHECKED):
        below = sum(weight[name] for name in MAIN[index + 1:])
        if below <= 0:
            raise NetlistError("no capacitance below %s" % line)
        result["c%s_ratio_error" % line[2:]] = weight[line] / below - 1.0
    return result


def table(extracted, schematic):
    """Markdown rows of the figures: schematic beside extracted."""
    rows = ["| figure | schematic | extracted |", "|---|---|---|"]
    for name, value_ in extracted.items():
        if name.endswith("_ratio_error"):
            label = "C%s / (sum below) - 1 (%%)" % name[1]
            scale, digits = 100.0, 3
        else:
            label = name.replace("_to_", " to ") + " (fF)"
            scale, digits = 1e15, 2
        # adding 0.0 turns a rounded -0.0 into 0.0
        first = round(schematic.get(name, 0.0) * scale, digits) + 0.0
        second = round(value_ * scale, digits) + 0.0
        rows.append("| %s | %.*f | %.*f |" % (label, digits, first, digits, second))
    return "\n".join(rows)


def main(argv):
    extracted_path = argv[1] if len(argv) > 1 else "build/extracted/cap_array.spice"
    schematic_path = argv[2] if len(argv) > 2 else "cells/cap_array.spice"
    try:
        with open(extracted_path) as handle:
            extracted = figures(handle.read())
        with open(schematic_path) as handle:
            schematic = figures(handle.read())
    except (OSError, NetlistError) as error:
        print("extraction_table: %s" % error, file=sys.stderr)
        return 1
    print(table(extracted, schematic))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
