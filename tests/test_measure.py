"""Tests of the converter measurements"""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import convert_post  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# endpoint-line INL

def test_inl_straight_line_is_zero():
    inputs = [-0.8 + 0.2 * k for k in range(8)]
    codes = [512 + 427 * x for x in inputs]
    assert measure.endpoint_inl(inputs, codes) == pytest.approx(0, abs=1e-9)


def test_inl_known_bow():
    inputs = list(range(8))
    codes = [100 + 10 * x for x in inputs]
    codes[3] += 0.8
    assert measure.endpoint_inl(inputs, codes) == pytest.approx(0.8)


def test_inl_takes_the_worst_in_either_order():
    inputs = list(range(8))
    first = [100 + 10 * x for x in inputs]
    first[2] += 0.3
    first[5] -= 0.9
    second = [100 + 10 * x for x in inputs]
    second[2] -= 0.9
    second[5] += 0.3
    assert measure.endpoint_inl(inputs, first) == pytest.approx(0.9)
    assert measure.endpoint_inl(inputs, second) == pytest.approx(0.9)


def test_inl_uses_the_end_points_not_the_listed_order():
    inputs = [3, 0, 7, 1, 2, 4, 5, 6]
    codes = [130.5, 100, 170, 110, 120, 140, 150, 160]
    assert measure.endpoint_inl(inputs, codes) == pytest.approx(0.5)


def test_inl_refuses_falling_codes():
    with pytest.raises(MeasureError):
        measure.endpoint_inl([0, 1, 2], [30, 20, 10])


@pytest.mark.parametrize("inputs, codes", [([0, 1], [0, 1]), ([0, 1, 2], [0, 1]), ([], []),
                                           ([1, 1, 1], [2, 3, 4]), ([0, 1, math.nan], [0, 1, 2])])
def test_inl_refuses_bad_input(inputs, codes):
    with pytest.raises(MeasureError):
        measure.endpoint_inl(inputs, codes)


def test_lsb_known_slope_in_any_order():
    assert measure.endpoint_lsb([-0.6, 0.6, 0.0], [256, 768, 512]) == pytest.approx(1.2 / 512)
    assert measure.endpoint_lsb([0.6, -0.6], [768, 256]) == pytest.approx(1.2 / 512)


@pytest.mark.parametrize("inputs, codes", [([0, 1], [5, 5]), ([0, 1], [9, 3]), ([0], [1]), ([0, 1], [1])])
def test_lsb_refuses_bad_input(inputs, codes):
    with pytest.raises(MeasureError):
        measure.endpoint_lsb(inputs, codes)


# residual ratio

def test_residual_known_ratio():
    assert measure.residual_ratio([0.2e-3, -0.6e-3, 0.1e-3], 2.0e-3) == pytest.approx(0.3)


def test_residual_worst_in_either_order_and_sign():
    assert measure.residual_ratio([0.5, -1.5], 1.0) == pytest.approx(1.5)
    assert measure.residual_ratio([-1.5, 0.5], 1.0) == pytest.approx(1.5)
    assert measure.residual_ratio([0.5, 1.5], -2.0) == pytest.approx(0.75)


@pytest.mark.parametrize("steps, unit", [([], 1.0), ([0.1], 0.0), ([math.nan], 1.0), ([0.1], math.inf)])
def test_residual_refuses_bad_input(steps, unit):
    with pytest.raises(MeasureError):
        measure.residual_ratio(steps, unit)


# power average

def test_power_constant_rail():
    time = [0, 1e-6, 2e-6, 3e-6]
    rail = ([1.8] * 4, [1e-6] * 4)
    assert measure.average_power(time, [rail], 0, 3e-6) == pytest.approx(1.8e-6)


def test_power_adds_rails_and_cuts_the_window():
    time = [0, 1e-6, 1e-6, 2e-6, 4e-6]
    busy = ([1.2] * 5, [2e-6, 2e-6, 0, 0, 0])
    idle = ([0.6] * 5, [1e-6] * 5)
    # 2.4 uW for the first microsecond of a two-microsecond window, plus 0.6 uW throughout
    assert measure.average_power(time, [busy, idle], 0, 2e-6) == pytest.approx(1.2e-6 + 0.6e-6)
    assert measure.average_power(time, [busy, idle], 0.5e-6, 1.5e-6) == pytest.approx(1.2e-6 + 0.6e-6)


