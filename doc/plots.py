"""Draw the datasheet plots from a trim bench run folder (python3 doc/plots.py RUN_FOLDER)."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent


def sweep(path, prefix, name):
    text = Path(path).read_text()
    values = {int(match[1]): float(match[2])
              for match in re.finditer(rf"^{prefix} (\d+) {name} = (\S+)", text, re.M)}
    if sorted(values) != list(range(16)):
        sys.exit(f"{path}: {name} is missing for some codes")
    return np.array([values[code] for code in range(16)])


def record(path):
    rows = [line.split(",") for line in Path(path).read_text().splitlines()
            if line and not line.startswith("#") and not line.startswith("time")]
    return np.array(rows, dtype=float)


def main():
    folder = Path(sys.argv[1])
    lead = sweep(folder / "ptrim_sweep.log", "ptrim", "lead_deg")
    gain = sweep(folder / "gtrim_sweep.log", "gtrim", "gain_db")
    codes = np.arange(16)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.plot(codes, lead - 90, "o-")
    left.set_xlabel("PTRIM code")
    left.set_ylabel("LO Q lead over I - 90 (deg)")
    left.grid(True)
    right.plot(codes, gain, "o-")
    right.set_xlabel("GTRIM code")
    right.set_ylabel("IF gain Q over I (dB)")
    right.grid(True)
    figure.tight_layout()
    figure.savefig(HERE / "trim_codes.png", dpi=90)

    data = record(folder / "wanted_before.csv")
    figure, axis = plt.subplots(figsize=(8, 3.0))
    axis.plot(data[:, 0] * 1e9, data[:, 1] * 1e3, label="I")
    axis.plot(data[:, 0] * 1e9, data[:, 2] * 1e3, label="Q")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential IF (mV)")
    axis.legend()
    axis.grid(True)
    figure.tight_layout()
    figure.savefig(HERE / "iq_record.png", dpi=90)


if __name__ == "__main__":
    main()
