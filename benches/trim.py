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
from zarquad import iq, model, trim  # noqa: E402

WANTED_HZ = 24.2e9
IMAGE_HZ = 23.8e9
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


def largest_step(table):
    return max(abs(table[code + 1] - table[code]) for code in range(len(table) - 1))


def records_and_model(folder, common):
    """Tester records at codes 8 and the model's parameters from this part's own block runs."""
    # benches/model.py imports this file, so it is imported here and not at the top
    import model as model_bench

    nominal = trim.NOMINAL
    jobs = [
        ("wanted_before", lambda: chain_record(folder, common, "wanted_before", WANTED_HZ, nominal, nominal)),
        ("image_before", lambda: chain_record(folder, common, "image_before", IMAGE_HZ, nominal, nominal)),
        ("gm", lambda: model_bench.gm_runs(folder, common)),
        ("if", lambda: model_bench.load_run(folder, common)),
    ]
    jobs += [(f"quad {codes[0]}-{codes[-1]}", lambda codes=codes: model_bench.quad_runs(folder, common, codes))
             for codes in model_bench.QUAD_GROUPS]
    results, _ = model_bench.run_all(jobs)
    quads, _ = model_bench.quad_fit()
    parameters = model.fit(model_bench.gm_fit(), quads, model_bench.load_fit(results["if"]))
    parameters.save(folder / "model_parameters.json")
    return results["wanted_before"], results["image_before"], parameters


def main():
    import model as model_bench

    folder, header_path, netlist_path = environment()
    vdd, vddl = model_bench.corner_supplies()
    write_spiceinit(folder)
    common = header("Zarquad trim bench", header_path, netlist_path)
    wanted, image, parameters = records_and_model(folder, common)

    # search on the model
    before = trim.intake(wanted, image)
    choice, grid = trim.plan(before, parameters, folder / "model", vdd, vddl, model_bench.SIMULATORS)
    trim.save_grid(folder / "model_grid.json", grid)

    # confirmation on transistors
    # At codes 8 the records at codes 8 are already the part at its chosen codes.
    if (choice.ptrim, choice.gtrim) == (trim.NOMINAL, trim.NOMINAL):
        results = {"wanted_after": wanted, "image_after": image}
        print("note: codes 8 chosen, so the records at codes 8 confirm them")
    else:
        jobs = [(name, lambda name=name, frequency=frequency: chain_record(folder, common, name, frequency,
                                                                          choice.ptrim, choice.gtrim))
                for name, frequency in (("wanted_after", WANTED_HZ), ("image_after", IMAGE_HZ))]
        results, _ = model_bench.run_all(jobs)
    report = trim.confirm(before, results["wanted_after"], results["image_after"], choice)
    after = report.after

    figures = {
        "irr_before_db": before.rejection_db,
        "phase_err_before_deg": before.phase_error_deg,
        "gain_err_before_db": before.gain_error_db,
        "ptrim_code": choice.ptrim,
        "gtrim_code": choice.gtrim,
        "range_limited": len(report.range_limited),
        "irr_predicted_db": choice.rejection_db,
        "irr_after_db": after.rejection_db,
        "phase_err_after_deg": abs(after.phase_error_deg),
        "gain_err_after_db": after.gain_error_db,
        "ptrim_span_low_deg": min(parameters.ptrim_deg),
        "ptrim_span_high_deg": max(parameters.ptrim_deg),
        "ptrim_step_max_deg": largest_step(parameters.ptrim_deg),
        "gtrim_span_low_db": min(parameters.gtrim_db),
        "gtrim_span_high_db": max(parameters.gtrim_db),
        "gtrim_step_max_db": largest_step(parameters.gtrim_db),
    }
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for name in report.range_limited:
        print(f"note: {name} ended at the end of its range")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, iq.RecordError, model.ModelError, ValueError) as error:
        sys.exit(f"trim: {error}")
