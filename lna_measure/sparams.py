import sys
import warnings

import numpy as np
import skrf

from lna_measure import FREQ_TOL, MeasureError, band_mask, main, read_text

Z0 = 50.0
BAND = (5.15e9, 5.85e9)
STABILITY_BAND = (0.1e9, 20e9)
BELOW_BAND = (0.1e9, 5.1e9)
DESIGN_TOP = 60e9
SPOT = 5.5e9


def read_s2p(path):
    # Touchstone defaults to GHz and MA without an option line, so a lost line would shift the sweep.
    if not any(line.lstrip().startswith("#") for line in read_text(path).splitlines()):
        raise MeasureError(f"{path}: no option line (# Hz S RI R 50)")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            net = skrf.Network(str(path))
    except Exception as e:
        raise MeasureError(f"{path}: not a readable Touchstone file ({type(e).__name__}: {e})") from None
    if net.f.size == 0:
        raise MeasureError(f"{path}: no data points")
    if net.nports != 2:
        raise MeasureError(f"{path}: {net.nports} ports, expected 2")
    if not np.allclose(net.z0, Z0):
        raise MeasureError(f"{path}: reference impedance is not {Z0:g} ohm")
    return net


def db(s):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(s))


def rollett(s11, s21, s12, s22):
    """Rollett K and |delta| at each point; S12 or S21 must not be zero."""
    if np.any(s12 * s21 == 0):
        raise MeasureError("S12 or S21 is zero, so K is undefined")
    delta = np.abs(s11 * s22 - s12 * s21)
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2) / (2 * np.abs(s12 * s21))
    return k, delta


def input_resistance(s11):
    """Re Zin against a 50 ohm port, negative exactly where abs(S11) exceeds 1."""
    with np.errstate(divide="ignore", invalid="ignore"):
        rin = Z0 * (1 - np.abs(s11) ** 2) / np.abs(1 - s11) ** 2
    if np.any(np.isnan(rin)):
        raise MeasureError("S11 is exactly 1, so the input resistance is undefined")
    return rin


def figures(freq, s, top=DESIGN_TOP):
    """Figures from frequencies in Hz and S of shape (points, 2, 2), port 1 = RFIN, swept to top."""
    if not np.all(np.isfinite(s)):
        raise MeasureError("the S-parameters hold NaN or infinite values")
    s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
    band = band_mask(freq, *BAND)
    stable = band_mask(freq, *STABILITY_BAND)
    design = band_mask(freq, freq[0], top)
    below = band_mask(freq, *BELOW_BAND)
    spot = np.argmin(np.abs(freq - SPOT))
    if abs(freq[spot] - SPOT) > FREQ_TOL:
        raise MeasureError(f"the sweep has no point within {FREQ_TOL:g} Hz of {SPOT:g} Hz")
    k, delta = rollett(s11[design], s21[design], s12[design], s22[design])
    in_stable = stable[design]
    gain_in_band = db(s21[band])
    peak = np.argmax(np.where(stable, db(s21), -np.inf))
    return {
        "s21_min_db": gain_in_band.min(),
        "s11_max_db": db(s11[band]).max(),
        "k_min": k[in_stable].min(),
        "delta_max": delta[in_stable].max(),
        "s21_5g5_db": db(s21[spot]),
        "k_min_60g": k.min(),
        "s22_max_db": db(s22[band]).max(),
        "rin_min_ohm": input_resistance(s11[below]).min(),
        "s21_flatness_db": gain_in_band.max() - gain_in_band.min(),
        "s21_peak_ghz": freq[peak] / 1e9,
    }


def measure(path):
    net = read_s2p(path)
    return figures(net.f, net.s)


if __name__ == "__main__":
    sys.exit(main(measure, "sp.s2p"))