def test_power_keeps_the_sign_of_the_current():
    time = [0, 1e-6]
    assert measure.average_power(time, [([1.8, 1.8], [-1e-6, -1e-6])], 0, 1e-6) == pytest.approx(-1.8e-6)


@pytest.mark.parametrize("start, stop", [(-1e-6, 1e-6), (0, 5e-6), (1e-6, 1e-6)])
def test_power_refuses_window_outside_run(start, stop):
    with pytest.raises(MeasureError):
        measure.average_power([0, 1e-6, 2e-6], [([1.8] * 3, [1e-6] * 3)], start, stop)


def test_power_refuses_short_rail():
    with pytest.raises(MeasureError):
        measure.average_power([0, 1e-6, 2e-6], [([1.8] * 2, [1e-6] * 2)], 0, 1e-6)


def test_power_refuses_no_rails():
    with pytest.raises(MeasureError):
        measure.average_power([0, 1e-6], [], 0, 1e-6)


# waveform helpers

def test_crossings_tell_edges_apart():
    time = [0, 1, 2, 3, 4]
    wave = [0, 1, 0, 1, 0]
    assert measure.crossings(time, wave, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, wave, 0.5, "fall") == pytest.approx([1.5, 3.5])
    with pytest.raises(MeasureError):
        measure.crossings(time, wave, 0.5, "up")


def test_value_at_interpolates_and_refuses_outside():
    assert measure.value_at([0, 2], [0, 4], 0.5) == pytest.approx(1)
    with pytest.raises(MeasureError):
        measure.value_at([0, 2], [0, 4], 3)


def test_decision_error_zero_when_every_decision_follows_the_sign():
    assert measure.decision_error([0.5e-3, -0.2e-3, 1e-3], [True, False, True]) == 0


def test_decision_error_worst_wrong_in_either_order():
    levels, decisions = [0.5e-3, -0.2e-3, 1e-3, -3e-3], [True, True, False, False]
    assert measure.decision_error(levels, decisions) == pytest.approx(1e-3)
    assert measure.decision_error(levels[::-1], decisions[::-1]) == pytest.approx(1e-3)


def test_decision_error_catches_a_swapped_sign():
    levels = [0.5e-3, -0.2e-3, 1e-3]
    assert measure.decision_error(levels, [False, True, False]) == pytest.approx(1e-3)


@pytest.mark.parametrize("levels, decisions", [
    ([], []), ([1e-3, 2e-3], [True]), ([1e-3], [1]), ([float("nan")], [True])])
def test_decision_error_refuses_bad_input(levels, decisions):
    with pytest.raises(MeasureError):
        measure.decision_error(levels, decisions)


def test_bits_to_code_msb_first():
    assert measure.bits_to_code([1.8, 0, 0, 1.8], 0.9) == 9
    assert measure.bits_to_code([0, 1.8, 1.8, 0], 0.9) == 6


# logs and tables

@pytest.mark.parametrize("text", ["Warning: singular matrix:  check node x.xarr.x8\n",
                                  "Note: Transient op finished successfully\n",
                                  "Warning: gmin stepping failed\n", ""])
def test_log_faults_fail(text):
    with pytest.raises(MeasureError):
        measure.check_log(text)


def test_clean_log_passes():
    measure.check_log("Initial Transient Solution\nNo. of Data Rows : 4000\n")


def test_table_reads_columns(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" time a b\n 0 1 2\n 1e-6 3 4\n 2e-6 5 6\n")
    table = measure.read_table(path)
    assert table["b"] == [2, 4, 6]


@pytest.mark.parametrize("text", [" time a\n 0 1\n 1 2 3\n 2 3\n", " time a\n 0 x\n 1 2\n 2 3\n",
                                  " time a\n", " time a\n 2 1\n 1 2\n 3 3\n"])
def test_table_refuses_garbled_file(tmp_path, text):
    path = tmp_path / "t.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_table_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.dat")


