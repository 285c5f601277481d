import math
import warnings

import numpy as np
import skrf

from lna_measure import MeasureError
from lna_measure import two_tone
from lna_measure.sparams import read_s2p
from lna_measure.wrdata import read_wrdata
from lna_model import FREQ_TOL, Z0, ModelError
from lna_model.cascade import BOLTZMANN, T0

# Series source terminations of the noise benches (R ohm, L henry, C farad), 50 ohm first.
# The two reactive entries give about +j50 and -j50 ohm at 5.5 GHz, and with them the fit
# recovers Yopt from 5 to 500 ohm across 5.15 to 5.85 GHz. Swapped, they give the conjugate Yopt
# with almost no residual, so the noise runs must follow the table's order.
TERMINATIONS = (
    (50.0, 0.0, math.inf),
    (15.0, 0.0, math.inf),
    (150.0, 0.0, math.inf),
    (50.0, 1.45e-9, math.inf),
    (50.0, 0.0, 0.58e-12),
)


def source_impedance(freq, r, l, c):
    """R + jwL + 1/(jwC) of a series termination, c = math.inf for no capacitor."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    z = r + 1j * omega * l
    if not math.isinf(c):
        z = z + 1 / (1j * omega * c)
    return z


def grid_points(path, have, freq):
    """Index into `have` of every frequency of `freq`, each within FREQ_TOL."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size == 0:
        raise ModelError(f"{path}: no frequencies asked for")
    index = np.array([int(np.argmin(np.abs(have - f))) for f in freq])
    missing = [f for f, i in zip(freq, index) if abs(have[i] - f) > FREQ_TOL]
    if missing:
        listed = ", ".join(f"{f / 1e9:g}" for f in missing)
        raise ModelError(f"{path}: no point at {listed} GHz")
    return index


def measure_error(path, error):
    text = str(error)
    return ModelError(text if str(path) in text else f"{path}: {text}")


# S-PARAMETERS

def read_network(path, freq):
    """The 2-port of a block bench's wrs2p file on exactly the points `freq` (Hz)."""
    try:
        net = read_s2p(path)
    except MeasureError as e:
        raise measure_error(path, e) from None
    index = grid_points(path, net.f, freq)
    if not np.all(np.isfinite(net.s[index])):
        raise ModelError(f"{path}: the S-parameters hold NaN or infinite values")
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        return skrf.Network(
            frequency=skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="hz"),
            s=net.s[index],
            z0=Z0,
            name=net.name,
        )


# NOISE

def read_noise_factors(path, freq, z_source):
    """Noise factor at `freq` from a noise table, with the block driven from z_source (ohm, per point).

    The table's inoise is referred to the source EMF, and the bench's source resistor is
    noiseless, so its 290 K noise is added here.
    """
    try:
        table = read_wrdata(path, ["frequency", "inoise_spectrum"])
    except MeasureError as e:
        raise measure_error(path, e) from None
    have, inoise = table["frequency"], table["inoise_spectrum"]
    if np.iscomplexobj(have) or np.iscomplexobj(inoise):
        raise ModelError(f"{path}: complex columns, expected real frequency and inoise_spectrum")
    index = grid_points(path, have, freq)
    inoise = inoise[index]
    if np.any(inoise <= 0):
        raise ModelError(f"{path}: inoise_spectrum is zero or negative")
    z_source = np.broadcast_to(np.asarray(z_source, dtype=complex), inoise.shape)
    if np.any(z_source.real <= 0):
        raise ModelError(f"{path}: the source resistance is zero or negative")
    return 1 + inoise**2 / (4 * BOLTZMANN * T0 * z_source.real)


# INTERCEPT

def phasor(t, x, f):
    """Peak phasor X at f of x = Re(X exp(j 2 pi f t)), over whole periods, the mean taken out."""
    x = x - x.mean()
    return 2 / len(x) * np.sum(x * np.exp(-2j * np.pi * f * t))


def read_third_order(path):
    """Third-order coefficients (lower, upper) of a block between 50 ohm ports, in 50 ohm waves.

    b(2 f1 - f2) = c_lower a(f1)^2 conj(a(f2)) and b(2 f2 - f1) = c_upper a(f2)^2 conj(a(f1)),
    with a = EMF / (2 sqrt(Z0)) the wave of the source and b = V / sqrt(Z0) the wave into the load.
    """
    read_two_tone(path)
    table = read_wrdata(path, ["time", "v(out)", "v(src)"])
    part = two_tone.window(table["time"])
    t, vout, vsrc = table["time"][part], table["v(out)"][part], table["v(src)"][part]
    a1, a2 = (phasor(t, vsrc, f) / (2 * math.sqrt(Z0)) for f in (two_tone.F1, two_tone.F2))
    lower, upper = (phasor(t, vout, f) / math.sqrt(Z0) for f in (two_tone.LOWER_IM3, two_tone.UPPER_IM3))
    return complex(lower / (a1**2 * np.conj(a2))), complex(upper / (a2**2 * np.conj(a1)))


def read_two_tone(path):
    """IIP3 (dBm, available power from 50 ohm) and gain (dB) of a block between 50 ohm ports."""
    try:
        table = read_wrdata(path, ["time", "v(out)", "v(src)"])
        if any(np.iscomplexobj(column) for column in table.values()):
            raise MeasureError("complex columns in a transient record")
        got = two_tone.figures(table["time"], table["v(out)"], table["v(src)"])
    except MeasureError as e:
        # the measurement names the LNA's output, here it is the block's
        raise measure_error(path, str(e).replace("v(rfout)", "v(out)")) from None
    return got["iip3_dbm"], got["gain_db"]
