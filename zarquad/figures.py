"""Figures drawn from several runs: compression point."""
import math


def compression_point(powers_dbm, gain_db, drop_db=1.0):
    """Input power where the gain has fallen drop_db below its value at the first power, or None."""
    if len(powers_dbm) != len(gain_db) or len(powers_dbm) < 2:
        raise ValueError("need a gain for each of at least two powers")
    if any(later <= earlier for earlier, later in zip(powers_dbm, powers_dbm[1:])):
        raise ValueError("powers must rise")
    if any(not math.isfinite(value) for value in gain_db):
        raise ValueError("a gain is not finite")
    drop = [gain_db[0] - value for value in gain_db]
    for index in range(1, len(powers_dbm)):
        if drop[index] >= drop_db:
            fraction = (drop_db - drop[index - 1]) / (drop[index] - drop[index - 1])
            return powers_dbm[index - 1] + fraction * (powers_dbm[index] - powers_dbm[index - 1])
    return None
