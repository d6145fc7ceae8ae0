"""Model bench: block fits, the Verilog-A model, and the model against one whole-chain run on transistors."""
import concurrent.futures
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import record  # noqa: E402
import trim as trim_bench  # noqa: E402
from zarquad import iq, model, trim  # noqa: E402

BenchError = trim_bench.BenchError

GM_POWERS_DBM = (-40, -20, -15, -12, -9, -6)
GM_HZ = 24.2e9
GM_SETTLE_PERIODS = 36
QUAD_RF_HZ = 27e9
QUAD_IF_HZ = 3e9
LO_PERIOD_S = 1 / model.LO_HZ
# The PTRIM sweep is the longest block run, so its codes are shared between three simulators.
QUAD_GROUPS = ((0, 1, 2, 3, 4, 5), (6, 7, 8, 9, 10), (11, 12, 13, 14, 15))
QUAD_SWEEP = "foreach code " + " ".join(str(code) for code in trim.CODES)
# Image rejection depends on the size of the phase and gain errors and hardly on their signs, so
# the signed errors at this pair are printed beside it. A table of the wrong sign shows there.
OFF_NOMINAL = (12, 4)
# ZARQUAD_SIMULATORS lowers the count on a machine shared with other runs.
SIMULATORS = max(1, int(os.environ.get("ZARQUAD_SIMULATORS", "3")))


def corner_supplies():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None


def periods_record(columns, names, frequency, settle, count, samples):
    """A record of whole periods of one tone, after settling, checked for settling."""
    period = 1 / frequency
    grid, values = record.window(columns, start=settle * period, span=count * period, step=period / samples)
    captured = iq.make_record(grid, values[names[0]], values[names[1]])
    iq.check_coherent(captured, frequency)
    iq.check_settled(captured, frequency)
    return captured


def tone(captured, frequency, channel="i"):
    return iq.fit_tone(getattr(captured, channel), captured, frequency)


def gm_runs(folder, common):
    trim_bench.run_deck(folder, "model_gm", common + (ROOT / "benches" / "model_gm.inc").read_text())


def gm_fit():
    amplitudes, currents = [], []
    for power in GM_POWERS_DBM:
        columns = record.load_dump(f"gm_24g2_{power}")
        current = periods_record(columns, ("ii", "iq"), GM_HZ, GM_SETTLE_PERIODS, 24, 32)
        pins = periods_record(columns, ("vrf", "vrf"), GM_HZ, GM_SETTLE_PERIODS, 24, 32)
        amplitudes.append(tone(pins, GM_HZ).amplitude)
        currents.append(tone(current, GM_HZ).amplitude)
    columns = record.load_dump("gm_27g_-40")
    current = periods_record(columns, ("ii", "iq"), QUAD_RF_HZ, GM_SETTLE_PERIODS, 24, 32)
    pins = periods_record(columns, ("vrf", "vrf"), QUAD_RF_HZ, GM_SETTLE_PERIODS, 24, 32)
    return model.Transconductor(tuple(amplitudes), tuple(currents),
                                tone(current, QUAD_RF_HZ).amplitude / tone(pins, QUAD_RF_HZ).amplitude)


def quad_runs(folder, common, codes):
    text = (ROOT / "benches" / "model_quad.inc").read_text()
    if QUAD_SWEEP not in text:
        raise BenchError(f"model_quad.inc has no line '{QUAD_SWEEP}' to split")
    text = text.replace(QUAD_SWEEP, "foreach code " + " ".join(str(code) for code in codes))
    trim_bench.run_deck(folder, f"model_quad_{codes[0]}", common + text)


