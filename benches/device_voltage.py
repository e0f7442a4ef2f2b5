#!/usr/bin/env python3
"""Largest terminal voltages of every MOSFET in a run"""

import os
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

DEVICE = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
GROUND = {"0", "gnd"}
SWITCH = "xmi"
# A voltage counts once it has lasted this long. Logic edges couple spikes of a few tenths of a
# nanosecond into the gates that they pass, which put no lasting field across an oxide.
HELD_NS = 1.0
# resampling step of the waveforms for the held voltage
GRID_NS = 0.05
PAIRS = (("gs", "g", "s"), ("gd", "g", "d"), ("ds", "d", "s"))


def logical_lines(text):
    """Netlist lines with continuations joined, comments dropped and names in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split("\t$ ")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(path, seen=None):
    """Logical lines of a deck and of the relative .include files that it names."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    lines = []
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".include" and len(words) > 1:
            name = words[1].strip("'\"")
            if not os.path.isabs(name):
                lines += read_netlist(path.parent / name, seen)
            continue
        lines.append(line)
    return lines


def split_instance(line):
    """Nodes, cell name and parameters of an X or M line."""
    words = line.split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if len(plain) < 3:
        raise MeasureError(f"cannot read the instance: {line}")
    cell = words[plain[-1]]
    nodes = words[1:plain[-1]]
    return nodes, cell


def parse(lines):
    """Subcircuits as {name: (ports, body lines)} and the top-level lines."""
    cells, top, current = {}, [], None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise MeasureError(f".subckt {current[0]} has no .ends")
    return cells, top


def flatten(cells, top):
    """Every MOSFET of the hierarchy as (name, cell, {d, g, s, b: node}), with ngspice's node
    names, where cell is the subcircuit that holds the device."""
    devices = []

    def walk(lines, path, names, owner=""):
        for line in lines:
            kind = line[0]
            if kind not in "xm":
                continue
            nodes, cell = split_instance(line)
            name = line.split()[0]
            full = f"{path}.{name}" if path else name
            mapped = [names(node) for node in nodes]
            if DEVICE.match(cell) or kind == "m":
                if len(mapped) != 4:
                    raise MeasureError(f"{full}: a MOSFET needs four nodes, not {len(mapped)}")
                devices.append((full, owner, dict(zip("dgsb", mapped))))
            elif cell in cells:
                ports, body = cells[cell]
                if len(ports) != len(nodes):
                    raise MeasureError(f"{full}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
                binding = dict(zip(ports, mapped))
                walk(body, full, lambda node, binding=binding, full=full:
                     node if node in GROUND else binding.get(node, f"{full}.{node}"), cell)

    walk(top, "", lambda node: node)
    if not devices:
        raise MeasureError("the netlist holds no MOSFET")
    return devices


def voltage(table, node):
    if node in GROUND:
        return None
    for name in (node, f"v({node})"):
        if name in table:
            return table[name]
    raise MeasureError(f"the run saved no voltage of {node}")


def held(time, values, duration, step):
    """Largest level that |values| stays at or above for at least duration, on a grid of step."""
    time = numpy.asarray(time, dtype=float)
    if duration <= 0:
        return float(numpy.max(numpy.abs(values)))
    grid = numpy.arange(time[0], time[-1], step)
    width = int(round(duration / step)) + 1
    if len(grid) < width:
        raise MeasureError(f"the run is shorter than {duration:g} s")
    level = numpy.abs(numpy.interp(grid, time, values))
    return float(numpy.lib.stride_tricks.sliding_window_view(level, width).min(axis=1).max())


class Stress:
    """Terminal voltages of every device of a run, their peaks and their held levels."""

    def __init__(self, table, devices):
        self.time = numpy.asarray(table[next(iter(table))], dtype=float)
        if len(self.time) < 2 or numpy.any(numpy.diff(self.time) < 0):
            raise MeasureError("the run's time does not increase")
        self.devices = {name: (cell, terminals) for name, cell, terminals in devices}
        self.waves, self.peak, self._held = {}, {}, {}
        zero = numpy.zeros(len(self.time))
        for name, (cell, terminals) in self.devices.items():
            nodes = {}
            for key in "dgs":
                wave = voltage(table, terminals[key])
                nodes[key] = zero if wave is None else numpy.asarray(wave, dtype=float)
            for label, first, second in PAIRS:
                difference = nodes[first] - nodes[second]
                if not numpy.all(numpy.isfinite(difference)):
                    raise MeasureError(f"{name}: the run holds a voltage that is not finite")
                self.waves[name, label] = difference
                self.peak[name, label] = float(numpy.max(numpy.abs(difference)))

    def held(self, key, duration, step=GRID_NS * 1e-9):
        if (key, duration) not in self._held:
            self._held[key, duration] = held(self.time, self.waves[key], duration, step)
        return self._held[key, duration]

    def worst(self, keys, duration):
        """The largest held level among keys and its key, trying keys from the highest peak down."""
        best, found = -1.0, None
        for key in sorted(keys, key=lambda key: -self.peak[key]):
            if self.peak[key] <= best:
                break
            level = self.held(key, duration)
            if level > best:
                best, found = level, key
        if found is None:
            raise MeasureError("no device to judge")
        return best, found


def read_all(path):
    """Columns of a wrdata file of every saved vector, repeated scales and currents left out."""
    try:
        rows = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path} holds no data")
    names = rows[0]
    keep = [index for index, name in enumerate(names)
            if (index == 0 or name != names[0]) and "#branch" not in name]
    columns = {names[index]: [] for index in keep}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, header has {len(names)}")
        try:
            for index in keep:
                columns[names[index]].append(float(row[index]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number row") from None
    return columns


def group_of(name, cell):
    """The sampler, the input switch or the rest of the driver, by the cell that holds a device."""
    if cell == "sampler":
        return "sampler"
    if cell == "main_driver":
        return "switch" if name.rsplit(".", 1)[-1] == SWITCH else "driver"
    return None


def figures(folder, data="device_voltage.dat"):
    folder = pathlib.Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    measure.check_log(log.read_text(errors="replace"))
    cells, top = parse(read_netlist(folder / "run.sp"))
    stress = Stress(read_all(folder / data), flatten(cells, top))
    duration = HELD_NS * 1e-9
    keys = list(stress.peak)
    out = {"device_peak_v": max(stress.peak.values())}
    for label, _, _ in PAIRS:
        out[f"{label}_v"] = stress.worst([key for key in keys if key[1] == label], duration)[0]
    for group in ("switch", "sampler", "driver"):
        members = [key for key in keys if group_of(key[0], stress.devices[key[0]][0]) == group]
        if not members:
            raise MeasureError(f"the run holds no {group} device")
        out[f"{group}_v"] = stress.worst(members, duration)[0]
    out["device_v"], worst = stress.worst(keys, duration)
    return out, worst


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    print(f"device_voltage: reading {folder}", file=sys.stderr)
    try:
        found, worst = figures(folder)
    except MeasureError as error:
        print(f"device_voltage: error: {error}", file=sys.stderr)
        return 1
    print(f"device_voltage: worst held voltage on {worst[0]}, {worst[1]}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
