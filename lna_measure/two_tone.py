import math
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from lna_measure import MeasureError, main
from lna_measure.wrdata import read_wrdata

Z0 = 50.0
F1 = 5.45e9
F2 = 5.55e9
LOWER_IM3 = 2 * F1 - F2
UPPER_IM3 = 2 * F2 - F1
# bins that no product of the two tones up to high order reaches, for the numerical floor
EMPTY = (5.40e9, 5.50e9, 5.60e9)
GRID = 50e6
STEP = 1e-12  # uniform grid of the resampled record
MIN_SAMPLES_PER_PERIOD = 50
TONE_BALANCE_DB = 0.1
FLOOR_MARGIN_DB = 20.0
ABSENT = 1e-6
MIN_LEVEL_STEP_DB = 1.0
SLOPE_TOL = 0.5
FILES = ("two_tone_low.dat", "two_tone_high.dat")


def resample(t, columns, grid, highest):
    """The last whole periods of the grid frequency, resampled onto a uniform STEP.

    The simulator's own time points are used through a cubic spline. Where the
    solver often shortens its step, linear interpolation (ngspice's linearize)
    leaves spurs near -95 dBc, the level of the IM3 products at -51 dBm.
    """
    if len(t) < 4 or np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    coarsest = np.max(np.diff(t))
    if 1 / highest / coarsest < MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(
            f"{1 / highest / coarsest:.3g} samples a period at {highest / 1e9:g} GHz, need {MIN_SAMPLES_PER_PERIOD}"
        )
    per_period = round(1 / grid / STEP)
    periods = math.floor((t[-1] - t[0]) * grid + 1e-9)
    if periods < 1:
        raise MeasureError(
            f"the record holds {(t[-1] - t[0]) * 1e9:.3g} ns, need at least {1e9 / grid:g} ns after settling"
        )
    uniform = t[-1] - STEP * np.arange(periods * per_period, 0, -1)
    return uniform, [CubicSpline(t, x)(uniform) for x in columns]


def window(t):
    """Samples of the last whole periods of the 50 MHz grid in a uniform record."""
    n = len(t)
    if n < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    step = (t[-1] - t[0]) / (n - 1)
    if np.max(np.abs(np.diff(t) - step)) > 1e-3 * step:
        raise MeasureError("the time step is not uniform (run linearize before wrdata)")
    samples = 1 / GRID / step
    if abs(samples - round(samples)) > 1e-6 * samples:
        raise MeasureError(f"the step {step:g} s does not divide the {1e9 / GRID:g} ns period of the tone grid")
    periods = math.floor(n / round(samples) + 1e-9)
    if periods < 1:
        raise MeasureError(f"the record holds {n * step * 1e9:.3g} ns, need at least {1e9 / GRID:g} ns after settling")
    return slice(n - periods * round(samples), n)


def amplitude(t, x, f):
    """Peak amplitude at f by a single-bin DFT over whole periods, the mean taken out first."""
    x = x - x.mean()
    return abs(2 / len(x) * np.sum(x * np.exp(-2j * np.pi * f * t)))


def dbm(power_w):
    return 10 * math.log10(power_w * 1e3)


def available_dbm(emf):
    """Power that a source of this peak EMF gives a matched 50 ohm load."""
    return dbm(emf**2 / (8 * Z0))


def load_dbm(peak):
    return dbm(peak**2 / (2 * Z0)) if peak > 0 else -math.inf


def figures(t, vout, vsrc):
    """IIP3 at one level, from the load voltage and the source EMF, both 50 ohm."""
    t, (vout, vsrc) = resample(t, (vout, vsrc), GRID, UPPER_IM3)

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

    pin = available_dbm(math.sqrt(np.mean(np.square(emf))))
    out = {f: amplitude(t, vout, f) for f in (F1, F2, LOWER_IM3, UPPER_IM3, *EMPTY)}
    if min(out[F1], out[F2]) <= ABSENT * min(emf):
        raise MeasureError("no fundamental tones in v(rfout)")
    load = {f: load_dbm(a) for f, a in out.items()}

    floor = max(load[f] for f in EMPTY)
    lowest = min(load[LOWER_IM3], load[UPPER_IM3])
    if lowest - floor < FLOOR_MARGIN_DB:
        raise MeasureError(
            f"at {pin:.4g} dBm an IM3 product lies only {lowest - floor:.3g} dB above the numerical floor,"
            f" need {FLOOR_MARGIN_DB:g}"
        )

    # each side against its neighbouring tone, and the worse side is the figure
    iip3_lower = pin + (load[F1] - load[LOWER_IM3]) / 2
    iip3_upper = pin + (load[F2] - load[UPPER_IM3]) / 2
    return {
        "iip3_dbm": min(iip3_lower, iip3_upper),
        "gain_db": (load[F1] + load[F2]) / 2 - pin,
        "pin_dbm": pin,
        "im3_lower_dbm": load[LOWER_IM3],
        "im3_upper_dbm": load[UPPER_IM3],
        "iip3_lower_dbm": iip3_lower,
        "iip3_upper_dbm": iip3_upper,
        "floor_margin_db": lowest - floor,
    }


def two_levels(low, high):
    """IIP3 of the lower level, and the IM3 slope from the lower level to the higher one.

    low and high are (time, v(rfout), v(src)) of each level. The worse side at the
    lower level is the figure, and its slope is the one printed as im3_slope.
    """
    low, high = figures(*low), figures(*high)
    rise = high["pin_dbm"] - low["pin_dbm"]
    if rise < MIN_LEVEL_STEP_DB:
        raise MeasureError(
            f"the higher level is {rise:.3g} dB above the lower one, need at least {MIN_LEVEL_STEP_DB:g} dB"
        )
    slope = {side: (high[f"im3_{side}_dbm"] - low[f"im3_{side}_dbm"]) / rise for side in ("lower", "upper")}
    side = "lower" if low["iip3_lower_dbm"] <= low["iip3_upper_dbm"] else "upper"
    return {
        "iip3_dbm": low["iip3_dbm"],
        "im3_slope": slope[side],
        "im3_slope_far_from_3": float(abs(slope[side] - 3) > SLOPE_TOL),
        "gain_db": low["gain_db"],
        "gain_high_db": high["gain_db"],
        "iip3_high_dbm": high["iip3_dbm"],
        "pin_dbm": low["pin_dbm"],
        "pin_high_dbm": high["pin_dbm"],
        "im3_lower_dbm": low["im3_lower_dbm"],
        "im3_upper_dbm": low["im3_upper_dbm"],
        "iip3_lower_dbm": low["iip3_lower_dbm"],
        "iip3_upper_dbm": low["iip3_upper_dbm"],
        "im3_slope_lower": slope["lower"],
        "im3_slope_upper": slope["upper"],
        "floor_margin_db": min(low["floor_margin_db"], high["floor_margin_db"]),
    }


def read_level(path):
    table = read_wrdata(path, ["time", "v(rfout)", "v(src)"])
    if any(np.iscomplexobj(column) for column in table.values()):
        raise MeasureError(f"{path}: complex columns in a transient record")
    return table["time"], table["v(rfout)"], table["v(src)"]


def measure(folder):
    return two_levels(*(read_level(Path(folder) / name) for name in FILES))


if __name__ == "__main__":
    sys.exit(main(measure, "."))