def quad_fit():
    phase, gain = {}, {}
    for code in trim.CODES:
        columns = record.load_dump(f"quad_{code}")
        grid, values = record.window(columns, start=12 * LO_PERIOD_S, span=2 / QUAD_IF_HZ, step=LO_PERIOD_S / 4,
                                     average=LO_PERIOD_S)
        result = iq.analyse(iq.make_record(grid, values["ii"], values["iq"]), QUAD_IF_HZ)
        phase[code], gain[code] = result.phase_error_deg, result.gain_error_db
        if code == trim.NOMINAL:
            # Each IF sample is the mean over one LO period, which at 3 GHz takes the tone down by
            # sinc(1/8), 0.22 dB. The conversion needs the tone itself.
            if_current = result.tone_i.amplitude / float(np.sinc(QUAD_IF_HZ * LO_PERIOD_S))
            # 16 LO periods hold 18 RF periods
            pins = periods_record(columns, ("vrf", "vrf"), QUAD_RF_HZ, 13.5, 18, 16)
            drive = periods_record(columns, ("vli", "vlq"), model.LO_HZ, 12, 16, 24)
    quads = model.Quads(phase, gain, if_current, tone(pins, QUAD_RF_HZ).amplitude)
    return quads, (tone(drive, model.LO_HZ).amplitude, tone(drive, model.LO_HZ, "q").amplitude)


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


def load_run(folder, common):
    return trim_bench.run_deck(folder, "model_if", common + (ROOT / "benches" / "model_if.inc").read_text())


def load_fit(output):
    table = code_figures(output, "if")
    columns = {name: column(table, name, "model_if") for name in ("zi_re", "zi_im", "zq_re", "zq_im")}
    probes = {match[1]: float(match[2]) for match in re.finditer(r"^probe (\w+) = (\S+)", output, re.M)}
    if set(probes) != {"zout_re", "zout_im"}:
        raise BenchError(f"model_if printed probes {sorted(probes)}, not zout_re and zout_im")
    pin_dc = table.get("pin_dc_v", {}).get(trim.NOMINAL)
    if pin_dc is None:
        raise BenchError(f"model_if printed no pin_dc_v at code {trim.NOMINAL}")
    return model.Loads(
        i_channel={code: complex(columns["zi_re"][code], columns["zi_im"][code]) for code in trim.CODES},
        q_channel={code: complex(columns["zq_re"][code], columns["zq_im"][code]) for code in trim.CODES},
        output_impedance=complex(probes["zout_re"], probes["zout_im"]),
        pin_dc_v=pin_dc)


def chain_run(folder, common):
    """The chain bench's own deck, codes 8, with the RF at the pins."""
    body = (ROOT / "benches" / "chain.sp").read_text().split("\n", 1)[1]
    trim_bench.run_deck(folder, "chain", common + body)


def run_all(jobs):
    """Run (name, function) jobs on at most SIMULATORS simulators; a failure stops the bench."""
    results, times = {}, {}
    with concurrent.futures.ThreadPoolExecutor(SIMULATORS) as pool:
        def timed(function):
            start = time.monotonic()
            value = function()
            return value, time.monotonic() - start

        pending = {pool.submit(timed, function): name for name, function in jobs}
        try:
            for future in concurrent.futures.as_completed(pending):
                results[pending[future]], times[pending[future]] = future.result()
        except BaseException:
            for future in pending:
                future.cancel()
            raise
    return results, times


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


