import math

import numpy as np
import pytest

from zarquad import stability
from zarquad.iq import RecordError

STEP_S = 1e-9
STOP_S = 11e-9
GRID_S = 1e-12
RING_HZ = 8.5e9
BASE_V = 2.53


def damped_sine(time, amplitude, frequency, q, start=0.0):
    """A ring of the given Q that starts at the step, amplitude in V at its start."""
    omega = 2 * math.pi * frequency
    # s = -sigma + j omega with Q = |s| / (2 sigma)
    sigma = omega / math.sqrt(4 * q * q - 1)
    since = time - STEP_S - start
    return np.where(since > 0, amplitude * np.exp(-sigma * since) * np.sin(omega * since), 0.0)


def settle(time, size=2e-3, tau=5e-9, slope=0.1e-3 / 1e-9):
    since = np.clip(time - STEP_S, 0.0, None)
    return np.where(time > STEP_S, size * np.exp(-since / tau) + slope * since - size, 0.0)


def quad_bases(rings=None, stop=STOP_S, step=GRID_S):
    """Quad base waveforms with a smooth settle each, plus the rings given for some of them."""
    time = np.arange(int(round(stop / step)) + 1) * step
    columns = {}
    for index, name in enumerate(stability.SINGLE_ENDED):
        columns[name] = BASE_V + 1e-3 * index + settle(time, size=(2 + 0.3 * index) * 1e-3)
    for name, ring in (rings or {}).items():
        columns[name] = columns[name] + ring(time)
    return time, columns


def window_ptp(time, values, window=stability.RING_WINDOW_S):
    inside = (time >= STEP_S + window[0]) & (time <= STEP_S + window[1])
    return float(np.ptp(values[inside]))


# ring size

def test_pure_settle_reads_no_ring():
    time, columns = quad_bases()
    size, _ = stability.ring_mv(time, columns, STEP_S)
    assert size < 1e-4


def test_sine_on_the_settle_reads_its_own_peak_to_peak():
    ring = lambda time: damped_sine(time, 10e-3, RING_HZ, 40)
    time, columns = quad_bases({"loqp": ring})
    expected = window_ptp(time, ring(time)) * 1e3
    assert 0.5 < expected < 1.0
    size, name = stability.ring_mv(time, columns, STEP_S)
    assert size == pytest.approx(expected, rel=0.03)
    assert name == "loqp"


def test_twice_the_sine_reads_twice():
    ring = lambda scale: (lambda time: scale * damped_sine(time, 10e-3, RING_HZ, 40))
    time, columns = quad_bases({"loin": ring(1)})
    single, _ = stability.ring_mv(time, columns, STEP_S)
    time, columns = quad_bases({"loin": ring(2)})
    double, _ = stability.ring_mv(time, columns, STEP_S)
    assert double / single == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("small, large", [("loip", "loqn"), ("loqn", "loip")])
def test_larger_of_two_unequal_rings_wins(small, large):
    time, columns = quad_bases({
        small: lambda time: damped_sine(time, 0.4e-3, RING_HZ, 1e4),
        large: lambda time: damped_sine(time, 1.2e-3, RING_HZ, 1e4),
    })
    sizes = stability.ring_sizes(time, columns, STEP_S)
    assert sizes[small] == pytest.approx(0.8, rel=0.03)
    assert sizes[large] == pytest.approx(2.4, rel=0.03)

    # the differential of the ringing pair carries the same ring and may come out a hair larger
    size, name = stability.ring_mv(time, columns, STEP_S)
    assert size == pytest.approx(2.4, rel=0.05)
    assert name in (large, large[:3])


def test_rings_in_antiphase_add_in_the_differential():
    time, columns = quad_bases({
        "loip": lambda time: damped_sine(time, 0.5e-3, RING_HZ, 1e4),
        "loin": lambda time: -damped_sine(time, 0.5e-3, RING_HZ, 1e4),
    })
    sizes = stability.ring_sizes(time, columns, STEP_S)
    assert sizes["loi"] == pytest.approx(2.0, rel=0.05)
    assert sizes["loip"] == pytest.approx(1.0, rel=0.03)
    assert sizes["loq"] < 1e-4


