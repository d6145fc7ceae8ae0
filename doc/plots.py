"""Datasheet plots from the named runs of make datasheet (python3 doc/plots.py build/datasheet)."""
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from zarquad import model  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100
POWERS_DBM = (-40, -12, -9, -6)
RF_OHM = 100


class RunError(RuntimeError):
    pass


def figures(path):
    if not path.is_file():
        raise RunError(f"no log at {path}")
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", path.read_text(), re.M)}


def need(found, names, path):
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path} lacks {', '.join(missing)}")
    return [found[name] for name in names]


class Runs:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.commit = (self.folder / "commit").read_text().strip()
        self.wall = {}
        for line in (self.folder / "wall_times").read_text().splitlines():
            name, seconds, status = line.split()
            self.wall[name] = (int(seconds), int(status))

    def label(self, name, command):
        if name not in self.wall:
            raise RunError(f"{self.folder / 'wall_times'} has no {name} run")
        return f"{self.folder / name}, signoff sim {command}, commit {self.commit}"

    def spec(self, bench):
        return self.folder / bench / "spec" / bench


def caption(figure, *lines):
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.35", ha="left", va="bottom")


def save(figure, name):
    path = HERE / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path.relative_to(HERE.parent)}: {path.stat().st_size // 1024} kB")


# model transfer at the pins

def load_divider(frequency, r_out):
    load = 1 / (1 / model.LOAD_OHM + 2j * math.pi * frequency * model.LOAD_F)
    return load / (r_out + load)


def conversion(parameters, frequency, pole, gain_db=0.0):
    """Small-signal conversion gain of the model in dB, differential IF over differential RF at the pins."""
    lo = float(model.fundamental(parameters.lo_gain * model.LO_PIN_V)) / 2
    transfer = parameters.r_if / (1 + 1j * frequency / pole) * load_divider(frequency, parameters.r_out)
    return 20 * np.log10(parameters.gm * lo * np.abs(transfer)) + gain_db, np.angle(transfer, deg=True)


def rf_pin_amplitude(power_dbm):
    """Differential amplitude at a matched 100 ohm input for this available power."""
    return np.sqrt(2 * RF_OHM * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


# plots

def compression(runs, parameters):
    path = runs.spec("p1db") / "tt" / "post.log"
    found = figures(path)
    gain_i = need(found, [f"cg_i_m{abs(power)}dbm_db" for power in POWERS_DBM], path)
    gain_q = need(found, [f"cg_q_m{abs(power)}dbm_db" for power in POWERS_DBM], path)
    (p1db,) = need(found, ["p1db_dbm"], path)

    powers = np.linspace(-40, -3, 200)
    amplitude = rf_pin_amplitude(powers)
    drive = parameters.gm * amplitude / parameters.i_sat
    small, _ = conversion(parameters, model.IF_HZ, parameters.f_if)
    curve = small + 20 * np.log10(parameters.i_sat * model.fundamental(drive) / (parameters.gm * amplitude))

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(POWERS_DBM, gain_i, "o", markersize=7, label="I, transistors")
    axis.plot(POWERS_DBM, gain_q, "s", markersize=9, markerfacecolor="none", label="Q, transistors")
    axis.plot(powers, curve, "-", color="0.5", linewidth=1, label="model, tanh fit of the trim run")
    reference = min(gain_i[0], gain_q[0]) - 1
    axis.axhline(reference, color="0.7", linestyle=":", linewidth=1)
    axis.axvline(p1db, color="C3", linestyle=":", linewidth=1)
    axis.annotate(f"P1dB {p1db:.1f} dBm", (p1db, reference), textcoords="offset points", xytext=(-70, -14),
                  fontsize=8, color="C3")
    axis.set_xlabel("available RF power (dBm), 100 ohm differential source")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Conversion gain against RF power, tt, codes 8", fontsize=10)
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    caption(figure, "Transistors: " + runs.label("p1db", "p1db --corner tt"),
            "Model: model_parameters.json, " + runs.label("trim", "trim --corner tt"))
    save(figure, "ds_compression.png")


def temperature(runs):
    points = {}
    for folder in sorted(runs.spec("chain").iterdir()):
        log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
        match = re.search(r"^Circuit: \* run at tt, ([\d.]+) v, (-?[\d.]+) c", log, re.M)
        if not match:
            raise RunError(f"{folder / 'run.log'} does not say its supply and temperature")
        (power,) = need(figures(folder / "run.log"), ["power_mw"], folder / "run.log")
        values = need(figures(folder / "post.log"), ["cg_i_db", "cg_q_db", "sideband_db"], folder / "post.log")
        points[(float(match[1]), float(match[2]))] = (*values, power)
    supplies = sorted({vdd for vdd, _ in points})
    temperatures = sorted({temp for _, temp in points})
    if len(points) != 6 or supplies != [3.0, 3.6] or temperatures != [-40.0, 27.0, 85.0]:
        raise RunError(f"chain runs at {sorted(points)}, not at 3.0 and 3.6 V and -40, 27 and 85 C")

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for color, vdd in zip(("C0", "C1"), supplies):
        rows = np.array([points[(vdd, temp)] for temp in temperatures])
        left.plot(temperatures, rows[:, 0], "o-", color=color, label=f"I, {vdd:.1f} V")
        left.plot(temperatures, rows[:, 1], "s--", color=color, markerfacecolor="none", label=f"Q, {vdd:.1f} V")
        right.plot(temperatures, rows[:, 2], "o-", color=color, label=f"{vdd:.1f} V")
    left.set_ylabel("conversion gain (dB)")
    left.set_title("Conversion gain", fontsize=10)
    right.set_ylabel("sideband selection of I + jQ (dB)")
    right.set_title("Sideband selection", fontsize=10)
    for axis in (left, right):
        axis.set_xlabel("temperature (C)")
        axis.set_xticks(temperatures)
        axis.grid(True, alpha=0.4)
        axis.legend(fontsize=8)
    figure.suptitle("tt process, PTRIM and GTRIM 8, -40 dBm RF", fontsize=10)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, "Transistors: " + runs.label("chain", "chain --corner tt --at temp=-40,27,85 --at vdd=3.0,3.6"))
    save(figure, "ds_temperature.png")
    return points


def image_rejection(runs):
    folder = runs.spec("trim") / "tt"
    rows = json.loads((folder / "model_grid.json").read_text())
    grid = np.full((16, 16), np.nan)
    for row in rows:
        grid[row["ptrim"], row["gtrim"]] = row["rejection_db"]
    if np.isnan(grid).any():
        raise RunError(f"{folder / 'model_grid.json'} lacks some code pairs")
    chosen = need(figures(folder / "command.log"), ["ptrim_code", "gtrim_code", "irr_before_db", "irr_predicted_db",
                                                    "irr_after_db"], folder / "command.log")
    ptrim, gtrim, before, predicted, after = chosen

    figure, axis = plt.subplots(figsize=SIZE)
    codes = np.arange(17) - 0.5
    mesh = axis.pcolormesh(codes, codes, grid, cmap="viridis", vmin=20, vmax=60, shading="flat")
    contour = axis.contour(np.arange(16), np.arange(16), grid, levels=[30, 40], colors=["white", "0.85"],
                           linewidths=1)
    axis.clabel(contour, fmt="%.0f dB", fontsize=7)
    axis.plot(8, 8, "o", markersize=9, markerfacecolor="none", markeredgecolor="white")
    axis.plot(gtrim, ptrim, "x", markersize=9, color="C3", markeredgewidth=2)
    axis.set_xlabel("GTRIM")
    axis.set_ylabel("PTRIM")
    axis.set_xticks(range(0, 16, 2))
    axis.set_yticks(range(0, 16, 2))
    figure.colorbar(mesh, ax=axis, label="image rejection, model (dB)")
    axis.set_title("Model's image rejection over the trim codes, for the part of the tt trim run", fontsize=9)
    caption(figure, f"Codes 8 (o): {before:.1f} dB on transistors. Chosen PTRIM {int(ptrim)}, GTRIM {int(gtrim)} (x): "
                    f"{predicted:.1f} dB on the model, {after:.1f} dB on transistors after trim",
            "Model: model_grid.json, " + runs.label("trim", "trim --corner tt"))
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, "ds_image_rejection.png")


