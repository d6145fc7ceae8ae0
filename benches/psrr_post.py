"""Supply rejection of the worse channel: conversion gain minus ripple gain."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record  # noqa: E402
from record import iq  # noqa: E402

RF_HZ = 24.2e9
RIPPLE_HZ = 100e6
# The ripple tone is only a few tens of uV, so its record starts once the bias rails have
# settled from the ripple's own start (8 ns in the samples tried), and only its amplitude,
# which is all the figure uses, is held to the settling bound.
RIPPLE_START_S = 10e-9
RIPPLE_SPAN_S = 20e-9


def main():
    _, conversion = record.conversion(record.load_dump("psrr_gain.dat"), RF_HZ)

    ripple_run = record.load_dump("psrr_ripple.dat")
    captured = record.if_record(ripple_run, start=RIPPLE_START_S, span=RIPPLE_SPAN_S)
    iq.check_coherent(captured, RIPPLE_HZ)
    iq.check_settled(captured, RIPPLE_HZ, phase=False)
    grid, values = record.window(ripple_run, start=RIPPLE_START_S, span=RIPPLE_SPAN_S)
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
