import sys
from pathlib import Path

import numpy as np

from lna_measure import MeasureError, main
from lna_measure.two_tone import amplitude, available_dbm, load_dbm, read_level, resample

TONE = 5.5e9
GRID = 500e6  # 2 ns holds whole periods of the tone
SMALL_SIGNAL_TOL_DB = 0.1
COMPRESSION_DB = 1.0
PATTERN = "compression_*.dat"


def gain_at(t, vout, vsrc):
    """(available input power in dBm, gain in dB) of one level."""
    t, (vout, vsrc) = resample(t, (vout, vsrc), GRID, TONE)
    emf = amplitude(t, vsrc, TONE)
    if emf <= 0:
        raise MeasureError("no tone in v(src)")
    out = amplitude(t, vout, TONE)
    if out <= 1e-6 * emf:
        raise MeasureError("no tone in v(rfout)")
    pin = available_dbm(emf)
    return pin, load_dbm(out) - pin


def figures(levels):
    """Input P1dB, interpolated between the two levels on either side of 1 dB of compression.

    levels is a list of (time, v(rfout), v(src)), one for each input level. The two
    lowest levels must agree within SMALL_SIGNAL_TOL_DB, so that the lowest one reads
    the small-signal gain.
    """
    if len(levels) < 3:
        raise MeasureError(f"{len(levels)} levels, need at least 3")
    points = sorted(gain_at(*one) for one in levels)
    pins = np.array([pin for pin, _ in points])
    gains = np.array([gain for _, gain in points])
    if np.any(np.diff(pins) < 0.1):
        raise MeasureError("two levels lie within 0.1 dB of each other")
    small = gains[0]
    if abs(gains[1] - small) > SMALL_SIGNAL_TOL_DB:
        raise MeasureError(
            f"the gain moves by {gains[1] - small:.3g} dB between the two lowest levels ({pins[0]:.3g} and"
            f" {pins[1]:.3g} dBm), so the lowest is not small-signal"
        )

    below = np.nonzero(gains <= small - COMPRESSION_DB)[0]
    if below.size == 0:
        raise MeasureError(
            f"the sweep ends at {pins[-1]:.3g} dBm with {small - gains[-1]:.3g} dB of compression,"
            f" short of {COMPRESSION_DB:g} dB"
        )
    last = below[0]
    share = (small - COMPRESSION_DB - gains[last - 1]) / (gains[last] - gains[last - 1])
    p1db = pins[last - 1] + share * (pins[last] - pins[last - 1])
    return {
        "p1db_in_dbm": p1db,
        "p1db_out_dbm": p1db + small - COMPRESSION_DB,
        "gain_small_db": small,
        "gain_peak_db": gains.max(),
        "pin_top_dbm": pins[-1],
        "compression_top_db": small - gains[-1],
    }


def measure(folder):
    paths = sorted(Path(folder).glob(PATTERN))
    if not paths:
        raise MeasureError(f"{folder}: no file {PATTERN}")
    return figures([read_level(path) for path in paths])


if __name__ == "__main__":
    sys.exit(main(measure, "."))
