"""Figures of the chain bench from its dump."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record  # noqa: E402
from record import iq  # noqa: E402

RF_HZ = 24.2e9


def main():
    columns = record.load_dump("chain.dat")
    result = iq.analyse(record.if_record(columns), record.IF_HZ)
    rf = record.rf_amplitude(columns, RF_HZ)
    print(f"cg_i_db = {20 * math.log10(result.tone_i.amplitude / rf):.3f}")
    print(f"cg_q_db = {20 * math.log10(result.tone_q.amplitude / rf):.3f}")
    print(f"sideband_db = {result.sideband_db:.3f}")
    print(f"phase_err_deg = {result.phase_error_deg:.3f}")
    print(f"gain_err_db = {result.gain_error_db:.3f}")


if __name__ == "__main__":
    try:
        main()
    except iq.RecordError as error:
        sys.exit(f"chain: {error}")
