import math

import numpy as np

from lna_model import Z0, ModelError

BOLTZMANN = 1.380649e-23
T0 = 290.0
FACTOR_TOL = 1e-6

# The fit works in admittances normalised to 1 / Z0, where every column of the system is of order one.
# Noise factors come from tables printed to 9 significant digits, so a condition number above
# 1e6 would leave errors near 1e-3 in the noise parameters, and such terminations are refused.
CONDITION_LIMIT = 1e6

# A linear noisy 2-port obeys the four-parameter form exactly. Each noise run solves its own
# operating point to a relative tolerance of 1e-4, and the buffer's fit then misses by up to
# 2.5e-4 of F. A residual above this, relative to F, means the tables do not belong to one
# 2-port (a block that changed between runs, or a table of another termination).
RESIDUAL_TOL = 1e-3


# DECIBELS AND POWER

def db10(x):
    return 10 * np.log10(x)


def db20(x):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(x))


def dbm_to_w(level_dbm):
    return 1e-3 * 10 ** (np.asarray(level_dbm, dtype=float) / 10)


def w_to_dbm(power_w):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(power_w, dtype=float) / 1e-3)


def scalar_or_array(x):
    x = np.asarray(x)
    return x.item() if x.ndim == 0 else x


# NOISE

def friis(factors, gains):
    """Noise factor of a cascade from each stage's F and available gain, both linear.

    Exact for mismatched stages when each F and G is taken at the source that the chain ahead
    of the stage presents. The last gain is not used.
    """
    if len(factors) != len(gains):
        raise ModelError(f"{len(factors)} noise factors but {len(gains)} gains")
    if len(factors) < 1:
        raise ModelError("no stages in the cascade")
    factors = [np.asarray(f, dtype=float) for f in factors]
    gains = [np.asarray(g, dtype=float) for g in gains]
    for number, (f, g) in enumerate(zip(factors, gains), start=1):
        if not np.all(np.isfinite(f)) or np.any(f < 1 - FACTOR_TOL):
            raise ModelError(f"stage {number}: noise factor below 1 or not finite ({f})")
        if not np.all(np.isfinite(g)) or np.any(g <= 0):
            raise ModelError(f"stage {number}: available gain not positive or not finite ({g})")

    total = factors[0]
    gain_ahead = np.ones_like(total)
    for f, g in zip(factors[1:], gains[:-1]):
        gain_ahead = gain_ahead * g
        total = total + (f - 1) / gain_ahead
    return scalar_or_array(total)


def noise_factor(fmin, rn, y_opt, y_source):
    """F = Fmin + Rn / Gs |Ys - Yopt|^2, admittances in siemens and Rn in ohm."""
    y_source = np.asarray(y_source, dtype=complex)
    if np.any(y_source.real <= 0):
        raise ModelError("the source conductance is zero or negative, so F is undefined")
    return scalar_or_array(fmin + rn / y_source.real * np.abs(y_source - y_opt) ** 2)


