from pathlib import Path

import pytest

from zarquad import iq, trim

CASES = Path(__file__).resolve().parent / "cases"


def linear_tables(phase_step=0.8, gain_step=0.14, pole_step=0.1):
    ptrim = trim.CodeTable.relative([phase_step * code for code in trim.CODES], [0.0] * 16)
    gtrim = trim.CodeTable.relative([pole_step * code for code in trim.CODES], [gain_step * code for code in trim.CODES])
    return ptrim, gtrim


@pytest.mark.parametrize("phase, gain, expected", [
    (2.4, -0.56, (5, 12)),
    (-2.4, 0.56, (11, 4)),
])
def test_search_cancels_known_imbalance_in_both_directions(phase, gain, expected):
    ptrim, gtrim = linear_tables(pole_step=0.0)
    choice = trim.search(phase, gain, ptrim, gtrim)
    assert (choice.ptrim, choice.gtrim) == expected
    assert abs(choice.phase_error_deg) < 1e-9
    assert abs(choice.gain_error_db) < 1e-9
    assert choice.range_limited == []


def test_search_counts_the_gain_word_phase_shift():
    # GTRIM 12 adds 0.4 degrees of Q lag, which PTRIM must take back: 2.4 + 0.4 = 3.5 steps of 0.8
    ptrim, gtrim = linear_tables(pole_step=0.1)
    choice = trim.search(2.4, -0.56, ptrim, gtrim)
    assert choice.gtrim == 12
    assert choice.ptrim in (4, 5)
    assert abs(choice.phase_error_deg) <= 0.4 + 1e-9


def test_out_of_range_error_is_reported_range_limited():
    ptrim, gtrim = linear_tables()
    choice = trim.search(9.0, 0.0, ptrim, gtrim)
    assert choice.ptrim == 0
    assert choice.range_limited == ["PTRIM"]
    assert choice.phase_error_deg == pytest.approx(2.6)


def test_nominal_codes_kept_when_balanced():
    ptrim, gtrim = linear_tables()
    choice = trim.search(0.0, 0.0, ptrim, gtrim)
    assert (choice.ptrim, choice.gtrim) == (8, 8)


def test_second_search_starts_from_the_first_codes():
    # At PTRIM 5 and GTRIM 12 the part still shows 0.8 deg and -0.14 dB: one more step of each
    ptrim, gtrim = linear_tables(pole_step=0.0)
    choice = trim.search(0.8, -0.14, ptrim, gtrim, start=(5, 12))
    assert (choice.ptrim, choice.gtrim) == (4, 13)
    assert abs(choice.phase_error_deg) < 1e-9
    assert abs(choice.gain_error_db) < 1e-9


def test_table_span_and_step():
    ptrim, _ = linear_tables(phase_step=0.8)
    assert ptrim.span(ptrim.phase_deg) == pytest.approx((-6.4, 5.6))
    assert ptrim.largest_step(ptrim.phase_deg) == pytest.approx(0.8)


def test_short_or_broken_table_is_refused():
    with pytest.raises(ValueError):
        trim.CodeTable(tuple(range(15)), tuple(range(16)))
    with pytest.raises(ValueError):
        trim.CodeTable(tuple([float("nan")] * 16), tuple(range(16)))


def test_capture_gives_imbalance_and_rejection():
    capture = trim.measure(iq.read_record(CASES / "wanted_g0p5_p3.csv"), iq.read_record(CASES / "image_g0p5_p3.csv"), 200e6)
    assert capture.phase_error_deg == pytest.approx(3.0, abs=1e-3)
    assert capture.gain_error_db == pytest.approx(0.5, abs=1e-3)
    assert capture.rejection_db == pytest.approx(28.20, abs=0.02)


def test_unsettled_capture_is_refused():
    image = iq.read_record(CASES / "image_g0p5_p3.csv")
    with pytest.raises(iq.RecordError, match="not settled"):
        trim.measure(iq.read_record(CASES / "settling.csv"), image, 200e6)
    with pytest.raises(iq.RecordError, match="not settled"):
        trim.measure(iq.read_record(CASES / "wanted_g0p5_p3.csv"), iq.read_record(CASES / "settling.csv"), 200e6)
