import json
from pathlib import Path

import pytest

from zarquad import iq, trim

CASES = Path(__file__).resolve().parent / "cases"


def load(name):
    return iq.read_record(CASES / name)


def linear_grid(phase, gain, phase_step=0.8, gain_step=0.14, pole_step=0.0):
    """A part's imbalance at every pair, with PTRIM taking phase and GTRIM gain and some phase off."""
    return {(ptrim, gtrim): (phase + phase_step * (ptrim - 8) + pole_step * (gtrim - 8), gain + gain_step * (gtrim - 8))
            for ptrim in trim.CODES for gtrim in trim.CODES}


# code search

@pytest.mark.parametrize("phase, gain, expected", [
    (2.4, -0.56, (5, 12)),
    (-2.4, 0.56, (11, 4)),
])
def test_search_cancels_known_imbalance_in_both_directions(phase, gain, expected):
    choice = trim.choose(linear_grid(phase, gain))
    assert (choice.ptrim, choice.gtrim) == expected
    assert abs(choice.phase_error_deg) < 1e-9
    assert abs(choice.gain_error_db) < 1e-9
    assert choice.range_limited == []


def test_search_counts_the_gain_word_phase_shift():
    # GTRIM 12 adds 0.4 deg of Q lag, which PTRIM must take back: 2.4 + 0.4 = 3.5 steps of 0.8
    choice = trim.choose(linear_grid(2.4, -0.56, pole_step=0.1))
    assert choice.gtrim == 12
    assert choice.ptrim in (4, 5)
    assert abs(choice.phase_error_deg) <= 0.4 + 1e-9


def test_out_of_range_error_is_reported_range_limited():
    choice = trim.choose(linear_grid(9.0, 0.0))
    assert choice.ptrim == 0
    assert choice.range_limited == ["PTRIM"]
    assert choice.phase_error_deg == pytest.approx(2.6)


def test_nominal_codes_kept_when_balanced():
    choice = trim.choose(linear_grid(0.0, 0.0))
    assert (choice.ptrim, choice.gtrim) == (8, 8)


def test_grid_with_a_missing_pair_is_refused():
    grid = linear_grid(1.0, 0.1)
    del grid[(3, 7)]
    with pytest.raises(trim.TrimError, match="lacks 1 code pairs"):
        trim.choose(grid)


def test_grid_with_a_value_that_is_not_finite_is_refused():
    grid = linear_grid(1.0, 0.1)
    grid[(3, 7)] = (float("nan"), 0.0)
    with pytest.raises(trim.TrimError, match="not finite"):
        trim.choose(grid)


def test_frame_is_ptrim_first_msb_first():
    assert trim.Choice(3, 12, 0.0, 0.0, 60.0).frame == "0011 1100"
    assert trim.Choice(1, 14, 0.0, 0.0, 60.0).frame == "0001 1110"


# records from the tester

def test_capture_gives_imbalance_and_rejection():
    capture = trim.intake(load("wanted_g0p5_p3.csv"), load("image_g0p5_p3.csv"))
    assert capture.phase_error_deg == pytest.approx(3.0, abs=1e-3)
    assert capture.gain_error_db == pytest.approx(0.5, abs=1e-3)
    assert capture.rejection_db == pytest.approx(28.20, abs=0.02)


def test_records_with_i_and_q_swapped_are_refused():
    with pytest.raises(trim.TrimError, match="wanted record"):
        trim.intake(load("wanted_g0p5_p3.csv").swapped(), load("image_g0p5_p3.csv"))
    with pytest.raises(trim.TrimError, match="image record"):
        trim.intake(load("wanted_g0p5_p3.csv"), load("image_g0p5_p3.csv").swapped())


def test_wanted_and_image_records_swapped_are_refused():
    with pytest.raises(trim.TrimError, match="image record given as the wanted one"):
        trim.intake(load("image_g0p5_p3.csv"), load("wanted_g0p5_p3.csv"))


