"""Tests of the model parameter extraction"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import params  # noqa: E402
from params import ParamsError  # noqa: E402

UNIT_FF = 9.245
NOMINAL_MAIN = [256, 128, 64, 32, 16, 8, 4, 2, 1, 1]
NOMINAL_BITS = [32, 16, 8, 4, 2, 1]
NOMINAL_BITS_8 = [64, 32, 16, 8, 4, 2, 1]


def nominal_bits():
    return {cdac: NOMINAL_BITS_8 if cdac == "8" else NOMINAL_BITS for cdac in params.CDACS}


def half_steps(half, main=NOMINAL_MAIN, bits=None, term=1.0, alpha=0.2, gain=1.7e-3,
               vref=1.2, vcm=0.6):
    """Top-plate steps of one half's lines for given weights, in the controller's swings."""
    bits = bits or nominal_bits()
    cdac_unit = alpha * sum(main[:9]) / 511 * gain
    steps = {}
    for line in params.step_lines(half):
        move = params.swing(line.swing, vref, vcm)
        if line.group == "main":
            weight = main[params.MAIN_LINES.index(line.key)] * gain
        elif line.group == "cdac":
            cdac, bit = line.key
            weight = bits[cdac][params.cdac_bits(cdac).index(bit)] * cdac_unit
        else:
            weight = term * cdac_unit
        steps[line.port] = weight * move
    return steps


# log check

def test_clean_log_passes():
    params.check_log("Circuit: * deck\nNo. of Data Rows : 120\nnoise_mv = 0.12\n")


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node xcore.top_p",
    "Starting Transient op",
    " meas tran tint trig v(ck) val=0.9 rise=1 targ v(xdut.setp) val=0.4 rise=1 failed!",
    "Error: measure  tx  when(WHEN) : out of interval",
    "Warning from checkvalid: vector tint is not available or has zero length.",
    "Timestep too small; time = 1e-07",
    "Error on line 12 : unknown subckt: xu0 a b nosuch",
])
def test_log_faults_raise(line):
    with pytest.raises(ParamsError):
        params.check_log(f"Circuit: * deck\n{line}\nnoise_mv = 0.12\n")


@pytest.mark.parametrize("text", ["", "  \n\n"])
def test_empty_log_raises(text):
    with pytest.raises(ParamsError):
        params.check_log(text)


def test_printed_values_take_the_last():
    text = "cap0 = 1e-15\ncap1 = 2.5e-15\ncap0 = 3e-15\n"
    assert params.printed_values(text, ["cap0", "cap1"]) == {"cap0": 3e-15, "cap1": 2.5e-15}


@pytest.mark.parametrize("text", ["cap1 = 1e-15\n", "cap0 = nan\n", "cap0 = 1.2.3\n",
                                  "cap0 = inf\n", "cap0 =\n"])
def test_printed_values_refuse_missing_or_garbled(text):
    with pytest.raises(ParamsError):
        params.printed_values(text, ["cap0"])


def test_read_table(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    table = params.read_table(path)
    assert list(table) == ["time", "v(a)"]
    assert params.value_at(table["time"], table["v(a)"], 1.5e-9) == pytest.approx(2.5)


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1 2 3\n 2 3\n",
                                  " time v(a)\n 0 1\n 1 x\n 2 3\n",
                                  " time v(a)\n 0 1\n 2 2\n 1 3\n",
                                  " time v(a)\n 0 1\n 1 nan\n 2 3\n"])
def test_read_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "t.dat"
    path.write_text(text)
    with pytest.raises(ParamsError):
        params.read_table(path)


def test_read_table_refuses_missing_file(tmp_path):
    with pytest.raises(ParamsError):
        params.read_table(tmp_path / "none.dat")


def test_value_outside_the_run_raises():
    with pytest.raises(ParamsError):
        params.value_at([0, 1e-9], [0, 1], 2e-9)


# spreads

def test_spread_known_sample():
    mean, sigma, count = params.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert count == 4


def test_unit_spread_in_femtofarads_and_relative():
    farads = [9.2e-15, 9.3e-15, 9.25e-15, 9.15e-15, 9.35e-15]
    unit_ff, sigma, count = params.unit_spread(farads)
    assert unit_ff == pytest.approx(9.25)
    assert sigma == pytest.approx(np.std(farads, ddof=1) / 9.25e-15)
    assert count == 5


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [[1.0, 2.0]]])
def test_spread_refuses_bad_input(values):
    with pytest.raises(ParamsError):
        params.spread(values)


def test_unit_spread_refuses_negative_mean():
    with pytest.raises(ParamsError):
        params.unit_spread([-1e-15, -2e-15])


# offset from a decision record

def test_decisions_follow_comp_p():
    record = params.decisions([0.0, 1.8, 1.8], [1.8, 0.0, 0.0], 0.9)
    assert list(record) == [0, 1, 1]


@pytest.mark.parametrize("high, low", [([1.8, 1.8], [1.8, 0.0]), ([0.0, 0.1], [0.2, 1.8]),
                                       ([0.0], [1.8, 0.0]), ([math.nan], [1.8]), ([], [])])
def test_decisions_refuse_outputs_that_agree(high, low):
    with pytest.raises(ParamsError):
        params.decisions(high, low, 0.9)


def test_flip_span_of_a_single_flip_is_midway():
    inputs = np.arange(-3, 4) * 0.5e-3
    assert params.flip_span(inputs, [0, 0, 0, 0, 1, 1, 1]) == pytest.approx((0.25e-3, 0.0))
    assert params.flip_span(inputs, [0, 1, 1, 1, 1, 1, 1]) == pytest.approx((-1.25e-3, 0.0))


def test_flip_span_centres_an_alternating_band():
    # Decisions alternate from the 5th reading to the 8th: the band runs from midway before
    # the first 1 (0.25 mV) to midway after the last 0 (2.25 mV).
    inputs = np.arange(-3, 8) * 0.5e-3
    centre, width = params.flip_span(inputs, [0, 0, 0, 0, 1, 0, 1, 0, 1, 1, 1])
    assert centre == pytest.approx(1.25e-3)
    assert width == pytest.approx(2.0e-3)


def test_flip_span_of_a_band_below_zero():
    inputs = np.arange(-3, 8) * 0.5e-3
    centre, width = params.flip_span(inputs, [0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1])
    assert centre == pytest.approx(-0.75e-3)
    assert width == pytest.approx(1.0e-3)


@pytest.mark.parametrize("record", [[0] * 7, [1] * 7, [1, 1, 1, 0, 0, 0, 0],
                                    [0, 1, 0, 1, 0, 1, 1], [0, 0, 2, 1, 1, 1, 1], [0, 1]])
def test_flip_span_refuses_bad_records(record):
    # The fourth record alternates over 2.5 of the ramp's 3 mV, more than half of it.
    with pytest.raises(ParamsError):
        params.flip_span(np.arange(-3, 4) * 0.5e-3, record)


def test_flip_span_refuses_falling_inputs():
    with pytest.raises(ParamsError):
        params.flip_span([2e-3, 1e-3, 0.0], [0, 1, 1])


def write_systematic(folder, flip_mv, rows=None, band_mv=0.0):
    inputs = params.systematic_inputs()
    time = np.arange(len(inputs) + 1) * params.PERIOD_NS * 1e-9
    ones = inputs >= flip_mv * 1e-3
    band = np.abs(inputs - flip_mv * 1e-3) < band_mv * 1e-3 / 2
    ones = np.where(band, np.arange(len(inputs)) % 2 == 1, ones)
    high = np.r_[0.0, np.where(ones, 1.8, 0.0)]
    lines = ["time v(dp0) v(dn0)"]
    lines += [f"{t:.9e} {h:.4f} {1.8 - h:.4f}" for t, h in zip(time, high)][:rows]
    (folder / "offset_systematic.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("flip_mv", [0.31, -0.47])
def test_systematic_offset_known_flip(tmp_path, flip_mv):
    # The ramp steps by 0.02 mV, and the flip is read midway between two steps.
    write_systematic(tmp_path, flip_mv)
    found, memory = params.systematic_offset(tmp_path, 0.9)
    assert found == pytest.approx(flip_mv, abs=0.011)
    assert np.sign(found) == np.sign(flip_mv)
    assert memory == 0.0


@pytest.mark.parametrize("flip_mv", [0.31, -0.47])
def test_systematic_offset_of_a_comparator_with_memory(tmp_path, flip_mv):
    # Decisions alternate over a band 0.15 mV wide about the threshold; each edge of the band
    # is read to one ramp step of 0.02 mV.
    write_systematic(tmp_path, flip_mv, band_mv=0.15)
    found, memory = params.systematic_offset(tmp_path, 0.9)
    assert found == pytest.approx(flip_mv, abs=0.021)
    assert memory == pytest.approx(0.15, abs=0.041)


def test_systematic_offset_beyond_the_ramp_raises(tmp_path):
    write_systematic(tmp_path, 1.5)
    with pytest.raises(ParamsError):
        params.systematic_offset(tmp_path, 0.9)


def test_systematic_offset_refuses_missing_or_short_runs(tmp_path):
    with pytest.raises(ParamsError):
        params.systematic_offset(tmp_path, 0.9)
    write_systematic(tmp_path, 0.2, rows=40)
    with pytest.raises(ParamsError):
        params.systematic_offset(tmp_path, 0.9)


# weights from steps

def test_main_weights_scale_to_511():
    gains = [2 * weight for weight in NOMINAL_MAIN]
    gains[0] *= 1.01
    weights = params.main_weights(gains)
    total = 2 * (sum(NOMINAL_MAIN[:9]) + 0.01 * 256)
    assert sum(weights[:9]) == pytest.approx(511)
    assert weights[0] == pytest.approx(511 * 2 * 256 * 1.01 / total)
    assert weights[-1] == pytest.approx(511 * 2 / total)


@pytest.mark.parametrize("cdac, bits", [("7", [16, 32, 8, 4, 2, 1]), ("8", [64, 16, 32, 8, 4, 2, 1])])
def test_cdac_weights_show_swapped_bits(cdac, bits):
    weights, term = params.cdac_weights([0.5 * bit for bit in bits], 0.5, cdac)
    assert weights == pytest.approx(bits)
    assert term == pytest.approx(1)


def test_cdac_weights_refuse_the_wrong_bit_count():
    with pytest.raises(ParamsError):
        params.cdac_weights([1.0] * 6, 0.5, "8")
    with pytest.raises(ParamsError):
        params.cdac_weights([1.0] * 7, 0.5, "4")


@pytest.mark.parametrize("gains", [[1, 2, 3], [0] * 10, [math.nan] + [1] * 9])
def test_main_weights_refuse_bad_input(gains):
    with pytest.raises(ParamsError):
        params.main_weights(gains)


def test_bridge_coupling_and_parasitic():
    main = [weight * 1e-3 for weight in NOMINAL_MAIN]
    bits = [bit * 0.2e-3 for bit in NOMINAL_BITS]
    alpha = params.bridge_coupling(bits, main, "7")
    assert alpha == pytest.approx(0.2)
    # alpha = 16 Cu / (64 Cu + 16 Cu + Cpx) = 0.2 puts 0 fF on the node
    assert params.cdac_parasitic_ff(0.2, UNIT_FF, "7") == pytest.approx(0, abs=1e-9)
    assert params.cdac_parasitic_ff(16 / (80 + 10 / UNIT_FF), UNIT_FF, "4") == pytest.approx(10)


def test_bridge_coupling_and_parasitic_of_cdac8():
    main = [weight * 1e-3 for weight in NOMINAL_MAIN]
    bits = [bit * 0.2e-3 for bit in NOMINAL_BITS_8]
    assert params.bridge_coupling(bits, main, "8") == pytest.approx(0.2)
    # alpha = 32 Cu / (128 Cu + 32 Cu + Cpx): the doubled bridge keeps the step
    assert params.cdac_parasitic_ff(0.2, UNIT_FF, "8") == pytest.approx(0, abs=1e-9)
    assert params.cdac_parasitic_ff(32 / (160 + 10 / UNIT_FF), UNIT_FF, "8") == pytest.approx(10)
    # the same coupling on a 16-unit bridge means half the parasitic
    assert params.cdac_parasitic_ff(32 / (160 + 10 / UNIT_FF), UNIT_FF, "7") == pytest.approx(5)


def test_top_parasitic_round_trip():
    top_ff = 120.0
    bridges = {cdac: params.BRIDGE_UNITS[cdac] * UNIT_FF for cdac in params.CDACS}
    extras = dict(zip(params.CDACS, (5.0, 5.0, 10.0, 12.0, 7.0)))
    alphas = {cdac: bridges[cdac] / (bridges[cdac] * 5 + extras[cdac]) for cdac in params.CDACS}
    total = 512 * UNIT_FF + sum(bridges.values()) + top_ff
    effective = total - sum(bridges[cdac] * alpha for cdac, alpha in alphas.items())
    gain = UNIT_FF / effective
    assert params.top_parasitic_ff(gain, alphas, UNIT_FF) == pytest.approx(top_ff)
    assert params.top_parasitic_ff(gain / 2, alphas, UNIT_FF) > top_ff + 4000


@pytest.mark.parametrize("gain, alphas", [(0, {"8": 0.2}), (-1e-3, {"8": 0.2}), (1e-3, {}),
                                          (1e-3, {"8": 0.2, "7": math.nan}), (math.inf, {"8": 0.2})])
def test_top_parasitic_refuses_bad_input(gain, alphas):
    with pytest.raises(ParamsError):
        params.top_parasitic_ff(gain, alphas, UNIT_FF)


def test_half_parameters_nominal():
    result = params.half_parameters("p", half_steps("p"), 1.2, 0.6, UNIT_FF)
    for line, weight in zip(params.MAIN_LINES, NOMINAL_MAIN):
        assert result[f"w_p_{line}"] == pytest.approx(weight)
    for cdac, bits in nominal_bits().items():
        for bit, weight in zip(params.cdac_bits(cdac), bits):
            assert result[f"c_p_{cdac}_{bit}"] == pytest.approx(weight)
        assert result[f"c_p_{cdac}_t"] == pytest.approx(1)
        assert result[f"alpha_p_{cdac}"] == pytest.approx(0.2)


def test_half_parameters_show_cdac8_bits_4_and_5_swapped():
    bits = nominal_bits()
    bits["8"] = [64, 16, 32, 8, 4, 2, 1]
    result = params.half_parameters("n", half_steps("n", bits=bits), 1.2, 0.6, UNIT_FF)
    assert result["c_n_8_5"] == pytest.approx(16)
    assert result["c_n_8_4"] == pytest.approx(32)
    assert result["c_n_7_5"] == pytest.approx(32)


def test_half_parameters_account_for_the_terminating_swing():
    # A terminating unit of 1 moves half as far as a bit, so its raw step is half a bit 0's.
    steps = half_steps("p", term=1.0)
    assert steps["ctu_p4"] == pytest.approx(steps["cd_p24"] / 2)
    result = params.half_parameters("p", half_steps("p", term=1.25), 1.2, 0.6, UNIT_FF)
    assert result["c_p_8_t"] == pytest.approx(1.25)


def test_half_parameters_follow_the_top_bit_sign():
    # The top bit idles at Vref (code 64 or 32), so its step is negative, yet its weight is positive.
    steps = half_steps("p")
    assert steps["cd_p30"] < 0 < steps["cd_p29"]
    assert steps["cd_p23"] < 0 < steps["cd_p22"]
    result = params.half_parameters("p", steps, 1.2, 0.6, UNIT_FF)
    assert result["c_p_8_6"] == pytest.approx(64)
    assert result["c_p_7_5"] == pytest.approx(32)
    for port in ("cd_p30", "cd_p24", "cd_p5"):
        flipped = dict(steps, **{port: -steps[port]})
        with pytest.raises(ParamsError):
            params.check_bounds(params.half_parameters("p", flipped, 1.2, 0.6, UNIT_FF), True)


def test_half_parameters_refuse_a_missing_line():
    steps = half_steps("p")
    del steps["ctu_p0"]
    with pytest.raises(ParamsError):
        params.half_parameters("p", steps, 1.2, 0.6, UNIT_FF)


def test_top_parasitic_from_steps():
    top_ff = 100.0
    bridges = sum(params.BRIDGE_UNITS.values()) * UNIT_FF
    alpha = 0.2
    effective = 512 * UNIT_FF + bridges + top_ff - bridges * alpha
    result = params.half_parameters("p", half_steps("p", alpha=alpha, gain=UNIT_FF / effective),
                                    1.2, 0.6, UNIT_FF)
    assert result["top_p_ff"] == pytest.approx(top_ff)
    assert result["xpar_p_8_ff"] == pytest.approx(0, abs=1e-9)
    assert result["xpar_p_4_ff"] == pytest.approx(0, abs=1e-9)


def test_line_steps_take_off_the_drift():
    schedule = params.step_schedule()
    slot = params.SLOT_NS * 1e-9
    before = params.BEFORE_NS * 1e-9
    after = params.AFTER_NS * 1e-9
    expected = half_steps("p")
    drift = {"p": 20e-6, "n": -5e-6}
    time = []
    plates = {"p": [], "n": []}
    level = {"p": 0.6, "n": 0.6}
    for index, line in enumerate(schedule):
        start = index * slot
        time += [start, start + before, start + before + 1e-9, start + after]
        for half in params.HALVES:
            step = expected[line.port] if line and line.half == half else 0.0
            plates[half] += [0.6, level[half], level[half] + step, level[half] + step
                             + drift[half]]
    steps, found = params.line_steps(time, plates, schedule)
    assert found["p"] == pytest.approx(20e-6)
    assert found["n"] == pytest.approx(-5e-6)
    for port, step in expected.items():
        assert steps[port] == pytest.approx(step, abs=1e-12)


def test_schedule_moves_the_measured_half_alone():
    ports = [line.port for line in params.step_schedule() if line]
    assert len(ports) == len(params.step_lines("p")) and all("_p" in port for port in ports)


def test_mirrored_steps_give_the_other_half_the_same_steps():
    steps = {line.port: 1e-4 * (index + 1) for index, line in enumerate(params.step_lines("p"))}
    result = params.mirrored_steps(steps)
    assert result["up_n9"] == steps["up_p9"] and result["cd_n0"] == steps["cd_p0"]
    assert result["ctu_n0"] == steps["ctu_p0"] != steps["ctu_p4"]
    assert len(result) == 2 * len(steps)


def test_mirrored_steps_refuse_a_missing_line():
    steps = {line.port: 1e-4 for line in params.step_lines("p")}
    del steps["cd_p5"]
    with pytest.raises(params.ParamsError):
        params.mirrored_steps(steps)


def test_line_steps_refuse_a_schedule_without_a_quiet_slot():
    schedule = [line for line in params.step_schedule() if line]
    time = [0, len(schedule) * params.SLOT_NS * 1e-9]
    with pytest.raises(ParamsError):
        params.line_steps(time, {"p": [0.6, 0.6], "n": [0.6, 0.6]}, schedule)


def test_step_lines_map_the_controller_bits():
    lines = {line.port: line for line in params.step_lines("p")}
    assert lines["up_p9"].key == "8" and lines["up_p0"].key == "d"
    assert lines["cd_p30"].key == ("8", 6) and lines["cd_p30"].idle == 0
    assert lines["cd_p29"].key == ("8", 5) and lines["cd_p29"].idle == 1
    assert lines["cd_p24"].key == ("8", 0) and lines["cd_p24"].idle == 1
    assert lines["cd_p23"].key == ("7", 5) and lines["cd_p23"].idle == 0
    assert lines["cd_p0"].key == ("4", 0)
    assert lines["ctu_p4"].key == "8" and lines["ctu_p0"].key == "4"
    assert len(lines) == 46


# bounds

def good_parameters():
    result = {"unit_sigma": 0.002, "offset_sigma_mv": 2.0}
    result.update(params.half_parameters("p", half_steps("p"), 1.2, 0.6, UNIT_FF))
    return result


def test_bounds_pass_a_nominal_set():
    params.check_bounds(good_parameters(), nominal=False)


@pytest.mark.parametrize("name, value", [("w_p_3", -0.1), ("c_p_6_2", -0.01), ("alpha_p_7", 0.6),
                                         ("alpha_p_5", 0.04), ("top_p_ff", math.nan),
                                         ("unit_sigma", 0.0), ("offset_sigma_mv", 0.0)])
def test_bounds_catch_gross_faults(name, value):
    result = good_parameters()
    result[name] = value
    with pytest.raises(ParamsError):
        params.check_bounds(result, nominal=False)


def test_bounds_allow_zero_spread_in_nominal_mode():
    result = good_parameters()
    result.update(unit_sigma=0.0, offset_sigma_mv=0.0)
    params.check_bounds(result, nominal=True)


# decks

def test_fill_requires_every_field():
    assert params.fill("a @X@ b", X=1) == "a 1 b"
    with pytest.raises(ParamsError):
        params.fill("a @X@ @Y@", X=1)
    with pytest.raises(ParamsError):
        params.fill("a @X@", X=1, Y=2)


HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models.spice
.option seed=1 reltol=1e-5 chgtol=1e-15
.temp 27
"""


