import math
import os
import sys
from pathlib import Path

import numpy as np

FREQ_TOL = 1e3
MIN_BAND_POINTS = 5


class MeasureError(Exception):
    """A problem with the input: the bench must fail and print no figure."""


def read_text(path):
    """The whole file, which ngspice always ends with a newline."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror or e}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated (the last line has no newline)")
    return text


def band_mask(freq, lo, hi, min_points=MIN_BAND_POINTS):
    """Points of an increasing sweep in [lo, hi], edges included, which the sweep must cover."""
    freq = np.asarray(freq)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequency sweep is not strictly increasing")
    if freq[0] > lo + FREQ_TOL or freq[-1] < hi - FREQ_TOL:
        raise MeasureError(
            f"the sweep {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz does not cover {lo / 1e9:g} to {hi / 1e9:g} GHz"
        )
    mask = (freq >= lo - FREQ_TOL) & (freq <= hi + FREQ_TOL)
    if mask.sum() < min_points:
        raise MeasureError(
            f"only {mask.sum()} points from {lo / 1e9:g} to {hi / 1e9:g} GHz, need at least {min_points}"
        )
    return mask


def input_path(args, default):
    if len(args) > 1:
        raise MeasureError(f"expected at most one FILE, got {len(args)} arguments")
    if args:
        return Path(args[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"no FILE given and SIGNOFF_DIR is not set (looking for {default})")
    return Path(folder) / default


def main(measure, default, args=None):
    """Print `name = number` for each figure of measure(path), or an error on stderr and return 1."""
    args = sys.argv[1:] if args is None else args
    try:
        figures = measure(input_path(args, default))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number ({value})")
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value)!r}")
    return 0