def fit_noise_parameters(z_sources, factors):
    """Fmin, Rn (ohm) and Yopt (siemens) from noise factors at known source impedances.

    z_sources and factors have shape (terminations,) or (terminations, points). The fit
    solves F Gs = Rn |Ys|^2 + (Fmin - 2 Rn Gopt) Gs - 2 Rn Bopt Bs + Rn |Yopt|^2
    by least squares over the terminations at each point.
    """
    z_sources = np.asarray(z_sources, dtype=complex)
    factors = np.asarray(factors, dtype=float)
    if z_sources.shape != factors.shape:
        raise ModelError(f"source impedances of shape {z_sources.shape} but noise factors of shape {factors.shape}")
    if z_sources.ndim not in (1, 2):
        raise ModelError(f"expected terminations or terminations by points, got shape {z_sources.shape}")
    single = z_sources.ndim == 1
    if single:
        z_sources, factors = z_sources[:, None], factors[:, None]
    terminations = z_sources.shape[0]
    if terminations < 4:
        raise ModelError(f"{terminations} source terminations, the noise fit needs at least 4")
    if not np.all(np.isfinite(factors)) or not np.all(np.isfinite(z_sources)):
        raise ModelError("the noise factors or source impedances are not finite")
    if np.any(z_sources.real <= 0):
        raise ModelError("a source termination has no positive resistance")

    fmin, rn, y_opt = [], [], []
    for point in range(z_sources.shape[1]):
        y = Z0 / z_sources[:, point]
        f = factors[:, point]
        system = np.column_stack([np.abs(y) ** 2, y.real, y.imag, np.ones(terminations)])
        condition = np.linalg.cond(system)
        if not condition < CONDITION_LIMIT:
            raise ModelError(
                f"the terminations leave the noise fit singular at point {point} (condition {condition:.3g})"
            )
        x, *_ = np.linalg.lstsq(system, f * y.real, rcond=None)

        # unknowns back to parameters, normalised: rn = Rn / Z0 and y = Y Z0
        r = x[0]
        if not r > 0:
            raise ModelError(f"the noise fit gives Rn = {r * Z0:.4g} ohm at point {point}")
        b = -x[2] / (2 * r)
        g_squared = x[3] / r - b**2
        if not g_squared > 0:
            raise ModelError(f"the noise fit gives Gopt^2 = {g_squared / Z0**2:.4g} S^2 at point {point}")
        g = math.sqrt(g_squared)
        f_least = x[1] + 2 * r * g
        if f_least < 1 - FACTOR_TOL:
            raise ModelError(f"the noise fit gives Fmin = {f_least:.6g}, below 1, at point {point}")

        fitted = f_least + r / y.real * np.abs(y - complex(g, b)) ** 2
        residual = np.max(np.abs(fitted - f) / f)
        if residual > RESIDUAL_TOL:
            raise ModelError(
                f"the noise factors at point {point} are not those of one noisy 2-port "
                f"(the fit misses one by {residual:.3g} of F)"
            )
        fmin.append(f_least)
        rn.append(r * Z0)
        y_opt.append(complex(g, b) / Z0)

    fmin, rn, y_opt = np.array(fmin), np.array(rn), np.array(y_opt)
    if single:
        return fmin[0], rn[0], y_opt[0]
    return fmin, rn, y_opt


# TWO-PORTS

def output_reflection(s, gamma_source):
    """Reflection at port 2 with port 1 driven from gamma_source, S of shape (..., 2, 2)."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    return scalar_or_array(s22 + s12 * s21 * gamma_source / (1 - s11 * gamma_source))


def available_gain(s, gamma_source):
    """Available gain from a source of reflection gamma_source, S of shape (..., 2, 2)."""
    s = np.asarray(s, dtype=complex)
    s11, s21 = s[..., 0, 0], s[..., 1, 0]
    gamma_out = output_reflection(s, gamma_source)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = (
            np.abs(s21) ** 2 * (1 - np.abs(gamma_source) ** 2)
            / (np.abs(1 - s11 * gamma_source) ** 2 * (1 - np.abs(gamma_out) ** 2))
        )
    return scalar_or_array(gain)


# INTERCEPTS

def iip3_cascade(iip3_w, gains_ahead):
    """Input intercept of a cascade in watts, 1 / sum(G_ahead / IIP3), math.inf for a linear stage."""
    if len(iip3_w) != len(gains_ahead):
        raise ModelError(f"{len(iip3_w)} intercepts but {len(gains_ahead)} gains")
    if len(iip3_w) < 1:
        raise ModelError("no stages in the cascade")
    total = 0.0
    for number, (intercept, gain) in enumerate(zip(iip3_w, gains_ahead), start=1):
        intercept = np.asarray(intercept, dtype=float)
        gain = np.asarray(gain, dtype=float)
        if np.any(np.isnan(intercept)) or np.any(intercept <= 0):
            raise ModelError(f"stage {number}: intercept not positive ({intercept} W)")
        if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
            raise ModelError(f"stage {number}: gain ahead not positive or not finite ({gain})")
        total = total + gain / intercept
    with np.errstate(divide="ignore"):
        return scalar_or_array(1 / np.asarray(total, dtype=float))
