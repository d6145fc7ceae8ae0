"""Turn an ngspice wrdata dump of the chain into I/Q records and figures."""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zarquad import iq  # noqa: E402

IF_HZ = 200e6
SETTLE_S = 3e-9
RECORD_S = 10e-9
IF_STEP_S = 25e-12
# The IF pins carry a few hundred uV of LO, which aliases onto a 25 ps grid through the
# simulator's uneven steps. Each IF sample is the mean over the LO period that ends at it, which
# nulls the LO and its harmonics and moves the IF by 1e-4 dB, the same in I and Q.
LO_PERIOD_S = 1 / 24e9


def run_folder():
    """The folder the simulator wrote in: signoff's run folder, or here when run by hand."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def load_dump(path):
    path = run_folder() / path
    if not path.is_file():
        raise iq.RecordError(f"no simulator dump at {path}")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise iq.RecordError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def window(columns, start=SETTLE_S, span=RECORD_S, step=IF_STEP_S, average=0.0):
    """Resample the window onto an exact grid of whole IF periods, each sample the mean over average seconds."""
    time = columns["time"]
    grid = start + np.arange(int(round(span / step))) * step
    if time[0] > grid[0] - average + 1e-15 or time[-1] < grid[-1] - 1e-15:
        raise iq.RecordError(f"dump covers {time[0]:.3g} to {time[-1]:.3g} s, short of the record window")
    values = {}
    for name, column in columns.items():
        if name == "time":
            continue
        if average:
            area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (column[1:] + column[:-1]) / 2)))
            values[name] = (np.interp(grid, time, area) - np.interp(grid - average, time, area)) / average
        else:
            values[name] = np.interp(grid, time, column)
    return grid, values


def if_record(columns, start=SETTLE_S, span=RECORD_S):
    grid, values = window(columns, start, span, average=LO_PERIOD_S)
    return iq.make_record(grid, values["vi"], values["vq"])


def rf_amplitude(columns, frequency, start=SETTLE_S, span=5e-9, step=1e-12):
    grid, values = window(columns, start, span, step)
    record = iq.make_record(grid, values["vrf"], values["vrf"])
    iq.check_coherent(record, frequency)
    return iq.fit_tone(record.i, record, frequency).amplitude


def conversion(columns, rf_hz, span=RECORD_S):
    """IF analysis and the conversion gain of each channel in dB, from one dump."""
    result = iq.analyse(if_record(columns, span=span), IF_HZ)
    rf = rf_amplitude(columns, rf_hz)
    return result, [20 * math.log10(tone.amplitude / rf) for tone in (result.tone_i, result.tone_q)]


def run(main, bench):
    """Run a post script, turning a refused record into a failed run with its reason."""
    try:
        main()
    except iq.RecordError as error:
        sys.exit(f"{bench}: {error}")
