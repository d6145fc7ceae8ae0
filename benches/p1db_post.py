"""Input 1 dB compression of the worse channel, from the p1db bench's dumps."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record  # noqa: E402
from record import iq  # noqa: E402
from zarquad.figures import compression_point  # noqa: E402

# A channel already 1 dB down at -12 dBm is interpolated from -40 dBm, which places its
# compression point too low, never too high.
POWERS_DBM = (-40, -12, -9, -6)
RF_HZ = 24.2e9
SPAN_S = 10e-9


def gains(power):
    return record.conversion(record.load_dump(f"p1db_{power}"), RF_HZ, span=SPAN_S)[1]


def main():
    table = [gains(power) for power in POWERS_DBM]
    points = []
    for channel, name in ((0, "i"), (1, "q")):
        gain = [row[channel] for row in table]
        for power, value in zip(POWERS_DBM, gain):
            print(f"cg_{name}_m{abs(power)}dbm_db = {value:.3f}")
        point = compression_point(POWERS_DBM, gain)
        if point is None:
            print(f"note: the {name} channel had not compressed by 1 dB at {POWERS_DBM[-1]} dBm")
            point = POWERS_DBM[-1]
        points.append(point)
    worst, _ = iq.worst(points)
    print(f"p1db_dbm = {worst:.2f}")


if __name__ == "__main__":
    record.run(main, "p1db")
