"""Model search against transistors over the codes around the model's choice, for one part."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
import trim as trim_bench  # noqa: E402
from zarquad import iq, model, trim  # noqa: E402

REACH = 2


def main():
    folder, header_path, netlist_path = trim_bench.environment()
    vdd, vddl = model_bench.corner_supplies()
    trim_bench.write_spiceinit(folder)
    common = trim_bench.header("Zarquad trim comparison", header_path, netlist_path)
    wanted, image, parameters = trim_bench.records_and_model(folder, common)
    before = trim.intake(wanted, image)
    choice, grid = trim.plan(before, parameters, folder / "model", vdd, vddl, model_bench.SIMULATORS)
    trim.save_grid(folder / "model_grid.json", grid)

    # every pair within reach of the model's choice, wanted tone on transistors
    pairs = [(ptrim, gtrim) for ptrim in range(choice.ptrim - REACH, choice.ptrim + REACH + 1)
             for gtrim in range(choice.gtrim - REACH, choice.gtrim + REACH + 1)
             if ptrim in trim.CODES and gtrim in trim.CODES]
    jobs = [(pair, lambda pair=pair: trim_bench.chain_record(folder, common, f"wanted_p{pair[0]}_g{pair[1]}",
                                                             trim_bench.WANTED_HZ, *pair))
            for pair in pairs]
    records, _ = model_bench.run_all(jobs)
    measured = {}
    for pair in pairs:
        result = iq.analyse(records[pair], trim.IF_HZ)
        measured[pair] = (result.phase_error_deg, result.gain_error_db)
        print(f"pair {pair[0]} {pair[1]} irr_db = {iq.predicted_rejection_db(result.gain_error_db, result.phase_error_deg):.4g}")
    best = max(pairs, key=lambda pair: (iq.predicted_rejection_db(measured[pair][1], measured[pair][0]),
                                        -abs(pair[0] - choice.ptrim) - abs(pair[1] - choice.gtrim)))

    # both ends confirmed with the image tone
    ends = {"model": (choice.ptrim, choice.gtrim), "best": best}
    jobs = [(name, lambda pair=pair, name=name: trim_bench.chain_record(folder, common, f"image_{name}",
                                                                       trim_bench.IMAGE_HZ, *pair))
            for name, pair in ends.items()]
    images, _ = model_bench.run_all(jobs)
    rejection = {name: trim.measure(records[pair], images[name]).rejection_db for name, pair in ends.items()}

    figures = {
        "irr_before_db": before.rejection_db,
        "phase_err_before_deg": before.phase_error_deg,
        "gain_err_before_db": before.gain_error_db,
        "model_ptrim": choice.ptrim,
        "model_gtrim": choice.gtrim,
        "model_irr_predicted_db": choice.rejection_db,
        "best_ptrim": best[0],
        "best_gtrim": best[1],
        "irr_model_choice_db": rejection["model"],
        "irr_best_db": rejection["best"],
        "irr_shortfall_db": rejection["best"] - rejection["model"],
        "pairs_run": len(pairs),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (trim_bench.BenchError, iq.RecordError, model.ModelError, ValueError) as error:
        sys.exit(f"trim_compare: {error}")
