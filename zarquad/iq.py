"""I/Q record analysis: tone fits, sideband, image rejection, phase and gain error."""
import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_SAMPLES = 64
MIN_PERIODS = 2
SPACING_TOLERANCE = 1e-3
COHERENCE_TOLERANCE = 1e-2
SAMPLES_PER_PERIOD = 4
SETTLED_AMPLITUDE_DB = 0.05
SETTLED_PHASE_DEG = 0.2
NO_TONE = 1e-9


class RecordError(ValueError):
    """A record that can't give a figure."""


@dataclass(frozen=True)
class Record:
    time: np.ndarray
    i: np.ndarray
    q: np.ndarray

    @property
    def step(self):
        return float(self.time[1] - self.time[0])

    @property
    def span(self):
        return self.step * len(self.time)

    def swapped(self):
        return Record(self.time, self.q, self.i)


@dataclass(frozen=True)
class Tone:
    amplitude: float
    phase_deg: float


@dataclass(frozen=True)
class Analysis:
    tone_i: Tone
    tone_q: Tone
    upper: complex
    lower: complex

    @property
    def q_lag_deg(self):
        return wrap_degrees(self.tone_i.phase_deg - self.tone_q.phase_deg)

    @property
    def phase_error_deg(self):
        return wrap_degrees(self.q_lag_deg - 90.0)

    @property
    def gain_error_db(self):
        return 20 * math.log10(self.tone_q.amplitude / self.tone_i.amplitude)

    @property
    def sideband_db(self):
        if abs(self.lower) == 0:
            return math.inf
        if abs(self.upper) == 0:
            return -math.inf
        return 20 * math.log10(abs(self.upper) / abs(self.lower))


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def make_record(time, i, q):
    time = np.asarray(time, dtype=float)
    i = np.asarray(i, dtype=float)
    q = np.asarray(q, dtype=float)
    if not (time.ndim == i.ndim == q.ndim == 1) or not (len(time) == len(i) == len(q)):
        raise RecordError("time, I and Q must be columns of one length")
    if len(time) < MIN_SAMPLES:
        raise RecordError(f"record is short: {len(time)} samples, at least {MIN_SAMPLES} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(i)) and np.all(np.isfinite(q))):
        raise RecordError("record holds a value that is not a finite number")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise RecordError("time does not rise monotonically")
    mean_step = steps.mean()
    if np.max(np.abs(steps - mean_step)) > SPACING_TOLERANCE * mean_step:
        raise RecordError("record is unevenly sampled")
    return Record(time, i, q)


def read_record(path):
    """Read a CSV of time and the two differential voltages (I, Q)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    rows = []
    with path.open(newline="") as handle:
        for number, row in enumerate(csv.reader(handle), start=1):
            if not row or row[0].lstrip().startswith("#"):
                continue
            if len(row) != 3:
                raise RecordError(f"{path}:{number}: expected time, I, Q; found {len(row)} fields")
            try:
                rows.append([float(field) for field in row])
            except ValueError:
                if rows:
                    raise RecordError(f"{path}:{number}: not a number: {row}") from None
                continue
    if not rows:
        raise RecordError(f"{path}: no samples")
    data = np.array(rows)
    return make_record(data[:, 0], data[:, 1], data[:, 2])


def write_record(path, record, header=None):
    with Path(path).open("w", newline="") as handle:
        if header:
            handle.write(f"# {header}\n")
        writer = csv.writer(handle)
        writer.writerow(["time_s", "i_v", "q_v"])
        for row in zip(record.time, record.i, record.q):
            writer.writerow([f"{value:.12g}" for value in row])


def check_coherent(record, frequency):
    periods = record.span * frequency
    if periods < MIN_PERIODS - COHERENCE_TOLERANCE:
        raise RecordError(f"record is short: {periods:.2f} periods of {frequency:g} Hz, at least {MIN_PERIODS} needed")
    if abs(periods - round(periods)) > COHERENCE_TOLERANCE:
        raise RecordError(f"record is not coherent: it spans {periods:.3f} periods of {frequency:g} Hz")
    if 1.0 / (record.step * frequency) < SAMPLES_PER_PERIOD:
        raise RecordError("record is sampled too coarsely for the tone")


def check_settled(record, frequency, channels=("i", "q"), phase=True):
    """Refuse a record whose tone moves between its first and second halves.

    Each half must hold a whole number of periods, so a coherent record of two periods splits
    into two single periods and both fits stay exact. A figure made of amplitudes alone may
    leave the phase unchecked.
    """
    periods = int(round(record.span * frequency))
    count = len(record.time)
    if periods % 2 or count % 2:
        raise RecordError(f"record of {periods} periods and {count} samples does not split into equal halves")
    half = count // 2
    first = Record(record.time[:half], record.i[:half], record.q[:half])
    second = Record(record.time[half:], record.i[half:], record.q[half:])
    for name in channels:
        early = fit_tone(getattr(first, name), first, frequency)
        late = fit_tone(getattr(second, name), second, frequency)
        if early.amplitude <= NO_TONE * scale(first) or late.amplitude <= NO_TONE * scale(second):
            raise RecordError(f"the {name.upper()} channel carries no tone in one half of the record")
        drift_db = 20 * math.log10(late.amplitude / early.amplitude)
        drift_deg = wrap_degrees(late.phase_deg - early.phase_deg)
        if abs(drift_db) > SETTLED_AMPLITUDE_DB or (phase and abs(drift_deg) > SETTLED_PHASE_DEG):
            raise RecordError(f"record is not settled: the {name.upper()} tone moves by {drift_db:+.3f} dB and "
                              f"{drift_deg:+.3f} deg between halves (bounds {SETTLED_AMPLITUDE_DB} dB, "
                              f"{SETTLED_PHASE_DEG} deg)")


def scale(record):
    """Largest magnitude in the record, against which a tone counts as absent."""
    return max(float(np.max(np.abs(record.i))), float(np.max(np.abs(record.q))))


def _phasors(values, record, frequency):
    """Least-squares phasors at +frequency and -frequency, fitted jointly with an offset and a linear drift.

    On a coherent record the tones are orthogonal to the offset, so without drift this is the DFT
    bin. A slow drift of the offset, such as a mismatched output settling over tens of ns, would
    otherwise leak into the bin of a tone of a few uV.
    """
    time = record.time - record.time[0]
    rotation = np.exp(2j * np.pi * frequency * time)
    ramp = (time - time.mean()) / (time[-1] - time[0])
    basis = np.column_stack([np.ones_like(time), ramp, rotation, rotation.conj()])
    coefficients = np.linalg.lstsq(basis, np.asarray(values, dtype=complex), rcond=None)[0]
    return coefficients[2], coefficients[3]


def fit_tone(values, record, frequency):
    phasor = 2.0 * _phasors(values, record, frequency)[0]
    return Tone(abs(phasor), math.degrees(np.angle(phasor)))


def analyse(record, frequency):
    """Fit the tone at the IF in each channel and in z = I + jQ, from a settled record."""
    check_coherent(record, frequency)
    upper, lower = _phasors(record.i + 1j * record.q, record, frequency)
    floor = NO_TONE * scale(record)
    if abs(upper) <= floor and abs(lower) <= floor:
        raise RecordError("record carries no tone at the IF")
    tone_i = fit_tone(record.i, record, frequency)
    tone_q = fit_tone(record.q, record, frequency)
    if tone_i.amplitude <= floor or tone_q.amplitude <= floor:
        raise RecordError("a channel carries no tone at the IF")
    check_settled(record, frequency)
    return Analysis(tone_i, tone_q, upper, lower)


def image_rejection_db(wanted, image, frequency):
    """Power of z at +IF for the wanted tone over the same for the image tone."""
    upper_wanted = analyse(wanted, frequency).upper
    upper_image = analyse(image, frequency).upper
    return 20 * math.log10(abs(upper_wanted) / abs(upper_image))


def predicted_rejection_db(gain_error_db, phase_error_deg):
    """Image rejection of a quadrature pair with the given gain and phase error."""
    ratio = 10 ** (gain_error_db / 20)
    cosine = math.cos(math.radians(phase_error_deg))
    leak = 1 + ratio * ratio - 2 * ratio * cosine
    if leak <= 0:
        return math.inf
    return 10 * math.log10((1 + ratio * ratio + 2 * ratio * cosine) / leak)


def worst(figures, higher_is_better=True):
    """The worst of several figures, with its index."""
    values = list(figures)
    if not values:
        raise ValueError("no figures to pick from")
    if any(not math.isfinite(value) for value in values):
        raise ValueError("a figure is not finite")
    pick = min if higher_is_better else max
    index = values.index(pick(values))
    return values[index], index