def test_common_mode_ring_cancels_in_the_differential():
    ring = lambda time: damped_sine(time, 0.5e-3, RING_HZ, 1e4)
    time, columns = quad_bases({"loqp": ring, "loqn": ring})
    sizes = stability.ring_sizes(time, columns, STEP_S)
    assert sizes["loqp"] == pytest.approx(1.0, rel=0.03)
    assert sizes["loq"] < 1e-4


@pytest.mark.parametrize("start, span", [(3e-9, 1.5e-9), (10.3e-9, 1e-9)])
def test_ring_outside_the_window_does_not_count(start, span):
    def burst(time):
        since = time - STEP_S - start
        return np.where((since > 0) & (since < span), 1e-3 * np.sin(2 * math.pi * RING_HZ * since), 0.0)

    time, columns = quad_bases({"loip": burst}, stop=12.5e-9)
    size, _ = stability.ring_mv(time, columns, STEP_S)
    assert size < 1e-3


def test_ring_inside_the_window_counts_from_the_step():
    def burst(time):
        since = time - STEP_S - 6e-9
        return np.where((since > 0) & (since < 2e-9), 1e-3 * np.sin(2 * math.pi * RING_HZ * since), 0.0)

    time, columns = quad_bases({"loip": burst})
    size, name = stability.ring_mv(time, columns, STEP_S)
    assert size == pytest.approx(2.0, rel=0.03)
    assert name == "loip"


# ring Q

@pytest.mark.parametrize("q", [0.8, 1.5, 3.0, 40.0])
def test_q_of_a_damped_sine_on_the_settle(q):
    time, columns = quad_bases({"loqn": lambda time: damped_sine(time, 10e-3, RING_HZ, q)})
    result = stability.ring_q(time, columns, STEP_S)
    assert result.q == pytest.approx(q, rel=0.1)
    assert result.mode.frequency_hz == pytest.approx(RING_HZ, rel=0.02)
    assert result.mode.waveform in ("loqn", "loq")


@pytest.mark.parametrize("first, second", [("loip", "loqp"), ("loqp", "loip")])
def test_least_damped_of_two_modes_wins(first, second):
    time, columns = quad_bases({
        first: lambda time: damped_sine(time, 10e-3, RING_HZ, 1.2),
        second: lambda time: damped_sine(time, 10e-3, 6e9, 3.0),
    })
    result = stability.ring_q(time, columns, STEP_S)
    assert result.q == pytest.approx(3.0, rel=0.1)
    assert result.mode.frequency_hz == pytest.approx(6e9, rel=0.02)


def test_ring_that_starts_after_the_mode_window_does_not_count():
    def late(time):
        since = time - STEP_S - 2.3e-9
        return np.where(since > 0, 5e-3 * np.sin(2 * math.pi * 5e9 * since), 0.0)

    time, columns = quad_bases({
        "loip": lambda time: damped_sine(time, 10e-3, RING_HZ, 1.5),
        "loqn": late,
    })
    result = stability.ring_q(time, columns, STEP_S)
    assert result.q == pytest.approx(1.5, rel=0.1)


def test_mode_fit_of_one_damped_cosine():
    step = 4e-12
    time = np.arange(400) * step
    omega = 2 * math.pi * RING_HZ
    values = 3e-3 * np.exp(-omega / 10 * time) * np.cos(omega * time)
    modes = stability.fit_modes(values, step)
    assert len(modes) == 1
    assert modes[0].amplitude_v == pytest.approx(3e-3, rel=1e-6)
    assert modes[0].frequency_hz == pytest.approx(RING_HZ, rel=1e-6)
    assert modes[0].q == pytest.approx(math.hypot(omega / 10, omega) / (2 * omega / 10), rel=1e-6)


