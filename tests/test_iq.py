import math
from pathlib import Path

import numpy as np
import pytest

from zarquad import iq

CASES = Path(__file__).resolve().parent / "cases"
IF_HZ = 200e6


def load(name):
    return iq.read_record(CASES / name)


def test_known_gain_and_phase_error():
    result = iq.analyse(load("wanted_g0p5_p3.csv"), IF_HZ)
    assert result.gain_error_db == pytest.approx(0.5, abs=1e-3)
    assert result.phase_error_deg == pytest.approx(3.0, abs=1e-3)
    assert result.q_lag_deg == pytest.approx(93.0, abs=1e-3)


def test_tone_amplitude_is_peak_not_twice_or_half():
    result = iq.analyse(load("wanted_ideal.csv"), IF_HZ)
    assert result.tone_i.amplitude == pytest.approx(0.25, rel=1e-6)
    assert result.tone_q.amplitude == pytest.approx(0.25, rel=1e-6)


def test_ideal_upper_tone_lands_on_wanted_side():
    result = iq.analyse(load("wanted_ideal.csv"), IF_HZ)
    assert result.sideband_db > 100
    assert abs(result.upper) == pytest.approx(0.25, rel=1e-6)


def test_swapping_i_and_q_flips_the_phase_and_the_sideband():
    record = load("wanted_g0p5_p3.csv")
    straight = iq.analyse(record, IF_HZ)
    swapped = iq.analyse(record.swapped(), IF_HZ)
    assert swapped.q_lag_deg == pytest.approx(-straight.q_lag_deg, abs=1e-6)
    assert swapped.sideband_db == pytest.approx(-straight.sideband_db, abs=1e-6)
    assert swapped.gain_error_db == pytest.approx(-0.5, abs=1e-3)


def test_image_rejection_known_answer():
    # 0.5 dB and 3 degrees: (1 + r^2 + 2 r cos e) / (1 + r^2 - 2 r cos e) = 660.7 with r = 1.0593
    wanted, image = load("wanted_g0p5_p3.csv"), load("image_g0p5_p3.csv")
    measured = iq.image_rejection_db(wanted, image, IF_HZ)
    assert measured == pytest.approx(28.20, abs=0.02)
    assert iq.predicted_rejection_db(0.5, 3.0) == pytest.approx(measured, abs=0.01)


def test_image_rejection_of_pure_phase_error():
    # cot^2(1 degree) for 2 degrees and no gain error: 35.16 dB
    assert iq.predicted_rejection_db(0.0, 2.0) == pytest.approx(35.16, abs=0.01)
    assert iq.predicted_rejection_db(0.0, -2.0) == pytest.approx(35.16, abs=0.01)


def test_wanted_and_image_swapped_gives_negative_rejection():
    wanted, image = load("wanted_g0p5_p3.csv"), load("image_g0p5_p3.csv")
    assert iq.image_rejection_db(image, wanted, IF_HZ) == pytest.approx(-28.20, abs=0.02)


@pytest.mark.parametrize("values, expected", [([8.5, 12.0], (8.5, 0)), ([12.0, 8.5], (8.5, 1))])
def test_worst_gain_in_both_orders(values, expected):
    assert iq.worst(values) == expected


@pytest.mark.parametrize("values, expected", [([1.2, 2.7], (2.7, 1)), ([2.7, 1.2], (2.7, 0))])
def test_worst_error_in_both_orders(values, expected):
    assert iq.worst(values, higher_is_better=False) == expected


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(ValueError):
        iq.worst([])
    with pytest.raises(ValueError):
        iq.worst([1.0, math.nan])


@pytest.mark.parametrize("name, words", [
    ("truncated.csv", "short"),
    ("garbled.csv", "not a number"),
    ("uneven.csv", "unevenly"),
    ("noncoherent.csv", "not coherent"),
    ("missing.csv", "no record"),
])
def test_bad_records_are_refused(name, words):
    with pytest.raises(iq.RecordError, match=words):
        iq.analyse(load(name), IF_HZ)


def test_short_record_is_refused():
    time = np.arange(20) * 50e-12
    with pytest.raises(iq.RecordError, match="short"):
        iq.make_record(time, np.sin(time), np.cos(time))


def test_record_without_a_tone_is_refused():
    time = np.arange(400) * 50e-12
    flat = np.full_like(time, 1.6)
    with pytest.raises(iq.RecordError, match="no tone"):
        iq.analyse(iq.make_record(time, flat, flat), IF_HZ)


def tone_record(periods, q_phase_drift_deg=0.0, step=50e-12):
    time = np.arange(int(round(periods / IF_HZ / step))) * step
    omega = 2 * math.pi * IF_HZ
    drift = np.radians(q_phase_drift_deg) * time / time[-1]
    return iq.make_record(time, 1.6 + 0.2 * np.cos(omega * time), 1.6 + 0.2 * np.sin(omega * time - drift))


def test_exponentially_settling_record_is_refused():
    with pytest.raises(iq.RecordError, match="not settled: the Q tone moves by \\+0.1"):
        iq.analyse(load("settling.csv"), IF_HZ)


def test_settled_record_of_two_periods_passes():
    result = iq.analyse(tone_record(2), IF_HZ)
    assert result.phase_error_deg == pytest.approx(0.0, abs=1e-6)
    assert result.tone_i.amplitude == pytest.approx(0.2, rel=1e-6)


def test_phase_drift_within_a_record_is_refused():
    iq.analyse(tone_record(4, q_phase_drift_deg=0.15), IF_HZ)
    with pytest.raises(iq.RecordError, match="not settled"):
        iq.analyse(tone_record(4, q_phase_drift_deg=0.6), IF_HZ)


def test_record_that_cannot_be_halved_is_refused():
    with pytest.raises(iq.RecordError, match="equal halves"):
        iq.analyse(tone_record(3), IF_HZ)


def test_linear_drift_of_the_offset_does_not_move_the_tone():
    time = np.arange(400) * 50e-12
    drift = 1.6 + 2e-3 * time / time[-1]
    record = iq.make_record(time, drift + 20e-6 * np.cos(2 * math.pi * IF_HZ * time), drift)
    tone = iq.fit_tone(record.i, record, IF_HZ)
    assert tone.amplitude == pytest.approx(20e-6, rel=1e-6)
    assert tone.phase_deg == pytest.approx(0.0, abs=1e-4)
    iq.check_settled(record, IF_HZ, channels=("i",))


def test_amplitude_only_check_ignores_phase_drift():
    record = tone_record(4, q_phase_drift_deg=0.6)
    iq.check_settled(record, IF_HZ, phase=False)
    with pytest.raises(iq.RecordError, match="not settled"):
        iq.check_settled(record, IF_HZ)