def test_mismatch_header_switches_on_and_seeds():
    text = params.mismatch_header(HEADER, 77)
    assert ".param MC_MM_SWITCH=1" in text
    assert "MC_MM_SWITCH=0" not in text
    assert ".param MC_PR_SWITCH=0" in text
    assert ".option reltol=1e-5 chgtol=1e-15" in text
    assert text.count("seed=") == 1 and ".option seed=77" in text
    assert text.index(".option seed=77") < text.index(".include")


@pytest.mark.parametrize("text", [HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
                                  HEADER + ".param MC_MM_SWITCH=0\n"])
def test_mismatch_header_refuses_an_unknown_header(text):
    with pytest.raises(ParamsError):
        params.mismatch_header(text, 1)


BENCH = """* comparator input-referred noise estimate
.include ../cells/comparator.spice
.param vdd=1.8 vref=1.2 vcm=0.6
Xdut inp inn ck outp outn vddc 0 comparator
.control
tran 0.2n 800n
.endc
.end
"""


def test_noise_deck_drops_the_cell_and_restates_the_corner():
    deck = params.noise_deck(BENCH, [".include /run/header.spice"], ".param vdd=1.62")
    lines = deck.split("\n")
    assert lines[0] == "* comparator input-referred noise estimate"
    assert lines[1] == ".include /run/header.spice"
    assert "comparator.spice" not in deck
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert lines.index(".param vdd=1.62") > lines.index(".param vdd=1.8 vref=1.2 vcm=0.6")
    assert lines.index(".param vdd=1.62") < lines.index(".end")


