import pytest

from zarquad.figures import compression_point


def test_compression_interpolates_between_powers():
    # gain 12 dB flat, 11.5 at -12 dBm, 10.5 at -9 dBm: 1 dB down halfway, at -10.5 dBm
    powers = [-40, -15, -12, -9]
    assert compression_point(powers, [12.0, 12.0, 11.5, 10.5]) == pytest.approx(-10.5)


def test_no_compression_gives_none():
    assert compression_point([-40, -20, -10], [12.0, 11.9, 11.5]) is None


def test_gain_expansion_before_compression_is_measured_from_small_signal():
    assert compression_point([-40, -20, -10], [12.0, 12.4, 10.0]) == pytest.approx(-20 + 10 * 1.4 / 2.4)


@pytest.mark.parametrize("powers, gains", [
    ([-10, -20], [12.0, 11.0]),
    ([-20], [12.0]),
    ([-20, -10], [12.0]),
    ([-20, -10], [12.0, float("nan")]),
])
def test_bad_sweeps_are_refused(powers, gains):
    with pytest.raises(ValueError):
        compression_point(powers, gains)
