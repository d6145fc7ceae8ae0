"""Ringing at the quad bases after a supply step: settle fits, ring size and the Q of its modes."""
import math
from dataclasses import dataclass

import numpy as np

from zarquad.iq import RecordError

SINGLE_ENDED = ("loip", "loin", "loqp", "loqn")
DIFFERENTIAL = {"loi": ("loip", "loin"), "loq": ("loqp", "loqn")}

RING_WINDOW_S = (5e-9, 10e-9)
MODE_WINDOW_S = (0.05e-9, 2e-9)
STILL_WINDOW_S = (-0.8e-9, 0.0)
STILL_LIMIT_MV = 0.01

# A settle time constant under 0.5 ns would let the exponential take up the first cycles of a ring
# at the start of a window, and one over 50 ns is a straight line over either window.
TAU_RANGE_S = (0.5e-9, 50e-9)
TAU_GRID = 41
TAU_REFINE = 40

SPACING_TOLERANCE = 1e-3
MAX_STEP_S = 5e-12
MIN_WINDOW_SAMPLES = 100

# mode fit
PENCIL_STEP_S = 4e-12
PENCIL_RANK_TOLERANCE = 1e-5
PENCIL_MAX_ORDER = 24
MODE_MIN_HZ = 1e9
# A mode counts when its peak at the window start reaches 10 uV, a hundredth of the ring limit,
# and 2 % of the largest excursion of the residue, so that the fit's small spurious poles are left out.
MODE_FLOOR_V = 10e-6
MODE_FLOOR_FRACTION = 0.02
# least movement of the quad bases over the mode window for the step to count as seen
RESPONSE_FLOOR_V = 0.1e-3
# Q of a pair of real poles at best, which is what a smooth response leaves to report
REAL_POLE_Q = 0.5


@dataclass(frozen=True)
class Mode:
    frequency_hz: float
    q: float
    amplitude_v: float
    waveform: str


@dataclass(frozen=True)
class ModeResult:
    q: float
    mode: Mode
    modes: tuple
    note: str


def waveforms(columns):
    """The four quad bases and the two differential drives, from a mapping of named columns."""
    missing = [name for name in SINGLE_ENDED if name not in columns]
    if missing:
        raise RecordError(f"record has no waveform for {', '.join(missing)}")
    result = {name: np.asarray(columns[name], dtype=float) for name in SINGLE_ENDED}
    for name, (positive, negative) in DIFFERENTIAL.items():
        result[name] = result[positive] - result[negative]
    return result


def check_record(time, columns, step_time, start, stop):
    """Refuse a record that can't serve the window from step_time + start to step_time + stop."""
    time = np.asarray(time, dtype=float)
    values = waveforms(columns)
    if time.ndim != 1 or any(value.shape != time.shape for value in values.values()):
        raise RecordError("time and every waveform must be columns of one length")
    if not np.all(np.isfinite(time)) or not all(np.all(np.isfinite(value)) for value in values.values()):
        raise RecordError("record holds a value that is not a finite number")
    if not math.isfinite(step_time):
        raise RecordError("step time is not a finite number")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise RecordError("time does not rise monotonically")

    first, last = step_time + start, step_time + stop
    if time[0] > first + 1e-15 or time[-1] < last - 1e-15:
        raise RecordError(f"record covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, short of the window "
                          f"{first * 1e9:.3f} to {last * 1e9:.3f} ns")

    inside = (time >= first - 1e-15) & (time <= last + 1e-15)
    steps = np.diff(time[inside])
    if len(steps) + 1 < MIN_WINDOW_SAMPLES:
        raise RecordError(f"record is short: {len(steps) + 1} samples in the window, at least {MIN_WINDOW_SAMPLES} needed")
    mean_step = steps.mean()
    if np.max(np.abs(steps - mean_step)) > SPACING_TOLERANCE * mean_step:
        raise RecordError("record is unevenly sampled in the window")
    if mean_step > MAX_STEP_S * (1 + SPACING_TOLERANCE):
        raise RecordError(f"record is sampled too coarsely: {mean_step * 1e12:.2f} ps, at most {MAX_STEP_S * 1e12:g} ps")
    return time[inside], {name: value[inside] for name, value in values.items()}


def _settle_basis(time, tau):
    span = time[-1] - time[0]
    offset = time - time[0]
    return np.column_stack([np.ones_like(time), offset / span, np.exp(-offset / tau)])


def _settle_error(time, values, tau):
    basis = _settle_basis(time, tau)
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    fitted = basis @ coefficients
    return float(np.sum((values - fitted) ** 2)), fitted


