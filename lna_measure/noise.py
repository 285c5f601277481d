import sys

import numpy as np

from lna_measure import MeasureError, band_mask, main
from lna_measure.wrdata import read_wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
BAND = (5.15e9, 5.85e9)
SPOT = 5.5e9


def noise_figure_db(inoise):
    """Noise figure in dB from the amplifier's own input-referred noise in V/sqrt(Hz).

    The bench's source resistor is noiseless, so the 290 K source noise is added
    here and F does not depend on the corner temperature of the source.
    """
    return 10 * np.log10(1 + np.square(inoise) / (4 * BOLTZMANN * T0 * RS))


def figures(freq, inoise):
    if np.iscomplexobj(inoise) or np.iscomplexobj(freq):
        raise MeasureError("the noise table is complex; expected real frequency and inoise_spectrum")
    if np.any(inoise <= 0):
        raise MeasureError("inoise_spectrum is zero or negative")
    band = band_mask(freq, *BAND)
    nf = noise_figure_db(inoise)
    return {
        "nf_max_db": nf[band].max(),
        "nf_5g5_db": np.interp(SPOT, freq, nf),
    }


def measure(path):
    table = read_wrdata(path, ["frequency", "inoise_spectrum"])
    return figures(table["frequency"], table["inoise_spectrum"])


if __name__ == "__main__":
    sys.exit(main(measure, "noise.dat"))
