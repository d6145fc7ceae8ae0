"""Trim code search from measured imbalance and per-code tables."""
import math
from dataclasses import dataclass

from zarquad import iq
from zarquad.iq import predicted_rejection_db

CODES = range(16)
NOMINAL = 8


@dataclass(frozen=True)
class CodeTable:
    """Per-code shifts of one trim word, taken relative to the nominal code.

    phase_deg is the added lag of Q behind I at the IF, gain_db the added Q over I gain.
    """

    phase_deg: tuple
    gain_db: tuple

    def __post_init__(self):
        if len(self.phase_deg) != len(CODES) or len(self.gain_db) != len(CODES):
            raise ValueError("a trim table needs one entry for each of the 16 codes")
        values = list(self.phase_deg) + list(self.gain_db)
        if any(not math.isfinite(value) for value in values):
            raise ValueError("a trim table holds a value that is not finite")

    @classmethod
    def relative(cls, phase_deg, gain_db):
        return cls(tuple(phase_deg), tuple(gain_db)).about(NOMINAL)

    def about(self, code):
        """The same table taken relative to another code, for a search that starts there."""
        return CodeTable(tuple(value - self.phase_deg[code] for value in self.phase_deg),
                         tuple(value - self.gain_db[code] for value in self.gain_db))

    def span(self, values):
        return min(values), max(values)

    def largest_step(self, values):
        return max(abs(values[code + 1] - values[code]) for code in range(len(CODES) - 1))


@dataclass(frozen=True)
class Capture:
    """Imbalance and image rejection from the wanted and image records of one code pair."""

    phase_error_deg: float
    gain_error_db: float
    rejection_db: float


def measure(wanted, image, if_hz):
    """Both records must be coherent and settled, or the capture is refused."""
    result = iq.analyse(wanted, if_hz)
    rejection = iq.image_rejection_db(wanted, image, if_hz)
    return Capture(result.phase_error_deg, result.gain_error_db, rejection)


@dataclass(frozen=True)
class Choice:
    ptrim: int
    gtrim: int
    phase_error_deg: float
    gain_error_db: float
    rejection_db: float

    @property
    def range_limited(self):
        return [name for name, code in (("PTRIM", self.ptrim), ("GTRIM", self.gtrim)) if code in (0, 15)]


def predict(phase_error_deg, gain_error_db, ptrim_table, gtrim_table, ptrim, gtrim):
    phase = phase_error_deg + ptrim_table.phase_deg[ptrim] + gtrim_table.phase_deg[gtrim]
    gain = gain_error_db + ptrim_table.gain_db[ptrim] + gtrim_table.gain_db[gtrim]
    return phase, gain


def search(phase_error_deg, gain_error_db, ptrim_table, gtrim_table, start=(NOMINAL, NOMINAL)):
    """Best of the 256 code pairs for the imbalance measured at the start codes."""
    ptrim_table, gtrim_table = ptrim_table.about(start[0]), gtrim_table.about(start[1])
    best = None
    for ptrim in CODES:
        for gtrim in CODES:
            phase, gain = predict(phase_error_deg, gain_error_db, ptrim_table, gtrim_table, ptrim, gtrim)
            rejection = predicted_rejection_db(gain, phase)
            key = (rejection, -abs(ptrim - start[0]) - abs(gtrim - start[1]))
            if best is None or key > best[0]:
                best = (key, Choice(ptrim, gtrim, phase, gain, rejection))
    return best[1]