@pytest.mark.parametrize("bench", [BENCH.replace(".include ../cells/comparator.spice\n", ""),
                                   BENCH.replace(".end\n", ""), BENCH.replace(".control\n", "")])
def test_noise_deck_refuses_a_changed_bench(bench):
    with pytest.raises(ParamsError):
        params.noise_deck(bench, [], "")


def test_kit_subcircuits_copy_only_the_named():
    library = (".subckt cell_a A Y\nX0 A Y n\n.ends\n\n.subckt cell_b A Y\nX0 Y A n\n.ends\n")
    text = params.kit_subcircuits(library, ["cell_b"])
    assert ".subckt cell_b A Y" in text and "cell_a" not in text
    with pytest.raises(ParamsError):
        params.kit_subcircuits(library, ["cell_c"])


# offset search

def test_search_steps_halve_from_8_mv():
    assert params.search_steps_mv() == pytest.approx([8, 4, 2, 1, 0.5, 0.25, 0.125, 0.0625])


def test_search_trials_step_down_after_a_1_and_up_after_a_0():
    trials, estimate = params.search_trials([1, 0, 0, 0, 0, 0, 0, 1])
    assert trials == pytest.approx(np.array([0, -8, -4, -2, -1, -0.5, -0.25, -0.125]) * 1e-3)
    assert estimate == pytest.approx(-0.1875e-3)
    trials, estimate = params.search_trials([0, 1, 1, 1, 1, 1, 1, 0])
    assert trials == pytest.approx(np.array([0, 8, 4, 2, 1, 0.5, 0.25, 0.125]) * 1e-3)
    assert estimate == pytest.approx(0.1875e-3)