def main():
    folder, header_path, netlist_path = trim_bench.environment()
    vdd, vddl = corner_supplies()
    trim_bench.write_spiceinit(folder)
    common = trim_bench.header("Zarquad model bench", header_path, netlist_path)
    ptrim_off, gtrim_off = OFF_NOMINAL
    label = f"p{ptrim_off}_g{gtrim_off}"

    # block runs and the transistor chain
    jobs = [
        ("gm", lambda: gm_runs(folder, common)),
        ("if", lambda: load_run(folder, common)),
        ("chain", lambda: chain_run(folder, common)),
        ("wanted", lambda: trim_bench.chain_record(folder, common, f"wanted_{label}", model.WANTED_HZ,
                                                   ptrim_off, gtrim_off)),
        ("image", lambda: trim_bench.chain_record(folder, common, f"image_{label}", model.IMAGE_HZ,
                                                  ptrim_off, gtrim_off)),
    ]
    jobs += [(f"quad {codes[0]}-{codes[-1]}", lambda codes=codes: quad_runs(folder, common, codes))
             for codes in QUAD_GROUPS]
    results, times = run_all(jobs)
    for name, seconds in times.items():
        print(f"note: {name} ran for {seconds:.0f} s")

    # fits
    quads, drive = quad_fit()
    parameters = model.fit(gm_fit(), quads, load_fit(results["if"]))
    for name, table in (("PTRIM phase", parameters.ptrim_deg), ("GTRIM gain", parameters.gtrim_db)):
        if model.reversed_steps(table):
            print(f"note: {name} steps run backwards after codes {model.reversed_steps(table)}")
    (folder / "model_parameters.spice").write_text(parameters.card())
    parameters.save(folder / "model_parameters.json")

    # the model
    model_folder = folder / "model"
    model.compile_model(model_folder)
    name = "model_p8_g8"
    columns = model.simulate(model_folder, name, model.deck(parameters, trim.NOMINAL, trim.NOMINAL, model.WANTED_HZ,
                                                            vdd, vddl, name))
    model_result, model_gains = record.conversion(columns, model.WANTED_HZ)
    model_off = model.capture(model_folder, parameters, ptrim_off, gtrim_off, vdd, vddl)

    # transistors
    result, gains = record.conversion(record.load_dump("chain.dat"), model.WANTED_HZ)
    off = trim.measure(results["wanted"], results["image"], model.IF_HZ)

    print_figures({
        "cg_i_db": gains[0],
        "cg_q_db": gains[1],
        "model_cg_i_db": model_gains[0],
        "model_cg_q_db": model_gains[1],
        "cg_error_db": max(abs(model_gains[0] - gains[0]), abs(model_gains[1] - gains[1])),
        "phase_err_deg": result.phase_error_deg,
        "model_phase_err_deg": model_result.phase_error_deg,
        "phase_err_diff_deg": model_result.phase_error_deg - result.phase_error_deg,
        "gain_err_db": result.gain_error_db,
        "model_gain_err_db": model_result.gain_error_db,
        "gain_err_diff_db": model_result.gain_error_db - result.gain_error_db,
        f"irr_{label}_db": off.rejection_db,
        f"model_irr_{label}_db": model_off.rejection_db,
        f"irr_{label}_diff_db": model_off.rejection_db - off.rejection_db,
        f"phase_err_{label}_deg": off.phase_error_deg,
        f"model_phase_err_{label}_deg": model_off.phase_error_deg,
        f"gain_err_{label}_db": off.gain_error_db,
        f"model_gain_err_{label}_db": model_off.gain_error_db,
        "fit_gm_ms": parameters.gm * 1e3,
        "fit_i_sat_ma": parameters.i_sat * 1e3,
        "fit_lo_swing": parameters.lo_gain * model.LO_PIN_V,
        "fit_quad_drive_i_v": drive[0],
        "fit_quad_drive_q_v": drive[1],
        "fit_r_if_ohm": parameters.r_if,
        "fit_f_if_ghz": parameters.f_if / 1e9,
        "fit_r_out_ohm": parameters.r_out,
        "fit_v_out_v": parameters.v_out,
        "fit_phase_error_deg": parameters.phase_error_deg,
        "fit_gain_error_db": parameters.gain_error_db,
        "fit_ptrim_low_deg": min(parameters.ptrim_deg),
        "fit_ptrim_high_deg": max(parameters.ptrim_deg),
        "fit_gtrim_low_db": min(parameters.gtrim_db),
        "fit_gtrim_high_db": max(parameters.gtrim_db),
        "fit_q_pole_low_ghz": min(parameters.gtrim_pole) / 1e9,
        "fit_q_pole_high_ghz": max(parameters.gtrim_pole) / 1e9,
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, iq.RecordError, model.ModelError, ValueError) as error:
        sys.exit(f"model: {error}")
