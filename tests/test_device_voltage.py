"""Tests of the terminal-voltage measurement"""

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import device_voltage  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9

CELLS = """* cells
.subckt sampler vin bst vdd vss
XMB low bst vin vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ comment
.ends
.subckt main_driver up bst vin out vdd vss k=1
XMI out bst vin vss sky130_fd_pr__nfet_01v8 w={0.42*k} l=0.15
XMR out up vdd vdd sky130_fd_pr__pfet_01v8 w=1
+ l=0.15
.ends
"""

DECK = """* bench
.include cells.spice
.subckt half src up vdd
Xs src bst vdd 0 sampler
X8 up bst src l8 vdd 0 main_driver k=4
.ends
Xa in up vdd half
"""


# held level

def test_held_ignores_a_short_spike():
    time = numpy.arange(0, 20.01, 0.05) * NS
    values = numpy.ones(len(time))
    values[(time > 5 * NS) & (time < 5.2 * NS)] = 3.0
    assert device_voltage.held(time, values, 0, 0.05 * NS) == pytest.approx(3.0)
    assert device_voltage.held(time, values, 1 * NS, 0.05 * NS) == pytest.approx(1.0)


def test_held_keeps_a_long_plateau_of_either_sign():
    time = numpy.arange(0, 20.01, 0.05) * NS
    values = numpy.full(len(time), 0.5)
    values[(time >= 4 * NS) & (time <= 7 * NS)] = -2.5
    assert device_voltage.held(time, values, 1 * NS, 0.05 * NS) == pytest.approx(2.5)
    assert device_voltage.held(time, values, 2 * NS, 0.05 * NS) == pytest.approx(2.5)
    assert device_voltage.held(time, values, 4 * NS, 0.05 * NS) == pytest.approx(0.5)


def test_held_refuses_a_run_shorter_than_the_duration():
    with pytest.raises(MeasureError):
        device_voltage.held([0, 0.5 * NS], [1, 1], 1 * NS, 0.05 * NS)


# netlist

def write_run(folder, table, deck=DECK, log="run ok\n"):
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log").write_text(log)
    names = list(table)
    rows = ["  ".join(names)]
    rows += ["  ".join(f"{table[name][index]:.6e}" for name in names) for index in range(len(table["time"]))]
    (folder / "device_voltage.dat").write_text("\n".join(rows) + "\n")


def test_flatten_maps_ports_and_inner_nodes(tmp_path):
    write_run(tmp_path, {"time": [0, 1]})
    cells, top = device_voltage.parse(device_voltage.read_netlist(tmp_path / "run.sp"))
    devices = {name: (cell, nodes) for name, cell, nodes in device_voltage.flatten(cells, top)}
    assert devices["xa.xs.xmb"] == ("sampler", {"d": "xa.xs.low", "g": "xa.bst", "s": "in", "b": "0"})
    assert devices["xa.x8.xmi"] == ("main_driver", {"d": "xa.l8", "g": "xa.bst", "s": "in", "b": "0"})
    assert devices["xa.x8.xmr"][1] == {"d": "xa.l8", "g": "up", "s": "vdd", "b": "vdd"}


def test_flatten_refuses_a_port_count_mismatch():
    cells, top = device_voltage.parse(device_voltage.logical_lines(CELLS + "Xa in bst sampler\n"))
    with pytest.raises(MeasureError):
        device_voltage.flatten(cells, top)


def test_parse_refuses_an_open_subckt():
    with pytest.raises(MeasureError):
        device_voltage.parse(device_voltage.logical_lines(".subckt a b\nr1 b 0 1k\n"))


# figures

def run_table(gate_high, line_low, spike=0.0):
    """A run in which the switch's gate reaches gate_high while its line sits at line_low."""
    time = numpy.arange(0, 40.01, 0.1) * NS
    bst = numpy.where((time > 10 * NS) & (time < 30 * NS), gate_high, 0.0)
    line = numpy.where((time > 10 * NS) & (time < 30 * NS), line_low, 0.0)
    supply = numpy.full(len(time), 1.8)
    up = numpy.full(len(time), 1.8)
    up[(time > 35 * NS) & (time < 35.2 * NS)] = 1.8 + spike
    return {"time": time, "in": numpy.full(len(time), 1.2), "vdd": supply, "up": up,
            "xa.bst": bst, "xa.l8": line, "xa.xs.low": numpy.full(len(time), 1.2)}


def test_figures_find_the_switch_gate_above_its_line(tmp_path):
    write_run(tmp_path, run_table(3.0, 0.9))
    found, worst = device_voltage.figures(tmp_path)
    assert found["switch_v"] == pytest.approx(2.1, abs=1e-3)
    assert found["gd_v"] == pytest.approx(2.1, abs=1e-3)
    assert found["gs_v"] == pytest.approx(1.8, abs=1e-3)
    assert found["device_v"] == pytest.approx(2.1, abs=1e-3)
    assert worst == ("xa.x8.xmi", "gd")


def test_figures_take_the_worst_in_either_order(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    write_run(first, run_table(3.0, 0.9))
    write_run(second, run_table(3.0, 1.5))
    assert device_voltage.figures(first)[0]["switch_v"] == pytest.approx(2.1, abs=1e-3)
    assert device_voltage.figures(second)[0]["switch_v"] == pytest.approx(1.8, abs=1e-3)


def test_figures_count_a_short_spike_only_in_the_peak(tmp_path):
    write_run(tmp_path, run_table(2.5, 1.2, spike=0.5))
    found, _ = device_voltage.figures(tmp_path)
    assert found["device_peak_v"] == pytest.approx(2.3, abs=1e-3)
    assert found["driver_v"] == pytest.approx(1.8, abs=1e-3)


def test_figures_refuse_a_node_that_was_not_saved(tmp_path):
    table = run_table(3.0, 0.9)
    del table["xa.l8"]
    write_run(tmp_path, table)
    with pytest.raises(MeasureError):
        device_voltage.figures(tmp_path)


def test_figures_refuse_a_garbled_row(tmp_path):
    write_run(tmp_path, run_table(3.0, 0.9))
    data = tmp_path / "device_voltage.dat"
    data.write_text(data.read_text() + "1e-9 x\n")
    with pytest.raises(MeasureError):
        device_voltage.figures(tmp_path)


def test_figures_refuse_a_failed_run(tmp_path):
    write_run(tmp_path, run_table(3.0, 0.9), log="Error: singular matrix\n")
    with pytest.raises(MeasureError):
        device_voltage.figures(tmp_path)


def test_figures_refuse_a_missing_table(tmp_path):
    write_run(tmp_path, run_table(3.0, 0.9))
    (tmp_path / "device_voltage.dat").unlink()
    with pytest.raises(MeasureError):
        device_voltage.figures(tmp_path)