@pytest.mark.parametrize("record", [[0] * 7, [0] * 9, [0, 1, 2, 0, 1, 0, 1, 0], []])
def test_search_trials_refuse_a_bad_record(record):
    with pytest.raises(ParamsError):
        params.search_trials(record)


def search_table(thresholds_mv, vdd=1.8, garble=None):
    """Table of a search deck's readings for comparators with the given thresholds.

    Rows are at every period's end, as linearize writes them; the flush period decides 0.
    """
    periods = params.SEARCH_STEPS + 1
    table = {"time": np.arange(periods + 1) * params.PERIOD_NS * 1e-9}
    for index, threshold in enumerate(thresholds_mv):
        inputs, decided, trial = [params.FLUSH_MV * 1e-3], [0], 0.0
        for step in params.search_steps_mv():
            inputs.append(trial)
            decided.append(int(trial >= threshold * 1e-3))
            trial += step * 1e-3 * (-1 if decided[-1] else 1)
        inputs, decided = np.array(inputs), np.array(decided)
        if garble == index:
            inputs[3] += 0.1e-3
        high = np.r_[0.0, decided * vdd]
        table[f"v(dp{index})"] = high
        table[f"v(dn{index})"] = vdd - high
        table[f"v(inp{index})"] = np.r_[0.6, 0.6 + inputs / 2]
        table[f"v(inn{index})"] = np.r_[0.6, 0.6 - inputs / 2]
    return table


