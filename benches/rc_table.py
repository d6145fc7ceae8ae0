"""Table of make rc-check: the LO core extracted with resistance against capacitance only."""
import math
import re
import sys
from pathlib import Path

BENCH = "rc_check"
CORNERS = ("tt", "ss_cold")
EXTRACTIONS = (("rc", "RC"), ("c", "C only"))
LIMITERS = (("i", "I"), ("q", "Q"))
STAGES = (1, 2, 3)
CODES = range(16)
NOMINAL = 8


class TableError(RuntimeError):
    pass


def read_figures(path):
    if not path.is_file():
        raise TableError(f"no {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise TableError(f"{path}: {match[1]} reads '{match[2]}'")
        figures[match[1]] = value
    return figures


def lookup(figures, name, where):
    if name not in figures:
        raise TableError(f"{where}: no figure {name}")
    return figures[name]


def rows(figures, where, resistive):
    """(label, value text) in table order, for one extraction at one corner."""
    def get(name):
        return lookup(figures, name, where)

    # Without resistance every supply piece is the pin, so its drop is zero by construction.
    def drop(value):
        return f"{value:.1f}" if resistive or value != 0 else "0 (pin)"

    out = []
    for letter, label in LIMITERS:
        for stage in STAGES:
            out.append((f"{label} stage {stage} VCC drop at the load head (mV)", drop(get(f"vcc_drop_{letter}{stage}_mv"))))
        for stage in STAGES:
            rise = max(get(f"gnd_rise_{letter}{stage}{side}_mv") for side in "ab")
            out.append((f"{label} stage {stage} ground rise at the tail sources, larger half (mV)", drop(rise)))
        for stage in STAGES:
            out.append((f"{label} stage {stage} current (mA)", f"{get(f'current_{letter}{stage}_ma'):.3f}"))
        out.append((f"{label} limiter current (mA)", f"{get(f'current_{letter}_ma'):.3f}"))
    out.append(("I drive at PTRIM 8 (V peak differential)", f"{get('drive_i_v'):.3f}"))
    out.append(("Q drive at PTRIM 8 (V peak differential)", f"{get('drive_q_v'):.3f}"))
    out.append(("quad_err_deg at PTRIM 8 (deg)", f"{get('quad_err_deg'):.2f}"))
    phases = [get(f"iq_phase_deg_{code}") for code in CODES]
    out.append(("PTRIM span, code 0 against code 8 (deg)", f"{phases[0] - phases[NOMINAL]:+.2f}"))
    out.append(("PTRIM span, code 15 against code 8 (deg)", f"{phases[-1] - phases[NOMINAL]:+.2f}"))
    step = max(abs(phases[code + 1] - phases[code]) for code in range(len(phases) - 1))
    out.append(("largest PTRIM step (deg)", f"{step:.2f}"))
    out.append(("wire resistors in the extracted core", f"{get('wire_resistors'):.0f}"))
    out.append(("tail fingers found", f"{get('tail_fingers'):.0f}"))
    return out


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: rc_table.py RUN_FOLDER")
    folder = Path(argv[1])
    columns, header = [], ["Figure"]
    for corner in CORNERS:
        for extraction, label in EXTRACTIONS:
            path = folder / extraction / "spec" / BENCH / corner / "command.log"
            figures = read_figures(path)
            # a run on the wrong extraction would compare a netlist with itself
            resistors = lookup(figures, "wire_resistors", path)
            if (extraction == "rc") != (resistors > 0):
                raise TableError(f"{path}: {resistors:.0f} wire resistors in a {label} extraction")
            columns.append(rows(figures, path, extraction == "rc"))
            header.append(f"{corner} {label}")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for index, (label, _) in enumerate(columns[0]):
        lines.append("| " + " | ".join([label] + [column[index][1] for column in columns]) + " |")
    text = "\n".join(lines) + "\n"
    (folder / "table.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TableError as error:
        sys.exit(f"rc_table: {error}")