def test_unsettled_capture_is_refused():
    image = load("image_g0p5_p3.csv")
    with pytest.raises(iq.RecordError, match="not settled"):
        trim.intake(load("settling.csv"), image)
    with pytest.raises(iq.RecordError, match="not settled"):
        trim.measure(load("wanted_g0p5_p3.csv"), load("settling.csv"))


def test_report_compares_the_chosen_codes_with_codes_8():
    before = trim.Capture(3.0, 0.5, 28.2)
    choice = trim.Choice(4, 11, 0.1, 0.0, 55.0)
    report = trim.confirm(before, load("wanted_ideal.csv"), load("image_g0p5_p3.csv"), choice)
    assert report.before.rejection_db == pytest.approx(28.2)
    assert report.after.phase_error_deg == pytest.approx(0.0, abs=1e-6)
    assert report.range_limited == []


# command line

def test_plan_file_round_trip(tmp_path):
    before, choice = trim.Capture(3.0, 0.5, 28.2), trim.Choice(0, 12, 0.4, 0.0, 43.0)
    trim.save_plan(tmp_path / "plan.json", before, choice)
    assert trim.load_plan(tmp_path / "plan.json") == (before, choice)
    assert choice.range_limited == ["PTRIM"]


def test_command_line_report(tmp_path, capsys):
    trim.save_plan(tmp_path / "plan.json", trim.Capture(3.0, 0.5, 28.2), trim.Choice(15, 8, 0.0, 0.0, 70.0))
    code = trim.main(["report", str(tmp_path / "plan.json"), str(CASES / "wanted_ideal.csv"),
                      str(CASES / "image_g0p5_p3.csv")])
    output = capsys.readouterr().out
    assert code == 0
    assert "irr_before_db = 28.20" in output
    assert "note: PTRIM ended at the end of its range" in output


@pytest.mark.parametrize("arguments", [
    ["report", "{tmp}/missing.json", "{cases}/wanted_ideal.csv", "{cases}/image_g0p5_p3.csv"],
    ["report", "{tmp}/garbage.json", "{cases}/wanted_ideal.csv", "{cases}/image_g0p5_p3.csv"],
    ["report", "{tmp}/plan.json", "{cases}/truncated.csv", "{cases}/image_g0p5_p3.csv"],
    ["report", "{tmp}/plan.json", "{cases}/wanted_ideal.csv", "{cases}/garbled.csv"],
    ["search", "{tmp}/garbage.json", "{cases}/wanted_ideal.csv", "{cases}/image_g0p5_p3.csv"],
    ["search", "{tmp}/partial.json", "{cases}/wanted_ideal.csv", "{cases}/image_g0p5_p3.csv"],
    ["search", "{tmp}/model.json", "{cases}/image_g0p5_p3.csv", "{cases}/wanted_g0p5_p3.csv"],
])
def test_command_line_refuses_bad_input_with_an_error(tmp_path, capsys, arguments):
    (tmp_path / "garbage.json").write_text("not json")
    (tmp_path / "partial.json").write_text(json.dumps({"gm": 0.02}))
    (tmp_path / "model.json").write_text(json.dumps(model_parameters()))
    trim.save_plan(tmp_path / "plan.json", trim.Capture(3.0, 0.5, 28.2), trim.Choice(4, 11, 0.1, 0.0, 55.0))
    argv = [word.format(tmp=tmp_path, cases=CASES) for word in arguments]
    assert trim.main(argv + (["--work", str(tmp_path / "work")] if argv[0] == "search" else [])) == 1
    assert capsys.readouterr().err.startswith("trim: ")


def model_parameters():
    return {"gm": 0.02, "i_sat": 1e-3, "lo_gain": 5.0, "r_if": 600.0, "f_if": 1.4e9, "r_out": 150.0, "v_out": 1.65,
            "phase_error_deg": 0.0, "gain_error_db": 0.0, "ptrim_deg": [0.8 * (code - 8) for code in trim.CODES],
            "ptrim_db": [0.0] * 16, "gtrim_db": [0.14 * (code - 8) for code in trim.CODES],
            "gtrim_pole": [1.4e9] * 16}
