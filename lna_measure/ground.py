import sys

from lna_measure import main
from lna_measure.sparams import STABILITY_BAND, figures, read_s2p

# Inductance on the ground pin, in pH, and the figures read at each
VARIANTS = {
    0: ("k_min", "delta_max"),
    50: ("s11_max_db", "s21_min_db"),
    200: ("s11_max_db", "s21_min_db"),
    500: ("k_min", "delta_max"),
}


def measure(folder):
    result = {}
    for picohenry, names in VARIANTS.items():
        net = read_s2p(folder / f"ground_{picohenry}ph.s2p")
        values = figures(net.f, net.s, top=STABILITY_BAND[1])
        for name in names:
            result[f"{name}_{picohenry}ph"] = values[name]
    return result


if __name__ == "__main__":
    sys.exit(main(measure, "."))
