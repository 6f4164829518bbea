import math

SOURCE_OHM = 100.0          # differential, 50 ohm per pin


def dbm_to_voc(dbm, source_ohm=SOURCE_OHM):
    """Peak open-circuit differential voltage of a source whose available power is dbm."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (dbm / 10))


def voc_to_dbm(voc, source_ohm=SOURCE_OHM):
    if not voc > 0:
        raise ValueError(f"open-circuit voltage must be positive, got {voc!r}")
    return 10 * math.log10(voc ** 2 / (8 * source_ohm) / 1e-3)
