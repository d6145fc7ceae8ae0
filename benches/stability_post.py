"""Figures of the stability bench from its dump."""
import math
import os
import sys
from pathlib import Path

# One BLAS thread, set before numpy loads. The mode fits are small, and threads only slow them
# down while other benches hold the cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record  # noqa: E402
from record import iq  # noqa: E402
from zarquad import stability  # noqa: E402

STEP_TIME_S = 1e-9
STEP_V = 50e-3
STEP_TOLERANCE_V = 0.5e-3
STOP_S = 11e-9
GRID_STEP_S = 1e-12
MODES_SHOWN = 6


def main():
    columns = record.load_dump("stability.dat")
    missing = [name for name in (*stability.SINGLE_ENDED, "supply") if name not in columns]
    if missing:
        raise iq.RecordError(f"dump has no column for {', '.join(missing)}")

    # The simulator's own steps are uneven, so the dump is put on a 1 ps grid first.
    grid, values = record.window(columns, start=0.0, span=STOP_S + GRID_STEP_S, step=GRID_STEP_S)

    supply = values["supply"]
    before = supply[grid < STEP_TIME_S]
    after = supply[grid > STEP_TIME_S + 0.1e-9]
    step = float(after.mean() - before.mean())
    if abs(step - STEP_V) > STEP_TOLERANCE_V or np.ptp(after) > STEP_TOLERANCE_V:
        raise iq.RecordError(f"VCC steps by {step * 1e3:.3f} mV, not the {STEP_V * 1e3:g} mV applied")
    print(f"step_mv = {step * 1e3:.3f}")

    still = stability.check_still(grid, values, STEP_TIME_S)
    print(f"still_mv = {still:.6f}")

    sizes = stability.ring_sizes(grid, values, STEP_TIME_S)
    for name, size in sizes.items():
        print(f"ring_{name}_mv = {size:.6f}")
    print(f"ring_mv = {max(sizes.values()):.6f}")

    result = stability.ring_q(grid, values, STEP_TIME_S)
    if result.mode is None:
        print(f"Ring modes: {result.note}")
    else:
        for mode in result.modes[:MODES_SHOWN]:
            print(f"Mode on {mode.waveform}: {mode.frequency_hz / 1e9:.3f} GHz, Q {mode.q:.3f}, "
                  f"{mode.amplitude_v * 1e3:.4f} mV at 0.05 ns")
        print(f"ring_freq_ghz = {result.mode.frequency_hz / 1e9:.3f}")
    print(f"ring_q = {result.q:.4f}" if math.isfinite(result.q) else "ring_q = inf")


if __name__ == "__main__":
    record.run(main, "stability")
