import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lna_model import GRID, SPOT, ModelError
from lna_model.blocks import (
    TERMINATIONS, read_network, read_noise_factors, read_third_order, read_two_tone, source_impedance,
)
from lna_model.cascade import fit_noise_parameters
from lna_model.chain import Block, Chain

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "benches" / "model"
SWEEP = f"lin {GRID.size} {GRID[0]:g} {GRID[-1]:g}"

# peak EMF of each of the two tones from 50 ohm: -41 dBm ahead of the input stage, and
# -21 dBm for the buffer, about what the input stage hands it
TONE_EMF = {"input_stage": 5.64e-3, "buffer": 56.4e-3}
# Singular-matrix warnings of gmin stepping are not failures; an aborted analysis is.
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|aborted", re.IGNORECASE)


# ANALYSES
def sp_analysis(name):
    return f"""vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50
.control
sp {SWEEP}
wrs2p {name}.s2p
.endc
"""


def noise_analysis(name, terminations):
    # The source resistor is noiseless, so F = 1 + inoise^2 / (4 k T0 Re Zs) at each termination.
    # The 1 Gohm gives a port behind a DC block its operating point.
    lines = [
        "vnoise source 0 dc 0 ac 1",
        "rnoise source series1 50 noisy=0",
        "lnoise series1 series2 1e-15",
        "cnoise series2 in 1",
        "rnoise_dc in 0 1e9 noisy=0",
        "rnoise_load out 0 50 noisy=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, (r, l, c) in enumerate(terminations):
        lines += [
            f"alter rnoise resistance = {r:.6g}",
            f"alter lnoise inductance = {max(l, 1e-15):.6g}",
            f"alter cnoise capacitance = {1.0 if math.isinf(c) else c:.6g}",
            f"noise v(out) vnoise {SWEEP}",
            f"setplot noise{2 * index + 1}",
            f"wrdata {name}_noise_{index + 1}.dat inoise_spectrum",
        ]
    lines += [".endc", ""]
    return "\n".join(lines)


def two_tone_analysis(name, emf):
    # Both tones and both IM3 products sit on a 50 MHz grid, so the last 20 ns hold whole
    # periods of each. The first 16 ns let the bias settle after the tones start.
    return f"""vtone1 src between 0 sin(0 {emf:.6g} 5.45e9)
vtone2 between 0 0 sin(0 {emf:.6g} 5.55e9)
rsource src in 50
rload out 0 50
.control
set wr_singlescale
set wr_vecnames
tran 2p 36n 16n 2p
linearize v(out) v(src)
wrdata {name}_two_tone.dat v(out) v(src)
.endc
"""


# The chain is judged on ideal supply and ground pins. With the nominal pin model around
# each block and the whole amplifier it missed the amplifier's S21 at 5.5 GHz by 0.64 dB
# at tt, for a cause not yet found. A run's own pin_scale sits in its header, which comes
# later in the deck and wins.
PIN_SCALE = 0


# DECKS
def deck(title, fixture, analysis, header, netlist):
    return f"""* {title}
.param pin_scale={PIN_SCALE}
.include {header}
.include {netlist}
.include {ROOT / "design" / "lna_top.sp"}
.include {FIXTURES / (fixture + ".sp")}

{analysis}.end
"""


def simulate(folder, name, text):
    """Run one deck in the run folder; a failed or doubtful run is a ModelError."""
    folder = Path(folder).resolve()
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", "-o", str(log), str(path)], cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT
    )
    text = log.read_text(errors="replace") if log.exists() else ""
    bad = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        reason = bad[0] if bad else f"ngspice exited with {result.returncode}"
        raise ModelError(f"{path.name}: {reason} (see {log})")


# MODEL
def block(folder, name, environment):
    simulate(folder, f"{name}_sp", deck(f"model: {name} S-parameters", name, sp_analysis(name), *environment))
    simulate(folder, f"{name}_noise", deck(f"model: {name} noise", name, noise_analysis(name, TERMINATIONS), *environment))
    network = read_network(folder / f"{name}.s2p", GRID)
    z_sources = np.array([source_impedance(GRID, *termination) for termination in TERMINATIONS])
    factors = np.array(
        [read_noise_factors(folder / f"{name}_noise_{index + 1}.dat", GRID, z_source) for index, z_source in enumerate(z_sources)]
    )
    noise = fit_noise_parameters(z_sources, factors)
    analysis = two_tone_analysis(name, TONE_EMF[name])
    simulate(folder, f"{name}_two_tone", deck(f"model: {name} two tones", name, analysis, *environment))
    iip3, _ = read_two_tone(folder / f"{name}_two_tone.dat")
    return Block(name, network, noise, iip3, read_third_order(folder / f"{name}_two_tone.dat"))


def figures(folder, environment):
    chain = Chain([block(folder, "input_stage", environment), block(folder, "buffer", environment)])

    # the whole amplifier on transistors, the same sweep and sources
    simulate(folder, "amplifier_sp", deck("model: amplifier S-parameters", "amplifier", sp_analysis("amplifier"), *environment))
    amplifier = read_network(folder / "amplifier.s2p", GRID)
    simulate(folder, "amplifier_noise", deck("model: amplifier noise", "amplifier",
                                             noise_analysis("amplifier", TERMINATIONS[:1]), *environment))
    amplifier_nf = read_noise_factors(folder / "amplifier_noise_1.dat", GRID, source_impedance(GRID, *TERMINATIONS[0]))

    spot = int(np.argmin(np.abs(GRID - SPOT)))
    s21_amplifier = 20 * math.log10(abs(amplifier.s[spot, 1, 0]))
    result = {
        "s21_db": chain.s21_db(SPOT),
        "s21_amplifier_db": s21_amplifier,
        "s21_error_db": abs(chain.s21_db(SPOT) - s21_amplifier),
        "s11_db": chain.s11_db(SPOT),
        "s11_amplifier_db": 20 * math.log10(abs(amplifier.s[spot, 0, 0])),
        "nf_db": chain.noise_figure_db(SPOT),
        "nf_amplifier_db": 10 * math.log10(amplifier_nf[spot]),
        "iip3_dbm": chain.iip3_dbm(SPOT),
        "iip3_in_phase_dbm": chain.iip3_in_phase_dbm(SPOT),
    }
    for item in chain.blocks:
        if math.isfinite(item.iip3_dbm):
            result[f"iip3_{item.name}_dbm"] = item.iip3_dbm
    for name, share in chain.noise_shares(SPOT).items():
        result[f"f_minus_1_{name}"] = share
    for ahead in chain.stage_gains_ahead(SPOT)[1:]:
        result[f"gain_to_{ahead.name}_db"] = 10 * math.log10(ahead.incident_gain)

    return result


def main():
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set; the model runs under signoff")
        folder = Path(os.environ["SIGNOFF_DIR"])
        environment = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        result = figures(folder, environment)
        for name, value in result.items():
            if not math.isfinite(value):
                raise ModelError(f"{name} is not a finite number ({value})")
    except ModelError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {float(value)!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
