"""Datasheet fields from a sign-off run"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

CORNERS = {"tt": 1.0, "ss_cold": 2.0, "ff_hot": 3.0}


def write(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("a progress line\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def synthetic(tmp_path, drop=None):
    runs = tmp_path / "spec"
    for corner, scale in CORNERS.items():
        model = {"sndr_db": 60.0 - scale, "sndr_median_db": 61.0, "sndr_worst_db": 59.0 - scale,
                 "saturated_searches": 2, "unit_sigma_pct": 0.22, "offset_sigma_mv": 2.0 * scale,
                 "noise_mv": 0.1, "dnl_before_lsb": 4.5, "inl_before_lsb": 4.6, "dnl_after_lsb": 0.3,
                 "inl_after_lsb": 0.4, "missing_codes_after": 0, "offset_sigma_lsb": 1.5,
                 "offset_systematic_mv": -0.01 * scale, "offset_memory_mv": 0.05 * scale}
        convert = {"lsb_mv": 2.0 * scale, "inl_lsb": 0.7, "model_error_lsb": 1, "power_uw": 1.19,
                   "power_switches_uw": 0.5, "power_comparator_uw": 0.4, "power_vref_uw": 0.29,
                   "power_vcm_uw": 0.001,
                   "power_fullscale_uw": 1.05, "power_fullscale_vref_uw": 0.16}
        if drop in model:
            del model[drop]
        write(runs / "model" / corner / "command.log", model)
        write(runs / "convert" / corner / "post.log", convert)
        write(runs / "comparator_noise" / f"{corner}_temp_85" / "run.log", {"noise_mv": "1.23e-01"})
        write(runs / "comparator_hold" / corner / "run.log", {"energy_pj": 0.4 * scale, "hold_errors": 0})
        write(runs / "comparator_delay" / corner / "run.log", {"decision_ns": 30.0 * scale})
    flow = {"violations": 0, "setup_slack_slow_ns": 500.5, "hold_slack_slow_ns": 0.3,
            "setup_slack_fast_ns": 600.0, "hold_slack_fast_ns": -0.02}
    write(tmp_path / "flow.log", flow)
    noise = tmp_path / "noise_study.md"
    noise.write_text("Run: make noise-study on a day\n\n| a | b |\n|---|---|\n| 0.3 | 58.1 |\n")
    mismatch = tmp_path / "mismatch_study.md"
    mismatch.write_text("Run: make mismatch-study on a day\n\n| a | b |\n|---|---|\n| 0.45 (x2) | 57.9 |\n")
    array = [{"row": "cdac_step", "where": "tt", "value": "0.2017"}, {"row": "cdac_range", "where": "tt", "value": "12.4"},
             {"row": "cdac4_step", "where": "tt", "value": "0.1941"}, {"row": "cdac4_range", "where": "tt", "value": "6.13"}]
    return runs, array, (noise, mismatch), tmp_path / "flow.log"


def test_fields_take_each_corner_and_the_worst(tmp_path):
    runs, array, studies, flow = synthetic(tmp_path)
    values = datasheet.fields(runs, array, *studies, flow, "a run")
    assert values["SNDR_TT"] == "59.0"
    assert values["SNDR_SS"] == "58.0"
    assert values["SNDR_FF"] == "57.0"
    assert values["SNDR_WORST"] == "57.0"
    assert values["OFFSETMV_SS"] == "4.00"
    # offset in mV at the input is the offset in LSB times that corner's LSB
    assert values["OFFSET_INMV_FF"] == "9.00"
    assert values["NOISE85_TT"] == "0.123"
    assert values["CDAC_STEP"] == "0.202"
    assert values["CDAC4_STEP"] == "0.194"
    assert values["CDAC4_RANGE"] == "6.13"
    assert values["SYSOFF_FF"] == "-0.03"
    assert values["MEMORY_SS"] == "0.10"
    assert values["CMP_ENERGY_TT"] == "0.40"
    assert values["CMP_DECISION_FF"] == "90.0"
    assert values["CMP_DECISION_SS"] == "60.0"
    assert "| 0.3 | 58.1 |" in values["NOISE_TABLE"]
    assert "| 0.45 (x2) | 57.9 |" in values["MISMATCH_TABLE"]
    assert values["MISMATCH_RUN"] == "make mismatch-study on a day"
    assert "-0.02" in values["FLOW_TABLE"]


def test_missing_figure_fails(tmp_path):
    runs, array, studies, flow = synthetic(tmp_path, drop="sndr_db")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fields(runs, array, *studies, flow, "a run")


def test_missing_run_fails(tmp_path):
    runs, array, studies, flow = synthetic(tmp_path)
    (runs / "convert" / "ss_cold" / "post.log").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fields(runs, array, *studies, flow, "a run")


def test_missing_comparator_bench_fails(tmp_path):
    runs, array, studies, flow = synthetic(tmp_path)
    (runs / "comparator_hold" / "tt" / "run.log").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fields(runs, array, *studies, flow, "a run")


def test_padded_meas_lines_are_read(tmp_path):
    # the layout of ngspice's .meas results in a comparator_delay log
    log = tmp_path / "run.log"
    log.write_text("tpos                =  4.219147e-08 targ=  1.671430e-06 trig=  1.629239e-06\n"
                   "decision_pos_ns     =  4.21915e+01\n"
                   "decision_ns         =  8.43830e+01\n"
                   "Total analysis time (seconds) = 5.59166\n")
    found = datasheet.printed(log)
    assert found["decision_ns"] == pytest.approx(84.383)
    assert found["decision_pos_ns"] == pytest.approx(42.1915)
    # a line with more after its number is not a figure
    assert "tpos" not in found


def test_garbled_figure_is_not_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("decision_ns         =  4.2x1e+01\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(log)


@pytest.mark.parametrize("which", [0, 1])
def test_missing_study_fails(tmp_path, which):
    runs, array, studies, flow = synthetic(tmp_path)
    studies[which].unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fields(runs, array, *studies, flow, "a run")


def test_study_without_a_run_line_fails(tmp_path):
    runs, array, studies, flow = synthetic(tmp_path)
    studies[1].write_text("| a | b |\n|---|---|\n| 1 | 2 |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fields(runs, array, *studies, flow, "a run")


def test_fill_refuses_an_unknown_field():
    assert datasheet.fill("x @A@ y", {"A": "1"}) == "x 1 y"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill("x @B@ y", {"A": "1"})
