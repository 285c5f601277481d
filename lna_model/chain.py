import functools
import math
import operator
from dataclasses import dataclass

import numpy as np
import skrf

from lna_model import FREQ_TOL, Z0, ModelError
from lna_model.cascade import (
    available_gain, db10, db20, dbm_to_w, friis, iip3_cascade, noise_factor, output_reflection, w_to_dbm,
)


@dataclass
class Block:
    name: str
    network: skrf.Network
    noise: tuple | None = None  # (fmin, rn ohm, y_opt siemens), arrays on network.f
    iip3_dbm: float = math.inf  # at 5.5 GHz, math.inf for a linear block
    third_order: tuple | None = None  # (lower, upper) coefficients in 50 ohm waves, None for a linear block


@dataclass
class Ahead:
    name: str
    source_reflection: complex  # what the chain ahead presents, 50 ohm at the input
    available_gain: float  # product of the available gains ahead, for Friis
    incident_gain: float  # chain input to the wave incident on the block, for the intercept


class Chain:
    def __init__(self, blocks):
        blocks = list(blocks)
        if not blocks:
            raise ModelError("a chain needs at least one block")
        freq = blocks[0].network.f
        for block in blocks:
            network = block.network
            if network.nports != 2:
                raise ModelError(f"block {block.name}: {network.nports} ports, expected 2")
            if not np.allclose(network.z0, Z0):
                raise ModelError(f"block {block.name}: reference impedance is not {Z0:g} ohm")
            if network.f.shape != freq.shape or np.any(np.abs(network.f - freq) > FREQ_TOL):
                raise ModelError(f"block {block.name}: not on the frequencies of block {blocks[0].name}")
            if block.noise is not None:
                if len(block.noise) != 3:
                    raise ModelError(f"block {block.name}: noise is not (fmin, rn, y_opt)")
                for value in block.noise:
                    if np.shape(value) != freq.shape:
                        raise ModelError(f"block {block.name}: noise parameters not on the block's frequencies")
            if math.isnan(block.iip3_dbm):
                raise ModelError(f"block {block.name}: intercept is not a number")
        self.blocks = blocks
        self.freq = freq
        self.network = self.cascade(blocks)

    def point(self, f):
        index = int(np.argmin(np.abs(self.freq - f)))
        if abs(self.freq[index] - f) > FREQ_TOL:
            raise ModelError(f"{f / 1e9:g} GHz is not a point of the model's grid")
        return index

    # SMALL SIGNAL

    def s21_db(self, f):
        return float(db20(self.network.s[self.point(f), 1, 0]))

    def s11_db(self, f):
        return float(db20(self.network.s[self.point(f), 0, 0]))

    # GAINS AHEAD OF EACH BLOCK

    def stage_gains_ahead(self, f):
        index = self.point(f)
        found = []
        gamma, product = 0j, 1.0
        for number, block in enumerate(self.blocks):
            incident = abs(self.incident(number, index)) ** 2
            found.append(Ahead(block.name, complex(gamma), float(product), float(incident)))
            s = block.network.s[index]
            product *= available_gain(s, gamma)
            gamma = output_reflection(s, gamma)
        return found

    # NOISE

    def stage_noise_factors(self, f):
        """Each block's noise factor from the source that the chain ahead presents."""
        index = self.point(f)
        factors = []
        for block, ahead in zip(self.blocks, self.stage_gains_ahead(f)):
            if block.noise is None:
                raise ModelError(f"block {block.name} has no noise parameters")
            fmin, rn, y_opt = (np.asarray(value)[index] for value in block.noise)
            gamma = ahead.source_reflection
            y_source = (1 - gamma) / (1 + gamma) / Z0
            factors.append(float(noise_factor(fmin, rn, y_opt, y_source)))
        return factors

    def noise_shares(self, f):
        """Each block's term in F - 1, in block order."""
        aheads = self.stage_gains_ahead(f)
        factors = self.stage_noise_factors(f)
        return {ahead.name: (factor - 1) / ahead.available_gain for ahead, factor in zip(aheads, factors)}

    def noise_figure_db(self, f):
        index = self.point(f)
        aheads = self.stage_gains_ahead(f)
        gains = [available_gain(block.network.s[index], ahead.source_reflection)
                 for block, ahead in zip(self.blocks, aheads)]
        return float(db10(friis(self.stage_noise_factors(f), gains)))

    # INTERCEPT

    def iip3_shares(self, f):
        """Each block's term in 1 / IIP3, in 1/W, in block order."""
        return {
            ahead.name: ahead.incident_gain / float(dbm_to_w(block.iip3_dbm))
            for block, ahead in zip(self.blocks, self.stage_gains_ahead(f))
        }

    def iip3_in_phase_dbm(self, f):
        """The usual cascade, each block's product adding in phase with the others."""
        aheads = self.stage_gains_ahead(f)
        intercepts = [float(dbm_to_w(block.iip3_dbm)) for block in self.blocks]
        return float(w_to_dbm(iip3_cascade(intercepts, [ahead.incident_gain for ahead in aheads])))

    # INTERCEPT WITH PHASE

    def cascade(self, blocks):
        return functools.reduce(operator.pow, (block.network for block in blocks))

    def incident(self, number, index):
        """Wave incident on block `number` per wave incident on the chain, a matched source ahead."""
        if number == 0:
            return 1.0
        ahead = self.cascade(self.blocks[:number]).s[index]
        rest = self.cascade(self.blocks[number:]).s[index]
        return ahead[1, 0] / (1 - ahead[1, 1] * rest[0, 0])

    def emitted(self, number, index):
        """Wave into the chain's load per wave that block `number` emits from its output."""
        if number == len(self.blocks) - 1:
            return 1.0
        through = self.cascade(self.blocks[: number + 1]).s[index]
        rest = self.cascade(self.blocks[number + 1 :]).s[index]
        return rest[1, 0] / (1 - through[1, 1] * rest[0, 0])

    def iip3_dbm(self, f, spacing=100e6):
        """IIP3 of tones at f -+ spacing/2, each block's IM3 product carried to the load with its phase.

        A block emits b = c a1^2 conj(a2) at 2 f1 - f2 (and the mirror at 2 f2 - f1) for the waves
        a incident on it. The products of all blocks add as phasors at the load, and the worse side
        gives the figure: per tone, IIP3 = |S21(f1)| / (2 |sum of products|) of a unit incident wave.
        """
        f1, f2 = f - spacing / 2, f + spacing / 2
        sides = ((f1, f2, 2 * f1 - f2, 0), (f2, f1, 2 * f2 - f1, 1))
        worst = math.inf
        for tone, other, product, side in sides:
            at = {name: self.point(freq) for name, freq in (("tone", tone), ("other", other), ("product", product))}
            total = 0j
            for number, block in enumerate(self.blocks):
                if block.third_order is None:
                    continue
                a_tone = self.incident(number, at["tone"])
                a_other = self.incident(number, at["other"])
                total += self.emitted(number, at["product"]) * block.third_order[side] * a_tone**2 * np.conj(a_other)
            if total == 0:
                continue
            gain = abs(self.network.s[at["tone"], 1, 0])
            worst = min(worst, float(w_to_dbm(gain / (2 * abs(total)))))
        return worst
