import math
import sys

import numpy as np
from scipy.optimize import brentq
from scipy.special import i0e

from lna_measure import MeasureError, main, read_text

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
ZERO_CELSIUS = 273.15
MIN_LAW_POINTS = 2


def thermal_voltage(temp_c):
    kelvin = temp_c + ZERO_CELSIUS
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise MeasureError(f"{temp_c} C is not a temperature")
    return BOLTZMANN_OVER_CHARGE * kelvin


def rise(amplitude, temp_c):
    """DC rise of a follower detector's emitter, VT ln I0(A / VT), for a peak amplitude A at the junction."""
    vt = thermal_voltage(temp_c)
    x = np.abs(np.asarray(amplitude, dtype=float)) / vt
    # ln I0(x) = ln i0e(x) + x stays finite where I0 itself overflows
    return vt * (np.log(i0e(x)) + x)


def amplitude(rise_v, temp_c):
    """Peak amplitude that gives rise_v at temp_c, and zero for a rise of zero or less."""
    if not math.isfinite(rise_v):
        raise MeasureError(f"the detector rise {rise_v} is not a number")
    vt = thermal_voltage(temp_c)
    if rise_v <= 0:
        return 0.0

    # the rise is always below A, and above A - VT ln(2 pi A / VT) for large A
    low = rise_v
    high = 2 * math.sqrt(vt * rise_v) + rise_v + 2 * vt
    while rise(high, temp_c) < rise_v:
        high *= 2
    return brentq(lambda a: rise(a, temp_c) - rise_v, low, high, xtol=1e-15, rtol=1e-12)


# LAW BENCH

def read_law(path):
    """Lines `temp_c T` (once) and `rise DRIVE_V RISE_V`, one for each peak drive amplitude."""
    temp_c = None
    points = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: a field is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}, line {number}: not a finite number: {line.strip()!r}")
        if fields[0] == "temp_c" and len(values) == 1:
            if temp_c is not None:
                raise MeasureError(f"{path}, line {number}: temp_c given twice")
            temp_c = values[0]
        elif fields[0] == "rise" and len(values) == 2:
            drive, rise_v = values
            if drive <= 0:
                raise MeasureError(f"{path}, line {number}: the drive amplitude must be positive")
            if drive in points:
                raise MeasureError(f"{path}, line {number}: a second rise at {drive:g} V")
            points[drive] = rise_v
        else:
            raise MeasureError(f"{path}, line {number}: not a law line: {line.strip()!r}")
    if temp_c is None:
        raise MeasureError(f"{path}: no temp_c line")
    if len(points) < MIN_LAW_POINTS:
        raise MeasureError(f"{path}: {len(points)} rise lines, need at least {MIN_LAW_POINTS}")
    return temp_c, points


def law_figures(temp_c, points):
    """Base ratio (inverted amplitude over drive) fitted as a geometric mean, and the worst error against it."""
    drive = np.array(sorted(points))
    inverted = np.array([amplitude(points[value], temp_c) for value in drive])
    if np.any(inverted <= 0):
        low = drive[inverted <= 0][0]
        raise MeasureError(f"no rise at a drive of {low * 1e3:g} mV")
    error_db = 20 * np.log10(inverted / drive)
    base_db = error_db.mean()
    return {
        "law_error_db": np.abs(error_db - base_db).max(),
        "base_ratio": 10 ** (base_db / 20),
    }


def measure(path):
    return law_figures(*read_law(path))


if __name__ == "__main__":
    sys.exit(main(measure, "law.txt"))