def test_growing_ring_reads_infinite_q():
    def growing(time):
        since = np.clip(time - STEP_S, 0.0, None)
        return 1e-3 * np.exp(since / 5e-9) * np.sin(2 * math.pi * RING_HZ * since)

    time, columns = quad_bases({"loin": growing})
    result = stability.ring_q(time, columns, STEP_S)
    assert math.isinf(result.q)
    assert result.mode.frequency_hz == pytest.approx(RING_HZ, rel=0.02)


def test_smooth_settle_reads_the_real_pole_bound():
    time, columns = quad_bases()
    result = stability.ring_q(time, columns, STEP_S)
    assert result.q == stability.REAL_POLE_Q
    assert result.mode is None
    assert "no mode" in result.note


def test_bases_that_do_not_move_are_refused():
    time, columns = quad_bases()
    for name in columns:
        columns[name] = np.full_like(time, BASE_V)
    with pytest.raises(RecordError, match="needed to judge"):
        stability.ring_q(time, columns, STEP_S)


def test_slow_ring_under_one_ghz_is_left_out():
    time, columns = quad_bases({"loip": lambda time: damped_sine(time, 10e-3, 0.5e9, 5.0)})
    result = stability.ring_q(time, columns, STEP_S)
    assert result.q == stability.REAL_POLE_Q
    assert result.mode is None


def test_ring_under_the_amplitude_floor_is_left_out():
    time, columns = quad_bases({"loip": lambda time: damped_sine(time, 20e-6, RING_HZ, 3.0)})
    assert stability.ring_q(time, columns, STEP_S).q == pytest.approx(3.0, rel=0.1)
    time, columns = quad_bases({"loip": lambda time: damped_sine(time, 5e-6, RING_HZ, 3.0)})
    assert stability.ring_q(time, columns, STEP_S).q == stability.REAL_POLE_Q


# refused records

def test_truncated_record_is_refused():
    time, columns = quad_bases(stop=8e-9)
    with pytest.raises(RecordError, match="short of the window"):
        stability.ring_mv(time, columns, STEP_S)
    with pytest.raises(RecordError, match="short of the window"):
        stability.ring_q(time, columns, 7.5e-9)


def test_garbled_record_is_refused():
    time, columns = quad_bases()
    columns["loqp"][7000] = math.nan
    with pytest.raises(RecordError, match="not a finite number"):
        stability.ring_mv(time, columns, STEP_S)
    with pytest.raises(RecordError, match="not a finite number"):
        stability.ring_q(time, columns, STEP_S)


def test_unevenly_sampled_record_is_refused():
    time, columns = quad_bases()
    time = time.copy()
    time[8000] += 0.4e-12
    with pytest.raises(RecordError, match="unevenly"):
        stability.ring_mv(time, columns, STEP_S)
    time, columns = quad_bases()
    time = time.copy()
    time[1500] += 0.4e-12
    with pytest.raises(RecordError, match="unevenly"):
        stability.ring_q(time, columns, STEP_S)


def test_coarse_record_is_refused():
    time, columns = quad_bases(step=10e-12)
    with pytest.raises(RecordError, match="coarsely"):
        stability.ring_mv(time, columns, STEP_S)


def test_record_without_a_waveform_is_refused():
    time, columns = quad_bases()
    del columns["loqn"]
    with pytest.raises(RecordError, match="no waveform for loqn"):
        stability.ring_mv(time, columns, STEP_S)


def test_record_that_moves_before_the_step_is_refused():
    time, columns = quad_bases()
    assert stability.check_still(time, columns, STEP_S) < 1e-9
    columns["loin"] = columns["loin"] + 0.1e-3 * time / STEP_S
    with pytest.raises(RecordError, match="not still"):
        stability.check_still(time, columns, STEP_S)