def test_searched_offsets_find_known_thresholds_with_their_sign():
    # Within the last step of 0.0625 mV, in either order of the two comparators
    for thresholds in ([1.3, -2.7], [-2.7, 1.3], [0.02, 14.0]):
        found = params.searched_offsets_mv(search_table(thresholds), 2, 0.9)
        assert found == pytest.approx(thresholds, abs=0.0625)


def test_searched_offsets_refuse_a_threshold_beyond_the_range():
    with pytest.raises(ParamsError, match="comparator 1.*beyond"):
        params.searched_offsets_mv(search_table([1.0, 17.0]), 2, 0.9)


def test_searched_offsets_refuse_inputs_that_did_not_follow_the_decisions():
    with pytest.raises(ParamsError, match="comparator 1.*did not follow"):
        params.searched_offsets_mv(search_table([1.0, -3.0], garble=1), 2, 0.9)


def test_searched_offsets_refuse_a_missing_comparator_or_a_short_run():
    with pytest.raises(ParamsError):
        params.searched_offsets_mv(search_table([1.0]), 2, 0.9)
    table = {name: values[:-2] for name, values in search_table([1.0]).items()}
    with pytest.raises(ParamsError):
        params.searched_offsets_mv(table, 1, 0.9)


def test_search_deck_holds_each_decision_and_sums_the_steps():
    deck = params.search_deck("/run/header.spice", "/run/cells.spice", "/run/kit.spice", count=3)
    assert deck.count(" comparator\n") == 3
    assert deck.count("sky130_fd_sc_hd__buf_1") == 6
    assert deck.count("\nbh") == 3 * params.SEARCH_STEPS
    # The p input of comparator 2 takes the flush and eight held steps, the n input their negative
    source = next(line for line in deck.split("\n") if line.startswith("bip2 inp2 0 v = {vcm} + 0.5*("))
    assert "-0.02*v(fl)" in source and "0.008*v(en0)*(1-2*v(h2_0)/{vdd})" in source
    assert "6.25e-05*v(en7)*(1-2*v(h2_7)/{vdd})" in source
    assert "bin2 inn2 0 v = {vcm} - 0.5*(" in deck
    assert "tran 1428.6n 12857.4n 0 50n uic\n" in deck


