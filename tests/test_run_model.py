"""Model bench figures: its output file, the draws' figures and the agreement"""

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import run_model  # noqa: E402


def sine_record(bits, offset=0.0):
    phase = 2 * numpy.pi * run_model.PERIODS * numpy.arange(run_model.SAMPLES) / run_model.SAMPLES
    levels = 2 ** bits
    codes = numpy.floor(levels / 2 * (1 + 0.89 * numpy.sin(phase)) + offset).astype(int) * (1024 // levels)
    return " ".join(str(code) for code in codes)


def write_runs(path, records, saturated=(0, 0)):
    lines = []
    for index, (record, count) in enumerate(zip(records, saturated), start=1):
        lines.append(f"draw {index} saturated {count} codes ce0820d20820 null_p 40 null_n 25 offset_mv 1.5")
        lines.append(f"codes {record}")
    path.write_text("\n".join(lines) + "\n")


def test_draws_give_the_worse_sndr_and_the_saturated_count(tmp_path):
    write_runs(tmp_path / "sine.txt", [sine_record(10), sine_record(8)], saturated=(1, 2))
    runs = run_model.read_runs(tmp_path / "sine.txt")
    figures, sndr = run_model.sine_figures(runs, 2)
    # 10 bits give about 61 dB and 8 bits about 49 dB at -1 dBFS; the worse of two is the 5th percentile
    assert sndr[0] == pytest.approx(61.0, abs=0.7)
    assert sndr[1] == pytest.approx(49.0, abs=0.7)
    assert figures["sndr_db"] == pytest.approx(sndr[1])
    assert figures["sndr_worst_db"] == pytest.approx(sndr[1])
    assert figures["saturated_searches"] == 3


def test_offset_of_the_draws_in_lsb(tmp_path):
    write_runs(tmp_path / "sine.txt", [sine_record(10, offset=3.0), sine_record(10, offset=-3.0)])
    figures, _ = run_model.sine_figures(run_model.read_runs(tmp_path / "sine.txt"), 2)
    assert figures["offset_mean_lsb"] == pytest.approx(0.0, abs=0.05)
    assert figures["offset_sigma_lsb"] == pytest.approx(3.0 * numpy.sqrt(2), abs=0.1)


def test_wrong_number_of_draws_fails(tmp_path):
    write_runs(tmp_path / "sine.txt", [sine_record(10)])
    with pytest.raises(run_model.ModelError):
        run_model.sine_figures(run_model.read_runs(tmp_path / "sine.txt"), 200)


@pytest.mark.parametrize("text", ["", "draw 1 saturated 0\ncodes 1 2\n", "codes 1 2 3\n",
                                  "draw 1 saturated x codes ce null_p 1 null_n 1 offset_mv 0\ncodes 1\n",
                                  "draw 1 saturated 0 codes ce null_p 1 null_n 1 offset_mv 0\n"])
def test_garbled_output_fails(tmp_path, text):
    (tmp_path / "sine.txt").write_text(text)
    with pytest.raises(run_model.ModelError):
        run_model.read_runs(tmp_path / "sine.txt")


def test_largest_difference_in_both_orders_and_signs():
    assert run_model.largest_difference([100, 200, 300], [100, 202, 299]) == 2
    assert run_model.largest_difference([100, 202, 299], [100, 200, 300]) == 2
    assert run_model.largest_difference([5], [5]) == 0
    with pytest.raises(run_model.ModelError):
        run_model.largest_difference([1, 2], [1, 2, 3])
    with pytest.raises(run_model.ModelError):
        run_model.largest_difference([], [])


def test_bench_extra_from_the_run_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* convert\nxmsb_p top_p c8_p sky130_fd_pr__cap_mim_m3_1 w=4.06 l=4.06\n"
                                     "xmsb_n top_n c8_n sky130_fd_pr__cap_mim_m3_1 w=4.06 l=4.06\n.end\n")
    assert run_model.bench_extra(tmp_path) == ("xmsb_n", "sky130_fd_pr__cap_mim_m3_1 w=4.06 l=4.06")


def test_bench_extra_fails_without_the_deck_or_the_capacitor(tmp_path):
    with pytest.raises(run_model.ModelError):
        run_model.bench_extra(tmp_path)
    (tmp_path / "run.sp").write_text("* convert\n.end\n")
    with pytest.raises(run_model.ModelError):
        run_model.bench_extra(tmp_path)


def test_chain_places_each_code_in_its_field():
    codes = {half: {cdac: 0 for cdac in "87654"} for half in "pn"}
    assert run_model.chain_hex(codes) == "0" * 16
    codes["p"]["8"] = 1
    assert int(run_model.chain_hex(codes), 16) == 1 << (62 - 7)
    codes["p"]["8"] = 0
    codes["n"]["4"] = 63
    assert int(run_model.chain_hex(codes), 16) == 63
    codes["n"]["4"] = 0
    codes["n"]["8"] = 127
    assert int(run_model.chain_hex(codes), 16) == 127 << 24


def test_chain_of_middle_codes():
    value = int(run_model.ALL_MIDDLE, 16)
    half = (64 << 24) | (32 << 18) | (32 << 12) | (32 << 6) | 32
    assert value == (half << 31) | half
    assert len(run_model.ALL_MIDDLE) == 16


def test_chain_refuses_a_code_too_wide():
    codes = {half: {cdac: 32 for cdac in "87654"} for half in "pn"}
    codes["n"]["7"] = 64
    with pytest.raises(run_model.ModelError):
        run_model.chain_hex(codes)
    codes["n"]["7"] = 32
    codes["p"]["8"] = 128
    with pytest.raises(run_model.ModelError):
        run_model.chain_hex(codes)