# the whole post-processing on a synthetic run

PERIOD = 1e-6


def synthetic_run(folder, replay_steps, codes, log="Initial Transient Solution\n", drop=None, disturb=None,
                  wrong=None, swing=None):
    """A convert.dat with known replays, codes and power; one row every tenth of a period.

    The comparator fires at every rising clock edge and decides on the sign of topd just before it,
    except in the cycle of wrong=(cycle, level), where it decides against a topd of level. The eight
    conversions are followed by a ninth at -1.19 V, which gives code 4. swing=(cycle, topp, topn) sets
    the top plates through one cycle.
    """
    codes = list(codes) + [4]
    rows, names = [], ["time", "clk", "pre", "caldone", "tmode", "valid", "vd", "topd", "topp", "topn",
                       "cmpclk", "compp",
                       "vdd", "ivdd", "ivdc", "vref", "ivref", "vcm", "ivcm", *[f"d{b}" for b in range(9, -1, -1)]]
    before = 0.0                                        # topd just before this cycle's edge
    releases = [10 + 2 * k for k in range(5)]           # replay releases at these cycles
    done, mode_end = 21, 30
    strobes = [40 + 14 * k for k in range(9)]           # valid rises here; sampling 10 cycles before
    inputs = [-0.9 + 0.25 * k for k in range(8)] + [-1.19]
    steps = 10 * (strobes[-1] + 5)
    for step in range(steps + 1):
        t = step * PERIOD / 10
        cycle, phase = divmod(step, 10)
        pre = 1.8 if any(cycle == r - 1 for r in releases) else 0.0
        for index, strobe in enumerate(strobes):
            if strobe - 13 <= cycle < strobe - 10:
                pre = 1.8
        topd = 0.0
        for release, move in zip(releases, replay_steps):
            if cycle == release and phase >= 5:
                topd = move
        if wrong and ((cycle == wrong[0] - 1 and phase >= 5) or (cycle == wrong[0] and phase == 0)):
            topd = wrong[1]
        if phase == 0:
            decided = before > 0
            if wrong and cycle == wrong[0]:
                decided = not decided
        if phase == 9:
            before = topd
        conversion = max([k for k, s in enumerate(strobes) if s - 17 <= cycle] or [0])
        vd = inputs[conversion] if cycle >= strobes[0] - 17 else 0.0
        if disturb and cycle == strobes[0] - disturb[0] and phase == 0:
            vd += disturb[1]
        valid = 1.8 if cycle in strobes else 0.0
        finished = max([k for k, s in enumerate(strobes) if s <= cycle] or [0])
        code = codes[finished] if cycle >= strobes[0] else 0
        bits = [1.8 * ((code >> b) & 1) for b in range(9, -1, -1)]
        ivdd = 2e-6 if cycle >= strobes[0] - 16 else 50e-6
        topp, topn = 0.6 + topd / 2, 0.6 - topd / 2
        if swing and cycle == swing[0]:
            topp, topn = swing[1], swing[2]
        row = [t, 1.8 * (phase < 5), pre, 1.8 * (cycle >= done), 1.8 * (25 <= cycle < mode_end), valid,
               vd, topd, topp, topn, 1.8 * (phase < 5), 1.8 * decided, 1.8, ivdd, 0.5e-6, 1.2, 1e-6, 0.6, 0.0, *bits]
        rows.append(row)
    if drop:
        index = names.index(drop)
        names.pop(index)
        rows = [row[:index] + row[index + 1:] for row in rows]
    text = [" ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (folder / "convert.dat").write_text("\n".join(text) + "\n")
    (folder / "run.log").write_text(log)
    return inputs


def test_post_reads_known_run(tmp_path):
    codes = [128, 235, 342, 450, 556, 663, 770, 877]
    synthetic_run(tmp_path, [0.4e-3, -0.9e-3, 0.1e-3, 0.2e-3, 2.0e-3], codes)
    found = convert_post.figures(tmp_path)
    assert found["residual_lsb"] == pytest.approx(0.45, rel=1e-3)
    assert found["residual_c7_lsb"] == pytest.approx(-0.45, rel=1e-3)
    assert [found[f"code{k}"] for k in range(1, 10)] == codes + [4]
    assert found["step_mv"] == pytest.approx(1e3 * (-1.19 - 0.85), rel=1e-6)
    assert found["top_rail_margin_mv"] == pytest.approx(600, abs=1e-6)
    assert found["power_uw"] == pytest.approx(1.8 * 2 + 1.8 * 0.5 + 1.2 * 1, rel=1e-3)
    assert found["power_switches_uw"] == pytest.approx(1.8 * 2, rel=1e-3)
    assert found["power_comparator_uw"] == pytest.approx(1.8 * 0.5, rel=1e-3)
    assert found["power_vref_uw"] == pytest.approx(1.2 * 1, rel=1e-3)
    assert found["power_vcm_uw"] == pytest.approx(0.0, abs=1e-9)
    line = [128 + (877 - 128) * k / 7 for k in range(8)]
    assert found["inl_lsb"] == pytest.approx(max(abs(c - l) for c, l in zip(codes, line)), rel=1e-6)
    assert found["lsb_mv"] == pytest.approx(1e3 * 0.25 * 7 / (877 - 128), rel=1e-6)
    assert found["decision_error_mv"] == 0
    assert found["decisions"] > 100


@pytest.mark.parametrize("level", [0.8e-3, -0.8e-3])
def test_post_finds_a_wrong_decision_of_either_sign(tmp_path, level):
    synthetic_run(tmp_path, [0.4e-3, -0.9e-3, 0.1e-3, 0.2e-3, 2.0e-3], list(range(100, 900, 100)),
                  wrong=(5, level))
    found = convert_post.figures(tmp_path)
    assert found["decision_error_mv"] == pytest.approx(0.8, rel=1e-6)


def test_post_fails_when_the_comparator_never_fires(tmp_path):
    synthetic_run(tmp_path, [0, 0, 0, 0, 2e-3], list(range(100, 900, 100)))
    table = (tmp_path / "convert.dat").read_text().split("\n")
    column = table[0].split().index("cmpclk")
    rows = [row.split() for row in table[1:] if row.strip()]
    for row in rows:
        row[column] = "0"
    (tmp_path / "convert.dat").write_text("\n".join([table[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError):
        convert_post.figures(tmp_path)


def test_post_fails_without_the_comparator_output(tmp_path):
    synthetic_run(tmp_path, [0, 0, 0, 0, 2e-3], list(range(100, 900, 100)), drop="compp")
    with pytest.raises(MeasureError):
        convert_post.figures(tmp_path)


def test_post_fails_on_transient_op(tmp_path):
    synthetic_run(tmp_path, [0, 0, 0, 0, 2e-3], list(range(100, 900, 100)), log="Transient op finished\n")
    with pytest.raises(MeasureError):
        convert_post.figures(tmp_path)


def test_post_fails_on_missing_column(tmp_path):
    synthetic_run(tmp_path, [0, 0, 0, 0, 2e-3], list(range(100, 900, 100)), drop="ivref")
    with pytest.raises(MeasureError):
        convert_post.figures(tmp_path)


def test_post_fails_without_log(tmp_path):
    synthetic_run(tmp_path, [0, 0, 0, 0, 2e-3], list(range(100, 900, 100)))
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError):
        convert_post.figures(tmp_path)


def test_post_ignores_a_glitch_at_the_sampling_instant(tmp_path):
    codes = [128, 235, 342, 450, 556, 663, 770, 877]
    synthetic_run(tmp_path, [0, 0, 0, 0, 2e-3], codes, disturb=(10, 5e-3))
    found = convert_post.figures(tmp_path)
    assert [found[f"code{k}"] for k in range(1, 9)] == codes


def test_post_fails_when_the_input_moves_before_sampling(tmp_path):
    synthetic_run(tmp_path, [0, 0, 0, 0, 2e-3], list(range(100, 900, 100)), disturb=(11, 5e-3))
    with pytest.raises(MeasureError):
        convert_post.figures(tmp_path)


@pytest.mark.parametrize("topp, topn, margin", [(1.75, 0.6, 50), (0.6, 1.75, 50), (0.03, 1.2, 30),
                                                (1.2, -0.02, -20), (1.9, 0.6, -100)])
def test_post_takes_the_top_plate_nearest_a_rail(tmp_path, topp, topn, margin):
    synthetic_run(tmp_path, [0, 0, 0, 0, 2e-3], list(range(100, 900, 100)), swing=(130, topp, topn))
    found = convert_post.figures(tmp_path)
    assert found["top_rail_margin_mv"] == pytest.approx(margin, abs=1e-6)


def test_post_ignores_top_plates_before_the_conversions(tmp_path):
    synthetic_run(tmp_path, [0, 0, 0, 0, 2e-3], list(range(100, 900, 100)), swing=(12, 1.9, -0.5))
    found = convert_post.figures(tmp_path)
    assert found["top_rail_margin_mv"] > 500


def test_post_fails_without_a_top_plate(tmp_path):
    synthetic_run(tmp_path, [0, 0, 0, 0, 2e-3], list(range(100, 900, 100)), drop="topn")
    with pytest.raises(MeasureError):
        convert_post.figures(tmp_path)


def test_rail_margin_known_values_in_either_order():
    time = [0.0, 1.0, 2.0, 3.0]
    rail = [1.8] * 4
    near_ground, near_rail = [0.6, 0.1, 0.6, 0.6], [0.6, 0.6, 1.6, 0.6]
    assert measure.rail_margin(time, [near_ground, near_rail], rail, 0.0, 3.0) == pytest.approx(0.1)
    assert measure.rail_margin(time, [near_rail, near_ground], rail, 0.0, 3.0) == pytest.approx(0.1)
    assert measure.rail_margin(time, [near_rail], rail, 0.0, 3.0) == pytest.approx(0.2)
    assert measure.rail_margin(time, [[0.6, -0.3, 0.6, 0.6]], rail, 0.0, 3.0) == pytest.approx(-0.3)
    assert measure.rail_margin(time, [near_ground], rail, 1.5, 3.0) == pytest.approx(0.6)


@pytest.mark.parametrize("waveforms, start, stop", [([], 0.0, 3.0), ([[0.6, 0.6]], 0.0, 3.0),
                                                    ([[0.6, float("nan"), 0.6, 0.6]], 0.0, 3.0),
                                                    ([[0.6] * 4], 2.0, 5.0), ([[0.6] * 4], 1.2, 1.4)])
def test_rail_margin_refuses_bad_input(waveforms, start, stop):
    with pytest.raises(MeasureError):
        measure.rail_margin([0.0, 1.0, 2.0, 3.0], waveforms, [1.8] * 4, start, stop)


# serial read of the code chain

def chain_run(pattern, bits=48, edges_inside=None):
    """Clock of period 1, mode high from 2.6 to 2.6 + bits, data bit k held from edge 3 + k."""
    edges_inside = bits if edges_inside is None else edges_inside
    time, clock, mode, data = [], [], [], []
    for step in range(10 * (bits + 6)):
        t = step / 10
        cycle, phase = divmod(step, 10)
        time.append(t)
        clock.append(1.8 * (phase < 5))
        mode.append(1.8 * (2.6 <= t < 2.6 + edges_inside))
        index = cycle - 3
        bit = (pattern >> (bits - 1 - index)) & 1 if 0 <= index < bits else 0
        data.append(1.8 * bit)
    return time, clock, mode, data


def test_shifted_out_reads_msb_first():
    pattern = 0xCE0820D20820
    assert measure.shifted_out(*chain_run(pattern), 0.9) == pattern
    assert measure.shifted_out(*chain_run(0x000000000001), 0.9) == 1
    assert measure.shifted_out(*chain_run(0x800000000000), 0.9) == 0x800000000000


def test_shifted_out_refuses_a_short_shift():
    with pytest.raises(MeasureError):
        measure.shifted_out(*chain_run(0x123, edges_inside=47), 0.9)


def test_shifted_out_refuses_a_mode_line_that_never_falls():
    time, clock, mode, data = chain_run(0x123)
    mode = [1.8 if t > 2.6 else 0.0 for t in time]
    with pytest.raises(MeasureError):
        measure.shifted_out(time, clock, mode, data, 0.9)