def test_search_timing_samples_before_the_reading_and_steps_after():
    lines = {line.split()[0]: line for line in params.search_timing()}
    period = params.PERIOD_NS
    # Decision 0 is taken in period 1 and read at its end, 2 periods in.
    strobe = lines["vstrobe0"]
    assert f" {2 * period - 150:.6g}n 0 " in strobe and f" {2 * period - 100 + 2:.6g}n 0)" in strobe
    assert f" {2.05 * period:.6g}n 0 " in lines["ven0"]
    assert f" {9.05 * period:.6g}n 0 " in lines["ven7"]
    assert f" {1.05 * period:.6g}n 1 " in lines["vfl"]


def test_ramp_inputs_cover_the_range():
    inputs = params.ramp_inputs(15.0, 0.5)
    assert len(inputs) == 61
    assert inputs[0] == pytest.approx(-15e-3)
    assert inputs[-1] == pytest.approx(15e-3)
    assert np.diff(inputs) == pytest.approx(0.5e-3)


def deck_sources(deck):
    sources = {}
    for line in deck.split("\n"):
        if line.startswith("vl_"):
            name, _, _, source = line.split(" ", 3)
            sources[name[3:]] = source
    return sources


def test_line_deck_drives_every_port_from_its_idle_level():
    deck = params.line_deck("/run/header.spice", "/run/cells.spice", "/run/kit.spice")
    sources = deck_sources(deck.replace("\n+ ", " "))
    assert set(sources) == set(params.gen_core.control_ports())
    assert sources["trk"] == "dc 0" and sources["cmpclk"] == "dc 0" and sources["dn_p9"] == "dc 0"
    assert sources["pre"].startswith("pwl(0 {vdd} ")
    assert sources["cd_p23"].startswith("pwl(0 0 ")
    assert sources["cd_p22"].startswith("pwl(0 {vdd} ")
    assert sources["up_n0"] == "dc 0" and sources["ctu_n3"] == "dc 0"
    assert sources["cd_n23"] == "dc 0" and sources["cd_n22"] == "dc {vdd}"
    assert deck.count("rl_") == len(sources)


