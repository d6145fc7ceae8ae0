"""Production trim: records at codes 8, a code search on the Verilog-A model, and the report after trim."""
import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from zarquad import iq
from zarquad.iq import predicted_rejection_db

CODES = range(16)
NOMINAL = 8
IF_HZ = 200e6


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Capture:
    """Imbalance and image rejection from the wanted and image records of one code pair."""

    phase_error_deg: float
    gain_error_db: float
    rejection_db: float


def measure(wanted, image, if_hz=IF_HZ):
    """Both records must be coherent and settled, or the capture is refused."""
    result = iq.analyse(wanted, if_hz)
    rejection = iq.image_rejection_db(wanted, image, if_hz)
    return Capture(result.phase_error_deg, result.gain_error_db, rejection)


def intake(wanted, image, if_hz=IF_HZ):
    """The tester's two records of one code pair, with I, Q and the tones checked for their order.

    The wanted tone lands on the upper side of I + jQ and the image tone on the lower side, so a
    record with I and Q swapped, or the two records swapped, shows on the wrong side.
    """
    if iq.analyse(wanted, if_hz).sideband_db <= 0:
        raise TrimError("the wanted record's tone is on the lower side of I + jQ: "
                        "I and Q swapped, or the image record given as the wanted one")
    if iq.analyse(image, if_hz).sideband_db >= 0:
        raise TrimError("the image record's tone is on the upper side of I + jQ: "
                        "I and Q swapped, or the wanted record given as the image one")
    return measure(wanted, image, if_hz)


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

    @property
    def frame(self):
        """The trim register's serial frame, PTRIM first and each word MSB first."""
        return f"{self.ptrim:04b} {self.gtrim:04b}"


def choose(grid):
    """Best code pair of a grid of (phase error, gain error) at every pair.

    Among pairs of equal image rejection the one nearest codes 8 wins.
    """
    missing = [(ptrim, gtrim) for ptrim in CODES for gtrim in CODES if (ptrim, gtrim) not in grid]
    if missing:
        raise TrimError(f"the search grid lacks {len(missing)} code pairs, the first {missing[0]}")
    best = None
    for (ptrim, gtrim), (phase, gain) in sorted(grid.items()):
        if not (math.isfinite(phase) and math.isfinite(gain)):
            raise TrimError(f"the search grid holds a value that is not finite at {ptrim}, {gtrim}")
        rejection = predicted_rejection_db(gain, phase)
        key = (rejection, -abs(ptrim - NOMINAL) - abs(gtrim - NOMINAL))
        if best is None or key > best[0]:
            best = (key, Choice(ptrim, gtrim, phase, gain, rejection))
    return best[1]


def plan(capture, parameters, folder, vdd, vddl, simulators=3):
    """Load the part's imbalance into the model and search the 256 code pairs on it.

    Returns the choice and the model's imbalance at every pair."""
    from zarquad import model

    part = parameters.loaded(capture.phase_error_deg, capture.gain_error_db)
    model.compile_model(folder)
    grid = model.imbalance_grid(folder, part, vdd, vddl, simulators)
    return choose(grid), grid


def save_grid(path, grid):
    rows = [{"ptrim": ptrim, "gtrim": gtrim, "phase_error_deg": phase, "gain_error_db": gain,
             "rejection_db": predicted_rejection_db(gain, phase)} for (ptrim, gtrim), (phase, gain) in sorted(grid.items())]
    Path(path).write_text(json.dumps(rows, indent=1) + "\n")


@dataclass(frozen=True)
class Report:
    before: Capture
    after: Capture
    choice: Choice

    @property
    def range_limited(self):
        return self.choice.range_limited


def confirm(before, wanted, image, choice, if_hz=IF_HZ):
    """The records at the chosen codes against those at codes 8."""
    return Report(before, intake(wanted, image, if_hz), choice)


def save_plan(path, before, choice):
    Path(path).write_text(json.dumps({"before": asdict(before), "choice": asdict(choice)}, indent=1) + "\n")


def load_plan(path):
    try:
        saved = json.loads(Path(path).read_text())
        return Capture(**saved["before"]), Choice(**saved["choice"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TrimError(f"{path} is not a trim plan written by this procedure ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zarquad.trim", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    search = commands.add_parser("search", help="codes 8 records in, chosen codes out")
    search.add_argument("model", help="model parameters of the part's corner (JSON from the model bench)")
    search.add_argument("wanted", help="record of the 24.2 GHz tone at codes 8 (CSV of time, I, Q)")
    search.add_argument("image", help="record of the 23.8 GHz tone at codes 8")
    search.add_argument("--vdd", type=float, default=3.3)
    search.add_argument("--vddl", type=float, default=1.2)
    search.add_argument("--work", default="build/trim", help="folder for the model runs")
    search.add_argument("--out", default="trim_plan.json", help="where the chosen codes are written")
    search.add_argument("--simulators", type=int, default=3, help="model runs at once")
    report = commands.add_parser("report", help="records at the chosen codes in, figures out")
    report.add_argument("plan", help="the file written by search")
    report.add_argument("wanted", help="record of the 24.2 GHz tone at the chosen codes")
    report.add_argument("image", help="record of the 23.8 GHz tone at the chosen codes")
    arguments = parser.parse_args(argv)

    from zarquad import model

    try:
        if arguments.command == "search":
            parameters = model.Parameters.load(arguments.model)
            before = intake(iq.read_record(arguments.wanted), iq.read_record(arguments.image))
            choice, _ = plan(before, parameters, Path(arguments.work), arguments.vdd, arguments.vddl,
                             max(1, arguments.simulators))
            save_plan(arguments.out, before, choice)
            print(f"PTRIM = {choice.ptrim}")
            print(f"GTRIM = {choice.gtrim}")
            print(f"frame = {choice.frame}")
            print(f"irr_before_db = {before.rejection_db:.2f}")
            print(f"irr_predicted_db = {choice.rejection_db:.2f}")
        else:
            before, choice = load_plan(arguments.plan)
            result = confirm(before, iq.read_record(arguments.wanted), iq.read_record(arguments.image), choice)
            print(f"PTRIM = {choice.ptrim}")
            print(f"GTRIM = {choice.gtrim}")
            print(f"irr_before_db = {result.before.rejection_db:.2f}")
            print(f"irr_after_db = {result.after.rejection_db:.2f}")
            print(f"phase_err_before_deg = {result.before.phase_error_deg:.3f}")
            print(f"phase_err_after_deg = {result.after.phase_error_deg:.3f}")
            for name in result.range_limited:
                print(f"note: {name} ended at the end of its range")
    except (OSError, ValueError, KeyError, TypeError, model.ModelError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
