Noise contributions
===================

The noise_share testbench runs a one-point ``.noise`` at 5.5 GHz with a summary at
that point, so ngspice leaves the output noise of every device beside the total.
Each device's output noise, squared and referred to the input through the gain, over
4 k T0 50 ohm with T0 = 290 K, is its share of F - 1. The post script adds the shares
of the repeated instances of a device (the eight units of Q1 count as one) and prints
F - 1, the noise figure at 5.5 GHz and the eight largest shares, with the remainder as
``share_rest``. It fails when the devices do not add up to the total output noise
within 1 %, so a device left out of the sum cannot go unseen. Magic only numbers the
devices of the extracted core, so the post script names each of them by its model and
the nets of its terminals, and the repeated units of one device share that name.

Figures of the extracted core
-----------------------------

The final figures come from ``signoff sim signoff/lna.toml noise_share --corner C
--samples 0`` on 2026-12-24, with lna_core simulated from its extracted layout and
the coils, routes, load, buffer and test path from the schematic. The first circuit
is the design of commit 1357142 with this testbench added, all on the schematic.
A blank cell in its columns is a share that its run did not list, each below 0.02.
The buffer row sums Q4, its base and output resistors and its sink, and the rest
holds every other device.

.. list-table:: Share of F - 1 at 5.5 GHz
   :header-rows: 1

   * - Device
     - First circuit, tt
     - First circuit, ss_hot
     - Final, tt
     - Final, ss_hot
   * - Lg loss (Q = 10)
     - 0.41
     - 0.48
     - 0.32
     - 0.37
   * - Q1
     - 0.19
     - 0.41
     - 0.13
     - 0.29
   * - Q2
     - 0.13
     - 0.47
     - 0.02
     - 0.08
   * - RFIN shunt
     - 0.06
     - 0.06
     - 0.02
     - 0.02
   * - Lt loss
     - 0.05
     - 0.06
     - 0.02
     - 0.02
   * - R_E1
     -
     - 0.03
     - 0.01
     - 0.03
   * - Rd
     -
     - 0.06
     - 0.01
     - 0.02
   * - Buffer
     -
     -
     - 0.02
     - 0.04
   * - The rest
     -
     -
     - 0.03
     - 0.04
   * - F - 1, all devices
     - 0.91
     - 1.67
     - 0.58
     - 0.91
   * - NF at 5.5 GHz
     - 2.80 dB
     - 4.26 dB
     - 1.98 dB
     - 2.81 dB

In the final design the largest parts of the rest are the route to Q1's base (0.008
at tt) and the bias feed (0.005). The noise bench, run the same day on the same
design, gives 2.14 dB at tt and 3.17 dB at ss_hot as the most in band.

What the shares showed
----------------------

The comparisons below come from tuning runs, scratch decks of the whole amplifier on
the schematic in which an ideal source sets I2 through the 10 kohm feed (4.0 mA at tt,
the first circuit's spread over the corners), not kept in the repository.

- Q1 and Q2 grow with the capacitance across their base-emitter junctions, because
  that capacitance sets their current gain at 5.5 GHz. A capacitor across Q1 that
  brings Lg to 3 nH costs more at ss_hot than the coil loss it saves. With Lg held at
  3 nH the best network we found gave 3.7 dB at ss_hot before any stability damping,
  and one with Lg at 4.25 nH and the damping in place gave 3.3 dB. Q1's own
  junction, from an emitter three times larger, now sets Lg, and its lower base
  resistance took about 0.15 off F - 1 at tt.
- Q2's share fell most. Its base-emitter capacitor went from 0.88 to 0.36 pF, and Le
  was removed, because its real part at Q1's emitter raised Q1's collector noise (1.2 dB
  of noise figure at tt in one network). Q2's emitter now sees only its route.
- The stability damping stays at RFIN, now 2.3 kohm instead of 910 ohm. In the first
  circuit's network, a series resistor at Q2's base left the input resistance negative
  near 1.5 GHz (-43 ohm with 10 ohm, -19 ohm with 30 ohm) and cost 0.1 to 0.5 dB. A
  resistor across Lt changed nothing below the band, where Lt is near a short.
- Lg is the largest share at both corners. It can only shrink with a lower input
  reactance, which needs more capacitance at Q1, so the remaining room lies in Q1's
  current: 20 % more I1, with I2 held, took 0.14 dB off the noise figure at ss_hot in
  one network. Q1 now runs at 2 mA.