def test_line_deck_moves_each_line_in_its_own_slot():
    deck = params.line_deck("/run/header.spice", "/run/cells.spice", "/run/kit.spice")
    sources = deck_sources(deck)
    schedule = params.step_schedule()
    slot = [line.port if line else None for line in schedule].index("cd_p22")
    edge = slot * params.SLOT_NS + params.EDGE_NS
    assert f" {edge:.6g}n {{vdd}} {edge + params.RISE_NS:.6g}n 0 " in sources["cd_p22"]


def test_line_deck_instance_follows_the_core_ports():
    deck = params.line_deck("/run/header.spice", "/run/cells.spice", "/run/kit.spice")
    start = deck.index("\nxcore ")
    instance = deck[start:deck.index("daecal_core", start)].replace("\n+", " ").split()[1:]
    ports = params.gen_core.core_ports()
    assert len(instance) == len(ports)
    assert instance[-5:] == ["avdd", "avref", "avcm", "dvdd", "0"]
    assert instance[ports.index("cd_p23")] == "cd_p23"


def test_offset_deck_ramps_about_vcm():
    deck = params.offset_deck("/run/header.spice", "/run/cells.spice", "/run/kit.spice",
                              "offset_ramp", params.ramp_inputs(15.0, 0.5), 3)
    assert deck.count(" comparator\n") == 3
    assert deck.count("sky130_fd_sc_hd__buf_1") == 6
    ramp = deck[deck.index("vrampp inp 0 pwl("):].split(")")[0]
    assert ramp.startswith("vrampp inp 0 pwl(0 {vcm-0.0075} 1500.03n {vcm-0.0075} 1502.03n "
                           "{vcm-0.00725}")
    assert ramp.endswith("{vcm+0.0075}")
    ramp = deck[deck.index("vrampn inn 0 pwl("):].split(")")[0]
    assert ramp.startswith("vrampn inn 0 pwl(0 {vcm+0.0075}")
    assert ramp.endswith("{vcm-0.0075}")


# balance steps

BENCH_DECK = """* bench
.subckt daecal_core top_p top_n c8_p c8_n vss
xarr_n top_n c8_n bp7_n vss cap_array
.ends daecal_core
xcore top_p top_n c8_p c8_n 0 daecal_core
xmsb_p top_p c8_p sky130_fd_pr__cap_mim_m3_1 w=4.06 l=4.06
xmsb_n top_n c8_n sky130_fd_pr__cap_mim_m3_1
+ w=4.06 l=4.06
.end
"""


def test_bench_capacitor_found_at_the_top_level():
    name, device = params.bench_capacitor(BENCH_DECK)
    assert name == "xmsb_n"
    assert device == "sky130_fd_pr__cap_mim_m3_1 w=4.06 l=4.06"


@pytest.mark.parametrize("deck", [
    BENCH_DECK.replace("xmsb_n top_n c8_n", "xmsb_n top_n c8_p"),
    BENCH_DECK + "cextra top_n c8_n 10f\n",
    "",
])
def test_bench_capacitor_refuses_none_or_two(deck):
    with pytest.raises(ParamsError):
        params.bench_capacitor(deck)


def balance_sources(extra):
    deck = params.balance_deck("/run/header.spice", "/run/cells.spice", "/run/kit.spice", extra)
    return deck, deck_sources(deck.replace("\n+ ", " "))


def test_balance_deck_moves_each_main_line_down_in_its_own_slot():
    deck, sources = balance_sources(None)
    assert set(sources) == set(params.gen_core.control_ports())
    schedule = params.balance_schedule(None)
    assert schedule[0] is None and schedule[-1] is None and len(schedule) == 12
    edge = schedule.index("dn_p7") * params.SLOT_NS + params.EDGE_NS
    assert f" {edge:.6g}n 0 {edge + params.RISE_NS:.6g}n {{vdd}} " in sources["dn_p7"]
    assert sources["up_p7"] == "dc 0" and sources["dn_n9"] == "dc 0"
    assert sources["cd_p23"] == "dc 0" and sources["cd_p22"] == "dc {vdd}"
    assert "vextra" not in deck and "wrdata balance_steps.dat v(top_p) v(top_n)" in deck


