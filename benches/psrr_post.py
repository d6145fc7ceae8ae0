"""Supply rejection of the worse channel: conversion gain minus ripple gain."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record  # noqa: E402
from record import iq  # noqa: E402

RF_HZ = 24.2e9
RIPPLE_HZ = 100e6


def main():
    _, conversion = record.conversion(record.load_dump("psrr_gain.dat"), RF_HZ)

    ripple_run = record.load_dump("psrr_ripple.dat")
    captured = record.if_record(ripple_run)
    iq.check_coherent(captured, RIPPLE_HZ)
    grid, values = record.window(ripple_run)
    supply = iq.make_record(grid, values["vrf"], values["vrf"])
    supply_amplitude = iq.fit_tone(supply.i, supply, RIPPLE_HZ).amplitude
    if supply_amplitude < 1e-3:
        raise iq.RecordError(f"supply ripple is {supply_amplitude * 1e3:.3f} mV, not the 10 mV applied")
    ripple = [20 * math.log10(iq.fit_tone(channel, captured, RIPPLE_HZ).amplitude / supply_amplitude)
              for channel in (captured.i, captured.q)]

    rejection = [gain - leak for gain, leak in zip(conversion, ripple)]
    for name, gain, leak, value in zip("iq", conversion, ripple, rejection):
        print(f"cg_{name}_db = {gain:.3f}")
        print(f"ripple_gain_{name}_db = {leak:.3f}")
        print(f"psrr_{name}_db = {value:.3f}")
    worst, _ = iq.worst(rejection)
    print(f"psrr_db = {worst:.3f}")


if __name__ == "__main__":
    record.run(main, "psrr")
