"""Tests of the capacitor array's extraction figures"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import extraction_table  # noqa: E402
from extraction_table import NetlistError  # noqa: E402

UNIT = 2e-15 * 2.15 * 2.15          # one 2 um x 2 um MIM unit
COUNTS = {"bp8": 256, "bp7": 128, "bp6": 64, "bp5": 32, "bp4": 16, "bp3": 8, "bp2": 4,
          "bp1": 2, "bp0": 1, "bpd": 1}


def netlist(caps=(), swap_units=False, bridge=0):
    """A main DAC with exact binary units, the given parasitics and a dummy, and optionally
    CDAC4's bridge units from `top` to x4."""
    ports = " ".join(COUNTS) + (" x4" if bridge else "")
    lines = ["* synthetic", ".subckt cap_array top %s vss" % ports]
    index = 0
    for line, count in COUNTS.items():
        for _ in range(count):
            lines.append("X%d top %s sky130_fd_pr__cap_mim_m3_1 l=2 w=2" % (index, line))
            index += 1
    for _ in range(bridge):
        lines.append("X%d top x4 sky130_fd_pr__cap_mim_m3_1 l=2 w=2" % index)
        index += 1
    lines.append("X%d vss vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2" % index)
    for number, (a, b, farads) in enumerate(caps):
        lines.append("Cw%d %s %s %s" % (number, a, b, farads))
    lines += [".ends", ""]
    return "\n".join(lines)


def test_no_parasitics_no_error():
    figures = extraction_table.figures(netlist())
    for bit in "87654":
        assert figures["c%s_ratio_error" % bit] == pytest.approx(0, abs=1e-12)
    assert figures["top_to_ground"] == 0


def test_known_coupling_on_c8():
    figures = extraction_table.figures(netlist([("bp8", "top", "10f")]))
    assert figures["c8_ratio_error"] == pytest.approx(10e-15 / (256 * UNIT), rel=1e-9)
    assert figures["bp8_to_top"] == pytest.approx(10e-15)


def test_coupling_below_lowers_the_ratio():
    # 5 fF on C0's line, counted in either node order and summed over two elements
    figures = extraction_table.figures(netlist([("top", "bp0", "2e-15"), ("bp0", "top", "3f")]))
    expected = 256 * UNIT / (256 * UNIT + 5e-15) - 1
    assert figures["c8_ratio_error"] == pytest.approx(expected, rel=1e-9)
    assert figures["c8_ratio_error"] < 0
    assert figures["c5_ratio_error"] == pytest.approx(32 * UNIT / (32 * UNIT + 5e-15) - 1, rel=1e-9)


def test_c4_against_the_sum_below():
    # 2 fF on C4's line and 1 fF on Cd's: C4 heavier, C5 lighter, C8 unchanged in sign
    figures = extraction_table.figures(netlist([("bp4", "top", "2f"), ("bpd", "top", "1f")]))
    assert figures["c4_ratio_error"] == pytest.approx((16 * UNIT + 2e-15) / (16 * UNIT + 1e-15) - 1,
                                                      rel=1e-9)
    assert figures["c5_ratio_error"] == pytest.approx(32 * UNIT / (32 * UNIT + 3e-15) - 1, rel=1e-9)
    assert figures["c4_ratio_error"] > 0 > figures["c5_ratio_error"]


def test_cdac4_node_figures():
    # Bridge units on x4 weigh no main capacitor, and x4's parasitics are given as its own
    figures = extraction_table.figures(netlist([("x4", "vss", "3f"), ("top", "x4", "0.5f")],
                                               bridge=16))
    assert figures["x4_to_ground"] == pytest.approx(3e-15)
    assert figures["x4_to_top"] == pytest.approx(0.5e-15)
    assert figures["c4_ratio_error"] == pytest.approx(0, abs=1e-12)


def test_ground_figures():
    figures = extraction_table.figures(netlist([("top", "vss", "55.5f"), ("vss", "bp7", "1.5e-15"),
                                                ("bp7", "bp6", "4f")]))
    assert figures["top_to_ground"] == pytest.approx(55.5e-15)
    assert figures["bp7_to_ground"] == pytest.approx(1.5e-15)
    assert figures["bp6_to_ground"] == 0
    assert figures["c7_ratio_error"] == pytest.approx(0, abs=1e-12)


def test_continuation_lines_and_suffixes():
    text = netlist().replace(".ends", "Cw9 bp8\n+ top 0.01p\n.ends")
    figures = extraction_table.figures(text)
    assert figures["bp8_to_top"] == pytest.approx(10e-15)


def test_table_prints_both_columns():
    extracted = extraction_table.figures(netlist([("bp8", "top", "10f")]))
    schematic = extraction_table.figures(netlist())
    text = extraction_table.table(extracted, schematic)
    assert "| bp8 to top (fF) | 0.00 | 10.00 |" in text
    assert "| C8 / (sum below) - 1 (%%) | 0.000 | %.3f |" % (100 * 10e-15 / (256 * UNIT)) in text


@pytest.mark.parametrize("text", [
    "",
    "* nothing\n.end\n",
    netlist().replace("l=2 w=2", "l=2"),
    netlist().replace(".ends", "Cw0 bp8 top ten\n.ends"),
    netlist().replace(".ends", "R1 bp8 top 5\n.ends"),
    netlist().replace("cap_array top", "cap_array top_plate"),
    netlist().replace(".subckt cap_array", ".subckt other"),
])
def test_garbled_input_fails(text):
    with pytest.raises(NetlistError):
        extraction_table.figures(text)


def test_missing_file_fails(tmp_path, capsys):
    assert extraction_table.main(["x", str(tmp_path / "none.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err
