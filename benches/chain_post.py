"""Figures of the chain bench from its dump."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record  # noqa: E402

RF_HZ = 24.2e9


def main():
    result, gains = record.conversion(record.load_dump("chain.dat"), RF_HZ)
    print(f"cg_i_db = {gains[0]:.3f}")
    print(f"cg_q_db = {gains[1]:.3f}")
    print(f"sideband_db = {result.sideband_db:.3f}")
    print(f"phase_err_deg = {result.phase_error_deg:.3f}")
    print(f"gain_err_db = {result.gain_error_db:.3f}")


if __name__ == "__main__":
    record.run(main, "chain")
