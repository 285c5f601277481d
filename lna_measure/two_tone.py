import math
import sys

import numpy as np

from lna_measure import MeasureError, main
from lna_measure.wrdata import read_wrdata

Z0 = 50.0
F1 = 5.45e9
F2 = 5.55e9
SPACING = F2 - F1
LOWER_IM3 = 2 * F1 - F2
UPPER_IM3 = 2 * F2 - F1
# bins that no product of the two tones up to high order reaches, for the numerical floor
EMPTY = (5.40e9, 5.50e9, 5.60e9)
GRID = 50e6
MIN_SAMPLES_PER_PERIOD = 10
STEP_TOL = 1e-3
TONE_BALANCE_DB = 0.1
FLOOR_MARGIN_DB = 20.0
ABSENT = 1e-6


def window(t):
    """Samples of the last whole periods of the 50 MHz grid, which hold whole periods of every tone and product."""
    n = len(t)
    if n < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    step = (t[-1] - t[0]) / (n - 1)
    if np.max(np.abs(np.diff(t) - step)) > STEP_TOL * step:
        raise MeasureError("the time step is not uniform (run linearize before wrdata)")
    if 1 / UPPER_IM3 / step < MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(
            f"{1 / UPPER_IM3 / step:.3g} samples a period at {UPPER_IM3 / 1e9:g} GHz, need {MIN_SAMPLES_PER_PERIOD}"
        )
    period = 1 / GRID
    samples = period / step
    if abs(samples - round(samples)) > 1e-6 * samples:
        raise MeasureError(f"the step {step:g} s does not divide the {period * 1e9:g} ns period of the tone grid")
    periods = math.floor(n / round(samples) + 1e-9)
    if periods < 1:
        raise MeasureError(f"the record holds {n * step * 1e9:.3g} ns, need at least {period * 1e9:g} ns after settling")
    return slice(n - periods * round(samples), n)


def amplitude(t, x, f):
    """Peak amplitude at f by a single-bin DFT over whole periods, the mean taken out first."""
    x = x - x.mean()
    return abs(2 / len(x) * np.sum(x * np.exp(-2j * np.pi * f * t)))


def dbm(power_w):
    return 10 * math.log10(power_w * 1e3)


def figures(t, vout, vsrc):
    """IIP3 from the load voltage and the source EMF, both 50 ohm, the EMF holding the two tones."""
    part = window(t)
    t, vout, vsrc = t[part], vout[part], vsrc[part]

    emf = [amplitude(t, vsrc, f) for f in (F1, F2)]
    if min(emf) <= ABSENT * max(emf):
        raise MeasureError("no two tones in v(src)")
    if abs(20 * math.log10(emf[0] / emf[1])) > TONE_BALANCE_DB:
        raise MeasureError(
            f"the source tones differ by {20 * math.log10(emf[0] / emf[1]):.3g} dB, more than {TONE_BALANCE_DB} dB"
        )
    source_floor = max(amplitude(t, vsrc, f) for f in (LOWER_IM3, UPPER_IM3, *EMPTY))
    if source_floor > 1e-3 * min(emf):
        raise MeasureError("v(src) holds more than the two tones")

    # available power of each tone, and the power that the load takes at each frequency
    pin = dbm(np.mean(np.square(emf)) / (8 * Z0))
    out = {f: amplitude(t, vout, f) for f in (F1, F2, LOWER_IM3, UPPER_IM3, *EMPTY)}
    if min(out[F1], out[F2]) <= ABSENT * min(emf):
        raise MeasureError("no fundamental tones in v(rfout)")
    load = {f: (dbm(a**2 / (2 * Z0)) if a > 0 else -math.inf) for f, a in out.items()}

    floor = max(load[f] for f in EMPTY)
    lowest = min(load[LOWER_IM3], load[UPPER_IM3])
    if lowest - floor < FLOOR_MARGIN_DB:
        raise MeasureError(
            f"an IM3 product lies only {lowest - floor:.3g} dB above the numerical floor, need {FLOOR_MARGIN_DB:g}"
        )

    # each side against its neighbouring tone, and the worse side is the figure
    iip3_lower = pin + (load[F1] - load[LOWER_IM3]) / 2
    iip3_upper = pin + (load[F2] - load[UPPER_IM3]) / 2
    gain = (load[F1] + load[F2]) / 2 - pin
    return {
        "iip3_dbm": min(iip3_lower, iip3_upper),
        "gain_db": gain,
        "pin_dbm": pin,
        "im3_lower_dbm": load[LOWER_IM3],
        "im3_upper_dbm": load[UPPER_IM3],
        "iip3_lower_dbm": iip3_lower,
        "iip3_upper_dbm": iip3_upper,
        "floor_margin_db": lowest - floor,
    }


def measure(path):
    table = read_wrdata(path, ["time", "v(rfout)", "v(src)"])
    if any(np.iscomplexobj(column) for column in table.values()):
        raise MeasureError(f"{path}: complex columns in a transient record")
    return figures(table["time"], table["v(rfout)"], table["v(src)"])


if __name__ == "__main__":
    sys.exit(main(measure, "two_tone.dat"))
