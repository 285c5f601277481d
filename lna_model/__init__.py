import numpy as np

Z0 = 50.0
GRID = np.linspace(5.15e9, 5.85e9, 15)
SPOT = 5.5e9
FREQ_TOL = 1e3


class ModelError(Exception):
    """A block result that is missing or wrong: the model bench must fail and print no figure."""