def fit_settle(time, values):
    """Best fit of a + b t + c exp(-t / tau) over the record, with tau searched in TAU_RANGE_S."""
    logs = np.linspace(math.log(TAU_RANGE_S[0]), math.log(TAU_RANGE_S[1]), TAU_GRID)
    errors = [_settle_error(time, values, math.exp(log))[0] for log in logs]
    best = int(np.argmin(errors))

    # golden-section search between the grid neighbours of the best point
    low, high = logs[max(best - 1, 0)], logs[min(best + 1, TAU_GRID - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    left_error = _settle_error(time, values, math.exp(left))[0]
    right_error = _settle_error(time, values, math.exp(right))[0]
    for _ in range(TAU_REFINE):
        if left_error < right_error:
            high, right, right_error = right, left, left_error
            left = high - ratio * (high - low)
            left_error = _settle_error(time, values, math.exp(left))[0]
        else:
            low, left, left_error = left, right, right_error
            right = low + ratio * (high - low)
            right_error = _settle_error(time, values, math.exp(right))[0]

    candidates = [(errors[best], logs[best]), (left_error, left), (right_error, right)]
    _, log_tau = min(candidates)
    return _settle_error(time, values, math.exp(log_tau))[1]


def residues(time, columns, step_time, window):
    """What remains of each waveform over the window once its fitted settle is subtracted."""
    time, values = check_record(time, columns, step_time, *window)
    return time, {name: value - fit_settle(time, value) for name, value in values.items()}


def check_still(time, columns, step_time):
    """Largest peak-to-peak of any waveform over the 0.8 ns before the step, in mV.

    A record that moves there started from an operating point that the transient does not hold,
    so its ring would carry a settle of the simulator's own making.
    """
    _, values = check_record(time, columns, step_time, *STILL_WINDOW_S)
    drift = max(float(np.ptp(value)) for value in values.values()) * 1e3
    if drift > STILL_LIMIT_MV:
        raise RecordError(f"record is not still before the step: it moves by {drift:.4f} mV, "
                          f"at most {STILL_LIMIT_MV} mV allowed")
    return drift


def ring_sizes(time, columns, step_time):
    """Peak-to-peak of each residue from 5 to 10 ns after the step, in mV."""
    _, remains = residues(time, columns, step_time, RING_WINDOW_S)
    return {name: float(np.ptp(value)) * 1e3 for name, value in remains.items()}


def ring_mv(time, columns, step_time):
    """Largest ring over the six waveforms, in mV, with the waveform that carries it."""
    sizes = ring_sizes(time, columns, step_time)
    name = max(sizes, key=sizes.get)
    return sizes[name], name


def _resample(time, values, step):
    """Mean over each bin of step seconds, so the pencil sees no alias of simulator noise."""
    stride = max(1, int(round(step / (time[1] - time[0]))))
    count = len(values) // stride
    binned = values[:count * stride].reshape(count, stride).mean(axis=1)
    return (time[1] - time[0]) * stride, binned


def fit_modes(values, step, name=""):
    """Damped complex exponentials in a uniformly sampled residue (matrix pencil)."""
    count = len(values)
    pencil = count // 3
    hankel = np.lib.stride_tricks.sliding_window_view(values, pencil + 1)
    _, singular, right = np.linalg.svd(hankel, full_matrices=False)
    if singular[0] == 0:
        return []
    order = int(min(np.sum(singular > PENCIL_RANK_TOLERANCE * singular[0]), PENCIL_MAX_ORDER))
    basis = right[:order].conj().T
    poles = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])

    samples = np.arange(count)
    vandermonde = poles[np.newaxis, :] ** samples[:, np.newaxis]
    amplitudes = np.linalg.lstsq(vandermonde, values.astype(complex), rcond=None)[0]

    modes = []
    for pole, amplitude in zip(poles, amplitudes):
        if pole == 0:
            continue
        s = np.log(pole) / step
        frequency = s.imag / (2 * math.pi)
        if frequency <= 0:
            continue
        damping = -s.real
        q = abs(s) / (2 * damping) if damping > 0 else math.inf
        # a real waveform carries each mode as a conjugate pair, hence twice the amplitude
        modes.append(Mode(frequency, q, 2 * abs(amplitude), name))
    return modes


def ring_q(time, columns, step_time):
    """Q of the least damped mode above 1 GHz over 0.05 to 2 ns after the step, over every waveform.

    When the step moves the quad bases but no mode above 1 GHz reaches the amplitude floor, every
    pole that the step excited is real, and we report 0.5, the most that real poles allow. When the
    bases do not move at all the bench has seen nothing, and the record is refused. A growing mode
    reads infinity.
    """
    _, values = check_record(time, columns, step_time, *MODE_WINDOW_S)
    response = max(float(np.ptp(value)) for value in values.values())
    if response < RESPONSE_FLOOR_V:
        raise RecordError(f"the step moves the quad bases by {response * 1e3:.4f} mV over the mode window, "
                          f"under the {RESPONSE_FLOOR_V * 1e3:g} mV needed to judge their damping")

    time, remains = residues(time, columns, step_time, MODE_WINDOW_S)
    found, faint = [], []
    for name, values in remains.items():
        step, binned = _resample(time, values, PENCIL_STEP_S)
        floor = max(MODE_FLOOR_V, MODE_FLOOR_FRACTION * float(np.max(np.abs(binned))))
        for mode in fit_modes(binned, step, name):
            if mode.frequency_hz > MODE_MIN_HZ:
                (found if mode.amplitude_v >= floor else faint).append(mode)

    if not found:
        if faint:
            largest = max(faint, key=lambda mode: mode.amplitude_v)
            note = (f"no mode above 1 GHz reaches the amplitude floor; the largest is "
                    f"{largest.amplitude_v * 1e6:.2f} uV at {largest.frequency_hz / 1e9:.3f} GHz on {largest.waveform}")
        else:
            note = "no mode above 1 GHz in the fit; the response is smooth over the window"
        return ModeResult(REAL_POLE_Q, None, (), note + f", so Q is at most {REAL_POLE_Q}")
    worst = max(found, key=lambda mode: mode.q)
    return ModeResult(worst.q, worst, tuple(sorted(found, key=lambda mode: -mode.q)), "")