def if_response(runs, parameters):
    frequencies = np.logspace(7, 10, 300)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(2, 1))
    gain_i, phase_i = conversion(parameters, frequencies, parameters.f_if)
    upper.semilogx(frequencies / 1e9, gain_i, color="C0", label="I, GTRIM 8")
    for code, style in ((0, ":"), (8, "--"), (15, "-.")):
        gain_q, phase_q = conversion(parameters, frequencies, parameters.gtrim_pole[code],
                                     parameters.gain_error_db + parameters.gtrim_db[code])
        upper.semilogx(frequencies / 1e9, gain_q, style, color="C1", label=f"Q, GTRIM {code}")
        lower.semilogx(frequencies / 1e9, phase_i - phase_q, style, color="C1", label=f"GTRIM {code}")
    for axis in (upper, lower):
        axis.axvline(model.IF_HZ / 1e9, color="0.6", linestyle=":", linewidth=1)
        axis.grid(True, which="both", alpha=0.3)
    upper.set_ylabel("conversion gain (dB)")
    upper.legend(fontsize=7, ncol=2, loc="lower left")
    upper.set_title(f"Model IF response, tt fit (I pole {parameters.f_if / 1e9:.2f} GHz, "
                    f"r_out {parameters.r_out:.0f} ohm into 1 pF || 10 kohm)", fontsize=9)
    lower.set_ylabel("Q lag over I,\nIF poles (deg)", fontsize=9)
    lower.set_xlabel("IF frequency (GHz)")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, "Model: model_parameters.json, " + runs.label("trim", "trim --corner tt"))
    save(figure, "ds_if_response.png")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 doc/plots.py DATASHEET_FOLDER")
    try:
        runs = Runs(sys.argv[1])
        parameters = model.Parameters.load(runs.spec("trim") / "tt" / "model_parameters.json")
        compression(runs, parameters)
        temperature(runs)
        image_rejection(runs)
        if_response(runs, parameters)
    except (OSError, ValueError, RunError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
