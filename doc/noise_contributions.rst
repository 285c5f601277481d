Noise contributions
===================

The noise_share testbench runs a one-point ``.noise`` at 5.5 GHz with a summary at
that point, so ngspice leaves the output noise of every device beside the total.
Each device's output noise, squared and referred to the input through the gain, over
4 k T0 50 ohm with T0 = 290 K, is its share of F - 1. The post script adds the shares
of the repeated instances of a device (the eight units of Q1 count as one) and prints
F - 1, the noise figure at 5.5 GHz and the eight largest shares, with the remainder as
``share_rest``. It fails when the devices do not add up to the total output noise
within 1 %, so a device left out of the sum cannot go unseen.

Figures from the schematic
--------------------------

Every figure below comes from ``signoff sim signoff/lna.toml noise_share --corner C
--samples 0`` on 2026-12-24. The first circuit is the design of commit 1357142 with
this testbench added. The second circuit is the design of this branch, run in a copy
of the project whose bias block has its Darlington replica scaled to the new Q1 and
R_E1 (helper 8 x Nx=3, helper emitter and collector resistors 1.2 um wide, xrcomp
0.6 um wide). That copy gives I2 of 3.73 mA at tt and 3.10 mA at ss_hot, against
4.30 and 4.21 mA for the first circuit. Shares below 0.02 are left out.

.. list-table:: Share of F - 1 at 5.5 GHz
   :header-rows: 1

   * - Device
     - First circuit, tt
     - First circuit, ss_hot
     - Second circuit, tt
     - Second circuit, ss_hot
   * - Lg loss (Q = 10)
     - 0.41
     - 0.48
     - 0.34
     - 0.41
   * - Q1
     - 0.19
     - 0.41
     - 0.14
     - 0.29
   * - Q2
     - 0.13
     - 0.47
     - 0.02
     - 0.10
   * - RFIN shunt
     - 0.06
     - 0.06
     - 0.03
     - 0.03
   * - Lt loss
     - 0.05
     - 0.06
     - 0.02
     - 0.03
   * - Rd and the output resistor
     -
     - 0.06
     -
     - 0.06
   * - R_E1
     -
     - 0.03
     -
     - 0.03
   * - F - 1, all devices
     - 0.91
     - 1.67
     - 0.60
     - 1.00
   * - NF at 5.5 GHz
     - 2.80 dB
     - 4.26 dB
     - 2.05 dB
     - 3.01 dB

The noise bench puts the worst point of the band at 5.85 GHz, where the second circuit
gives 2.22 dB at tt and 3.43 dB at ss_hot in the same copy.

What the shares showed
----------------------

The comparisons below come from tuning runs, scratch decks of the whole amplifier on
the schematic in which an ideal source sets I2 through the 10 kohm feed (4.0 mA at tt,
the first circuit's spread over the corners), not kept in the repository.

- Q1 and Q2 grow with the capacitance across their base-emitter junctions, because
  that capacitance sets their current gain at 5.5 GHz. A capacitor across Q1 that
  brings Lg to 3 nH costs more at ss_hot than the coil loss it saves. With Lg held at
  3 nH the best network we found gave 3.7 dB at ss_hot before any stability damping,
  and the chosen one gives 3.3 dB with Lg at 4.25 nH and the damping in place. Q1's own
  junction, from an emitter three times larger, now sets Lg, and its lower base
  resistance took about 0.15 off F - 1 at tt.
- Q2's share fell most. Its base-emitter capacitor went from 0.88 to 0.36 pF, and Le
  was removed, because its real part at Q1's emitter raised Q1's collector noise (1.2 dB
  of noise figure at tt in one network). Q2's emitter now sees only its route.
- The stability damping stays at RFIN, at 2 kohm instead of 910 ohm. In the first
  circuit's network, a series resistor at Q2's base left the input resistance negative
  near 1.5 GHz (-43 ohm with 10 ohm, -19 ohm with 30 ohm) and cost 0.1 to 0.5 dB. A
  resistor across Lt changed nothing below the band, where Lt is near a short.
- Lg is the largest share at both corners. It can only shrink with a lower input
  reactance, which needs more capacitance at Q1, so the remaining room lies in Q1's
  current: 20 % more I1, with I2 held, took 0.14 dB off the noise figure at ss_hot in
  the chosen network.
