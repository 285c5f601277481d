Design review
=============

The plan of the amplifier was reviewed before any design work, and again after a
second reading of the plan against the specification. Each finding below was worked
as a concrete case at its worst corner, by hand from the kit's model parameters and
not by simulation, so the figures in the failing cases are estimates. The table gives the fix that went into the
design and the test or run that now covers it. Where a run is still pending, the
row is on the pending list that CI prints.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Typical, 5.5 GHz. A real emitter load on Q1 appears as a capacitance at its
       base, so a bare Q1 would need an Lg of about 28 nH, whose loss alone exceeds
       the noise figure limit.
     - serious
     - Lt is made larger than the resonance of Q2's input, and the excess is Q1's
       degeneration. A cap_cmim across each base-emitter junction and I1 near 1 mA
       bring Lg to a few nH.
     - ``input_match`` and ``noise_figure`` rows, sp and noise benches
   * - 2
     - Detector mismatch. Each HBT instance has a 10 % area sigma, so the detector
       pair has an offset of about 3.5 mV sigma, more than 1 dB of estimate error.
     - serious
     - A tone-off baseline is read with TEST high and subtracted.
     - ``detector_mismatch`` row, testmode bench
   * - 3
     - ff_hot at 2.75 V. An npn13G2 current sink under the buffer sees up to 1.9 V,
       above the 1.5 V rule.
     - serious
     - Sinks are sg13_hv_nmos, and no npn13G2 collector can sit above 1.5 V.
     - own ``vce_max`` row (idle bench at 2.75 V, every corner)
   * - 4
     - ss_hot against ff_cold. The switch on-resistance moves the injected level by
       -3.5 to +4.4 dB, and a DC reading of the TONE termination never sees it.
     - serious
     - The DC reading runs from TONE to the RFIN termination with TEST high, so it
       contains Ratt and the switch.
     - ``detector`` row at every corner
   * - 5
     - A missing tone or an open TONE reads as the typical gain. An open RFIN
       termination reads 5.5 dB high.
     - serious
     - Each detector rise must exceed half its typical amplitude, and the DC ratio
       must lie in its window.
     - tests of the estimate code, own ``tone_off_rejected`` row
   * - 6
     - ss_hot with 14 dB of gain. A constant detector slope misreads the gain by
       1.1 dB.
     - serious
     - Each rise is inverted through the detector law at the die temperature.
     - ``detector`` row at the cold and hot corners, known-answer tests of the law
   * - 7
     - Mismatch of single-instance mirror devices cuts I2 by about 30 % at the
       worst of 20 samples.
     - serious
     - Every matched device is built from at least 8 repeated instances.
     - ``gain_mismatch`` row
   * - 8
     - The noise budget left out Q1's shot noise, its base resistance and the Lt
       loss.
     - minor
     - Budget rebuilt as shares of F - 1.
     - ``noise_figure`` row
   * - 9
     - The pair's transconductance falls by about 2.2 dB across the band.
     - minor
     - The load is tuned above the band centre, and S21 is judged at its least.
     - ``gain`` row
   * - 10
     - The CPU budget counted the sampled rows at every corner.
     - minor
     - Runs counted per bench.
     - CI wall time printed by ``.ci/run``
   * - 11
     - A 1 us supply ramp cannot settle within 1 us of its start.
     - minor
     - Budget is the ramp time plus 0.5 us, against the 2 us limit.
     - ``startup`` row at both ramps

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A slow part with 3 dB less injection and 14 dB of gain meets the
       specification, but a fixed 15 % ratio window and a fixed rise threshold
       reject it.
     - serious
     - The ratio window comes from the corner extremes of the ratio plus a margin.
       Detector B's minimum amplitude is scaled by the measured injection.
     - own ``part_accepted`` row (testmode at every corner), tests of the estimate
       code
   * - 13
     - Hot corners. The 50 ohm source of ``.noise`` takes the circuit temperature,
       358 K, so F - 1 reads low by a factor of 1.235 and a true 4.0 dB reads
       3.5 dB.
     - serious
     - The noise bench makes its source resistor noiseless, and F is computed
       from the input-referred noise against the noise of 50 ohm at 290 K, at
       every corner. Holding the resistor itself at 16.85 C does not work in
       ngspice 45 (see the design failures).
     - noise bench, tests of the noise figure code on ngspice decks at -40, 27
       and 85 C
   * - 14
     - The rows are judged on the schematic core only. Extracted wiring that adds
       0.15 dB of noise figure at the hot corner would go unseen.
     - serious
     - The drawn core gets a configuration of kind analog whose benches place the
       extracted core in the whole amplifier.
     - pending until the core is drawn

Changes to the architecture
---------------------------

The following changes were made while the first circuit was built. Each was
worked through the same cases as above.

* Q1's collector sits on its own node, fed from VDD by an rppd and decoupled, and not
  on the cascode base. Its 1 mA would otherwise flow in the cascode bias resistor and
  move VCB with Q1's current.
* The bias feed of Q1 joins the input between the DC block and Lg, where the
  impedance is near 50 ohm. At the base of Q1, behind the series resonance of Lg,
  a 10 kohm feed added about 0.4 dB of noise figure in a tuning run with ideal
  passives at tt.
* A shunt rppd of 910 ohm at RFIN holds the input resistance positive below the
  band. Without it, the Lt branch turns capacitive near 2 to 3 GHz and Q1's current
  gain makes the input resistance negative, so that K went below zero at 3 GHz once
  I2 fell to 3.5 mA. The resistor costs about 0.2 dB of noise figure. Both figures
  are from tuning runs at tt with an ideal bias (see the design failures).
* The test level is lower than planned. Both detectors work near 10 to 15 mV peak
  instead of about 45 mV, with a 1.12 kohm attenuator and a 1/8 divider to detector
  A, because at 45 mV the output's second harmonic moved detector B's reading by up
  to 2.6 dB (testmode bench at the five corners, earlier test path). The accept
  window of the DC ratio is 0.022 to 0.046, from the corner extremes of 0.028
  (ss_hot) and 0.038 (ff_cold) plus 20 %, as the testmode bench printed them in the
  sign-off run of 2026-12-23 that the README tables.
