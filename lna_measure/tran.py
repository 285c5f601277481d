import math
import sys

import numpy as np

from lna_measure import MeasureError, main
from lna_measure.wrdata import read_wrdata

F0 = 5.5e9
MIN_PERIODS = 20
MIN_SAMPLES_PER_PERIOD = 10
STEP_TOL = 1e-3


def window(t, f0=F0):
    """Samples of the last whole number of periods of f0 in a uniform record."""
    n = len(t)
    if n < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    step = (t[-1] - t[0]) / (n - 1)
    if np.max(np.abs(np.diff(t) - step)) > STEP_TOL * step:
        raise MeasureError("the time step is not uniform (run linearize before wrdata)")
    period = 1 / f0
    if period / step < MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(
            f"{period / step:.3g} samples a period, need at least {MIN_SAMPLES_PER_PERIOD}"
        )
    periods = math.floor(n * step / period + 1e-6)
    if periods < MIN_PERIODS:
        raise MeasureError(
            f"the record holds {n * step / period:.3g} periods of {f0:g} Hz, need at least {MIN_PERIODS}"
        )
    return slice(n - min(n, round(periods * period / step)), n)


def amplitude(t, x, f0=F0):
    """Peak amplitude at f0 by a single-bin DFT, the window's mean taken out first."""
    x = x - x.mean()
    return abs(2 / len(x) * np.sum(x * np.exp(-2j * np.pi * f0 * t)))


def figures(t, vout, vsrc):
    """Figures from the load voltage and the open-circuit source EMF, both 50 ohm."""
    last = window(t)
    out = amplitude(t[last], vout[last])
    src = amplitude(t[last], vsrc[last])
    if src == 0 or out == 0:
        raise MeasureError(f"no {F0:g} Hz tone in {'v(src)' if src == 0 else 'v(rfout)'}")
    return {
        "gain_db": 20 * math.log10(2 * out / src),
        "vout_mv": 1e3 * out,
    }


def measure(path):
    table = read_wrdata(path, ["time", "v(rfout)", "v(src)"])
    if any(np.iscomplexobj(column) for column in table.values()):
        raise MeasureError(f"{path}: complex columns in a transient record")
    return figures(table["time"], table["v(rfout)"], table["v(src)"])


if __name__ == "__main__":
    sys.exit(main(measure, "tran.dat"))