def test_balance_deck_drives_the_added_capacitor_from_its_own_node():
    deck, sources = balance_sources(("xmsb_n", "sky130_fd_pr__cap_mim_m3_1 w=4.06 l=4.06"))
    schedule = params.balance_schedule(True)
    assert schedule[-5:-1] == list(params.EXTRA_SLOTS)
    assert "\nxmsb_n top_n extra_n sky130_fd_pr__cap_mim_m3_1 w=4.06 l=4.06\n" in deck
    drive = deck[deck.index("vextra extra_n 0 pwl("):].split(")")[0]
    up = schedule.index("extra_up") * params.SLOT_NS + params.EDGE_NS
    down = schedule.index("extra_dn") * params.SLOT_NS + params.EDGE_NS
    assert f" {up + params.RISE_NS:.6g}n {{vref}} " in drive
    assert f" {down + params.RISE_NS:.6g}n 0 " in drive
    assert sources["up_n9"].startswith("pwl(0 0 ") and sources["dn_n9"].startswith("pwl(0 0 ")


def test_balance_steps_take_off_the_drift():
    schedule = params.balance_schedule(True)
    slot = params.SLOT_NS * 1e-9
    expected = {name: 1e-3 * (index + 1) * (-1) ** index for index, name in enumerate(schedule[1:-1])}
    drift = {"p": 3e-6, "n": -2e-6}
    time = []
    plates = {"p": [], "n": []}
    for index, name in enumerate(schedule):
        start = index * slot
        time += [start, start + params.BEFORE_NS * 1e-9, start + params.BEFORE_NS * 1e-9 + 1e-9,
                 start + params.AFTER_NS * 1e-9]
        for half in params.HALVES:
            own = name and (name.startswith("dn_p") == (half == "p"))
            step = expected[name] if own else 0.0
            plates[half] += [0.6, 0.6, 0.6 + step, 0.6 + step + drift[half]]
    steps = params.balance_steps(time, plates, schedule)
    assert set(steps) == set(expected)
    for name, step in expected.items():
        assert steps[name] == pytest.approx(step, abs=1e-12)


def test_balanced_steps_take_the_mean_gain():
    steps = {**half_steps("p"), **half_steps("n")}
    # C8 steps down 0.2% longer than up, C7 0.1%, the rest alike
    down = {f"dn_p{9 - index}": -steps[f"up_p{9 - index}"] * (1 + stretch)
            for index, stretch in enumerate([2e-3, 1e-3] + [0.0] * 8)}
    result = params.balanced(steps, down, 1.2, 0.6)
    for half in params.HALVES:
        assert result[f"up_{half}9"] == pytest.approx(steps[f"up_{half}9"] * 1.001, rel=1e-12)
        assert result[f"up_{half}8"] == pytest.approx(steps[f"up_{half}8"] * 1.0005, rel=1e-12)
        assert result[f"up_{half}5"] == pytest.approx(steps[f"up_{half}5"], rel=1e-12)
    assert result["cd_p23"] == steps["cd_p23"] and result["ctu_n0"] == steps["ctu_n0"]


def test_balanced_steps_follow_the_swings():
    # A linear array with Vcm off the middle steps 0.7 up and 0.5 down and stays as it is.
    steps = half_steps("p", vref=1.2, vcm=0.5)
    down = {f"dn_p{9 - index}": -steps[f"up_p{9 - index}"] * 0.5 / 0.7 for index in range(10)}
    result = params.balanced(steps, down, 1.2, 0.5)
    for port in down:
        assert result[port.replace("dn", "up")] == pytest.approx(steps[port.replace("dn", "up")])
    # Twice the downward step puts 1.0 of the unit gain rather than 0.5 in the full swing
    down["dn_p9"] *= 2
    assert params.balanced(steps, down, 1.2, 0.5)["up_p9"] == pytest.approx(
        steps["up_p9"] * (0.7 + 2 * 0.5) / 1.2)


@pytest.mark.parametrize("change", ["missing", "upward", "zero"])
def test_balanced_steps_refuse_a_missing_or_wrong_step(change):
    steps = half_steps("p")
    down = {f"dn_p{9 - index}": -steps[f"up_p{9 - index}"] for index in range(10)}
    if change == "missing":
        del down["dn_p6"]
    elif change == "upward":
        down["dn_p6"] = -down["dn_p6"]
    else:
        down["dn_p6"] = 0.0
    with pytest.raises(ParamsError):
        params.balanced(steps, down, 1.2, 0.6)


def test_extra_units_from_the_steps_on_one_plate():
    down = {"up_n9": 0.265, "dn_n9": -0.266, "extra_up": 3.6e-3, "extra_dn": -3.7e-3}
    assert params.extra_units(down, 256.0) == pytest.approx(256.0 * 7.3e-3 / 0.531)


@pytest.mark.parametrize("change", [{"extra_up": -3.6e-3, "extra_dn": 3.7e-3},
                                    {"up_n9": -0.265, "dn_n9": 0.266},
                                    {"extra_dn": None}])
def test_extra_units_refuse_swapped_or_missing_steps(change):
    down = {"up_n9": 0.265, "dn_n9": -0.266, "extra_up": 3.6e-3, "extra_dn": -3.7e-3}
    down.update(change)
    down = {name: step for name, step in down.items() if step is not None}
    with pytest.raises(ParamsError):
        params.extra_units(down, 256.0)
