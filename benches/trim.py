"""Trim bench: the production trim procedure on transistors at one corner or mismatch sample."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import record  # noqa: E402
from zarquad import iq, trim  # noqa: E402

WANTED_HZ = 24.2e9
IMAGE_HZ = 23.8e9
PTRIM_IF_HZ = 3e9
PTRIM_SETTLE_S = 12 * record.LO_PERIOD_S
KIT_SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
# A singular-matrix warning inside gmin stepping, or a dynamic gmin stepping that fails and hands
# over to true gmin stepping, is not a failure as long as the operating point is then found. The
# kit's HBT thermal network gives NaN at the first Newton step of some operating points. The
# models' own messages can land mid-line, so the warning is recognised anywhere on its line.
NGSPICE_ERRORS = re.compile(
    r"^(error|.*simulation interrupted|.*timestep too small|.*source stepping failed|.*op failed"
    r"|.*iteration limit|.*solution failed|.*aborted|(?!.*warning:\s*singular matrix).*singular matrix)",
    re.I | re.M)


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None


def write_spiceinit(folder):
    kit = Path(KIT_SPICEINIT).read_text()
    osdi = [line.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")).replace("$PDK", "ihp-sg13g2")
            for line in kit.splitlines() if line.strip().startswith("osdi")]
    if not osdi:
        raise BenchError(f"no osdi lines in {KIT_SPICEINIT}")
    lines = ["set num_threads=1", "set ng_nomodcheck", *osdi, f"setcs sourcepath = ( $sourcepath {ROOT} )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, check=False)
    output = log.read_text(errors="replace")
    if result.returncode != 0 or NGSPICE_ERRORS.search(output):
        raise BenchError(f"ngspice failed on {deck.name}; see {log}")
    return output


def header(title, header_path, netlist_path):
    return "\n".join([title, f".include {header_path}", f".include {netlist_path}", ""])


def chain_record(folder, common, label, frequency, ptrim, gtrim):
    text = common + "\n".join([
        ".include cells/zq_mixer.spice",
        ".include benches/harness.inc",
        ".save v(ifip) v(ifin) v(ifqp) v(ifqn)",
        ".control",
        f"alterparam frf = {frequency:.6g}",
        f"alterparam ptrim = {ptrim}",
        f"alterparam gtrim = {gtrim}",
        "reset",
        "tran 1p 13n 0 2p",
        "let vi = v(ifip) - v(ifin)",
        "let vq = v(ifqp) - v(ifqn)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {label}.dat vi vq",
        ".endc",
        ".end",
        "",
    ])
    run_deck(folder, label, text)
    captured = record.if_record(record.load_dump(folder / f"{label}.dat"))
    path = folder / f"{label}.csv"
    iq.write_record(path, captured, header=f"{label}: {frequency / 1e9:.1f} GHz, PTRIM {ptrim}, GTRIM {gtrim}")
    return iq.read_record(path)


def code_figures(output, prefix):
    """Per-code figures printed by a sweep deck as 'prefix code name = value'."""
    table = {}
    for match in re.finditer(rf"^{prefix} (\d+) (\w+) = (\S+)", output, re.M):
        code, name, value = int(match[1]), match[2], float(match[3])
        table.setdefault(name, {})[code] = value
    return table


def column(table, name, deck):
    values = table.get(name, {})
    if sorted(values) != list(trim.CODES):
        raise BenchError(f"{deck} printed {name} for codes {sorted(values)}, not for all 16")
    return [values[code] for code in trim.CODES]


def ptrim_table(folder, common):
    text = common + (ROOT / "benches" / "trim_ptrim.inc").read_text()
    run_deck(folder, "ptrim_sweep", text)
    phase, gain = [], []
    for code in trim.CODES:
        columns = record.load_dump(folder / f"ptrim_{code}")
        grid, values = record.window(columns, start=PTRIM_SETTLE_S, span=2 / PTRIM_IF_HZ, step=record.LO_PERIOD_S / 4,
                                     average=record.LO_PERIOD_S)
        result = iq.analyse(iq.make_record(grid, values["vi"], values["vq"]), PTRIM_IF_HZ)
        phase.append(result.phase_error_deg)
        gain.append(result.gain_error_db)
    return trim.CodeTable.relative(phase, gain)


def gtrim_table(folder, common):
    text = common + (ROOT / "benches" / "trim_gtrim.inc").read_text()
    output = run_deck(folder, "gtrim_sweep", text)
    table = code_figures(output, "gtrim")
    lag = column(table, "lag_deg", "gtrim_sweep")
    gain = column(table, "gain_db", "gtrim_sweep")
    return trim.CodeTable.relative(lag, gain)


def main():
    folder, header_path, netlist_path = environment()
    write_spiceinit(folder)
    common = header("Zarquad trim bench", header_path, netlist_path)

    before = trim.measure(chain_record(folder, common, "wanted_before", WANTED_HZ, trim.NOMINAL, trim.NOMINAL),
                          chain_record(folder, common, "image_before", IMAGE_HZ, trim.NOMINAL, trim.NOMINAL),
                          record.IF_HZ)

    ptrim = ptrim_table(folder, common)
    gtrim = gtrim_table(folder, common)
    choice = trim.search(before.phase_error_deg, before.gain_error_db, ptrim, gtrim)

    after = trim.measure(chain_record(folder, common, "wanted_after", WANTED_HZ, choice.ptrim, choice.gtrim),
                         chain_record(folder, common, "image_after", IMAGE_HZ, choice.ptrim, choice.gtrim),
                         record.IF_HZ)
    first_rejection = after.rejection_db

    # second pass from the first codes
    # Each table is swept with the other word at 8 and adds to the other's, so a residual over half
    # a step of either word is searched again from where the part now sits, and the better
    # capture is kept.
    second_pass = 0
    if (abs(after.phase_error_deg) > ptrim.largest_step(ptrim.phase_deg) / 2
            or abs(after.gain_error_db) > gtrim.largest_step(gtrim.gain_db) / 2):
        retry = trim.search(after.phase_error_deg, after.gain_error_db, ptrim, gtrim,
                            start=(choice.ptrim, choice.gtrim))
        if (retry.ptrim, retry.gtrim) != (choice.ptrim, choice.gtrim):
            second_pass = 1
            second = trim.measure(
                chain_record(folder, common, "wanted_second", WANTED_HZ, retry.ptrim, retry.gtrim),
                chain_record(folder, common, "image_second", IMAGE_HZ, retry.ptrim, retry.gtrim),
                record.IF_HZ)
            if second.rejection_db > after.rejection_db:
                choice, after = retry, second

    low, high = ptrim.span(ptrim.phase_deg)
    gain_low, gain_high = gtrim.span(gtrim.gain_db)
    figures = {
        "irr_before_db": before.rejection_db,
        "phase_err_before_deg": before.phase_error_deg,
        "gain_err_before_db": before.gain_error_db,
        "ptrim_code": choice.ptrim,
        "gtrim_code": choice.gtrim,
        "range_limited": len(choice.range_limited),
        "irr_predicted_db": choice.rejection_db,
        "irr_first_pass_db": first_rejection,
        "second_pass": second_pass,
        "irr_after_db": after.rejection_db,
        "phase_err_after_deg": abs(after.phase_error_deg),
        "gain_err_after_db": after.gain_error_db,
        "ptrim_span_low_deg": low,
        "ptrim_span_high_deg": high,
        "ptrim_step_max_deg": ptrim.largest_step(ptrim.phase_deg),
        "gtrim_span_low_db": gain_low,
        "gtrim_span_high_db": gain_high,
        "gtrim_step_max_db": gtrim.largest_step(gtrim.gain_db),
    }
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if choice.range_limited:
        print(f"note: range-limited codes: {', '.join(choice.range_limited)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, iq.RecordError, ValueError) as error:
        sys.exit(f"trim: {error}")
