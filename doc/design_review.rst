Design review
=============

The plan of the amplifier was reviewed before any design work, again after a
second reading of the plan against the specification, and once more on the first
circuit at the corners. The findings of the first two readings were worked as
concrete cases at their worst corner, by hand from the kit's model parameters and
not by simulation, so the figures in those failing cases are estimates. Each table
gives the fix that went into the design and the test or run that now covers it.
Where a target is still missed, the row is on the pending list that CI prints.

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
     - every row of the lna configuration, which simulates lna_core from its
       extracted layout, and the lna_core configuration (kind analog) for DRC and
       LVS

The first circuit at the corners
--------------------------------

These findings came from runs of the first circuit's benches at the five corners
and a two-tone transient, and from hand arithmetic. The fixes are given as built.
Their figures are from ``signoff sim`` runs of 2026-12-24 on the final design, with
lna_core simulated from its extracted layout and the buffer and test path from the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 15
     - Fast corners, 5.5 GHz. The input resonance leaves the band. At ff_cold Zin is
       68.6 - j68.7 ohm and S11 -3.9 dB, at ss_hot Zin is 67.1 + j15 ohm, and at tt
       the band edge is only 1.2 dB inside the limit.
     - serious
     - Q1 is eight npn13G2 of Nx=6, whose own junction sets Lg at 4.07 nH, with Lt
       1.39 nH, Cb 7.4 pF and a 2.3 kohm rppd shunt at RFIN. S11 is -17.3 dB at tt
       and -10.25 dB at worst (ff_cold). The target of 3 nH for Lg is not met and is
       on the pending list. At 3 nH the noise figure at ss_hot stayed at 3.7 dB or
       more in earlier tuning runs, because a smaller Lg needs more input
       capacitance at Q1, and at that density Q1 loses current gain at ss_hot.
     - ``input_match`` row on the extracted core at every corner
   * - 16
     - ss_hot. The noise figure reaches 4.99 dB although I2 is 4.21 mA there,
       close to the 4.30 mA at tt, so the pending reason that blamed the bias was
       wrong. Lg of 4.9 nH at Q = 10 puts 17 ohm in series with the source, about
       0.34 of F - 1 at 290 K.
     - serious
     - Q1 runs at 2 mA (R_E1 rppd 390 ohm), and Lg is 4.07 nH. The noise figure,
       most in band, is 2.14 dB at tt, 1.89 dB at ss_cold, 3.17 dB at ss_hot,
       1.44 dB at ff_cold and 2.27 dB at ff_hot. The stretch figure of 3.0 dB is
       judged at tt, where it is met. Of the five corners only ss_hot is above it.
     - ``noise_figure`` and ``noise_figure_stretch`` rows, shares of F - 1 at tt
       and ss_hot in Noise contributions
   * - 17
     - ss_cold, 3.1 GHz. Zin is -2.6 - j233 ohm, abs(S11) is 1.005 and K is -195.
       The 910 ohm shunt at RFIN damps the input at tt only, for about 0.06 of
       F - 1.
     - serious
     - The damping stays at RFIN, as a 2.3 kohm rppd shunt. A resistor in the Lt
       branch adds to Q1's emitter load and its noise, and one across Lt does
       nothing where Lt is near a short. The input resistance from 0.1 to 5.1 GHz
       stays positive at every corner, with its least value of 3.1 ohm at ss_hot
       (7.3 ohm at tt). K is 950 or more (least at ss_hot), and abs(delta) is
       0.940 or less.
     - ``stability_k`` and ``stability_delta`` rows on the extracted core, input
       resistance below the band printed by the sp bench (``rin_min_ohm``) at
       every corner
   * - 18
     - S21, least in band, spreads 9.5 dB, from 14.2 dB (ss_hot, I2 4.21 mA) to
       23.7 dB (ff_cold, I2 3.89 mA), so the bias is not its only cause. I2 itself
       runs from 2.72 to 6.37 mA.
     - serious
     - The bias replicates the feed drop, scaled by the current ratio. The helper
       (8 x Nx=3) runs at I1/14, the reference (8 x Nx=1) at 40 uA, and a PTAT
       offset across xroffset takes back their lower density. I2 is 4.00 mA at tt
       and runs from 2.71 (ss_cold) to 5.57 mA (ff_hot). I2 per reference current
       is 394 at tt and stays within -5.9 % (ss_hot) and +5.2 % (ff_hot) of it,
       inside the 10 % target.
       The load is Ld 1.6 nH with a 40 ohm rsil Rd, whose rise with temperature
       and at the slow corner offsets part of the pair's loss there. An rppd Rd
       of the same value gave 6.5 dB of spread and 12.7 dB at ss_hot. S21 is
       17.91 dB at tt, 14.97 dB at ss_cold and ss_hot, 20.01 dB at ff_cold and
       20.73 dB at ff_hot. The spread of 5.76 dB misses the 5 dB target and is on
       the pending list.
     - ``gain`` row on the extracted core, ``function`` row (15.97 dB at ss_cold
       to 21.59 dB at ff_hot, 18.94 dB at tt), I2 and the reference current
       printed by the idle bench at every corner
   * - 19
     - Two tones at 5.45 and 5.55 GHz, -41 dBm each. IIP3 is -18.8 dBm at tt and
       -22.6 dBm at ff_cold, and at -31 dBm a tone compresses ff_cold by 2.3 dB,
       because 20 dB of gain sits ahead of a 2 mA follower.
     - serious
     - S21 at tt is 17.9 dB with the heavier load damping. IIP3 at tt is
       -13.5 dBm (from the lower IM3 product, -12.2 dBm from the upper), short of
       the -10 dBm target, and the stretch row is on the pending list. The runs do
       not yet separate the stage that sets it.
     - own ``iip3_two_tone`` stretch row at tt (two_tone bench, 50 ohm source and
       load, no trnoise). The model's ``iip3_stretch`` row follows with the chain
       model.
   * - 20
     - sp bench, 20 mismatch samples at tt and 85 C. Two samples stop in the
       operating point with "timestep too small", and so do samples at ss_hot and
       2.75 V.
     - serious
     - Both sampled benches (sp and testmode) were run with 20 samples at -40 C
       and at 85 C. All 40 sp samples converged. One testmode sample at 85 C found
       no operating point until the testmode bench set a 1 Tohm shunt on every
       node, after which all 40 converged.
     - the recorded run in Crossings, section "Mismatch at the temperature ends"
   * - 21
     - With EN low, the detector base dividers still draw about 50 uA from VDD.
     - minor
     - A NAND of TEST and EN holds the detector sink gate (ndet) low unless both
       are high, and a foot switch on that gate opens each divider. The standby
       current is 0.034 uA at tt and 0.047 uA at ff_hot.
     - own ``standby_current`` row, 1 uA or less at 2.75 V and every corner with
       TEST low and high (standby bench, EN low, mean of the last 5 us of 40 us)
   * - 22
     - S22 is -3.3 to -4.4 dB at every corner.
     - minor
     - A 28 ohm rppd sits in series with the follower output. S22 is -11.7 dB at
       worst (ff_cold) and -14.8 dB at best.
     - sp bench, printed as a design figure
   * - 23
     - tt. A replica at Q2's density needs eight units of about 0.86 mA and a
       helper of up to 2.85 mA, which takes the supply power to 23.4 to 27.7 mW,
       above the 22 mW limit.
     - serious
     - The replica runs at lower density, as in finding 18, and its offset is
       ratioed to the PTAT loop resistor. Supply power at tt is 21.47 mW, with the
       replica and helper current included.
     - ``power`` and ``gain_mismatch`` rows
   * - 24
     - The routes between the core and the coils, Cb and the buffer are modelled
       nowhere. About 100 um on e2 adds about 0.1 nH and costs Q2 about 2.1 dB of
       current gain, and each 0.1 nH on Lt adds about 10 ohm to the input
       resistance. Removing the core's wire loads would also drop the estimates of
       the routes to the buffer and Cb.
     - serious
     - design/lna.sp gives each route from the core to Lg, Lt, e2's ground, Cb and
       the load and buffer an estimated series L and R and a shunt C from the
       floorplan. Only the wire loads that extraction covers were removed from the
       core. The e2 route is 50 um, 0.05 nH.
     - ``gain``, ``input_match`` and ``noise_figure`` rows on the extracted core
   * - 25
     - A patch that narrows the start-up release device in design/bias.sp leaves
       the drawn GDS alone, so the extracted core and t95 do not move and the
       fault cannot fail.
     - serious
     - The circuit fault drops a zero from Cb's size in design/lna.sp (7 um instead
       of 70 um), which stays schematic. The layout fault leaves out the via from
       the helper emitters to the reference base in layout/lna_core.py.
     - both ``[[fault]]`` entries in CI, the first caught by the ``gain`` row on the
       sp bench and the second by LVS
   * - 26
     - The bias_dc bench instantiated the bias and Darlington blocks directly, so
       its I2 never came from the extracted core.
     - minor
     - bias_dc is gone. The idle bench, which instantiates the extracted core,
       prints I2, the reference current and the drops.
     - idle bench
   * - 27
     - The vce_max probes read a replica net that a new replica may remove, and
       the idle bench would then stop.
     - minor
     - The probes follow the replica's nets, which are labelled in the core's top
       cell.
     - ``cascode_vce`` row (idle bench)

The chain model
---------------

These findings came from the model bench at tt (``signoff sim signoff/lna.toml model
--corner tt`` of 2026-12-24, extracted core, buffer and test path on the schematic)
and from a two-tone run of the model's amplifier deck with the cascode collector
written out.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 28
     - A block simulated alone, with its neighbours replaced by 50 ohm, sits at
       another bias point than in the amplifier, and the cascade of such blocks
       does not reproduce the amplifier.
     - serious
     - Each block bench holds the whole amplifier and cuts it at the block's ports
       with 1 H and 10 nF tees, so every DC current still flows through the load.
       The model's S21 at 5.5 GHz is within 0.002 dB of the amplifier's at tt.
     - ``model_agreement`` row at every corner
   * - 29
     - Friis with noise figures taken from 50 ohm leaves out the load's noise,
       because the cascode's output is far from 50 ohm and its available gain
       from 50 ohm is not the gain that the load sees.
     - minor
     - Each block's noise parameters are fitted from five source terminations, and
       Friis takes each block's noise factor and available gain from the source
       that the chain ahead presents. The model's noise figure at 5.5 GHz is
       1.9776 dB against 1.9777 dB from .noise of the amplifier at tt.
     - ``nf_db`` and ``nf_amplifier_db`` printed by the model bench at every corner
   * - 30
     - The usual intercept cascade adds the blocks' products in phase and gives
       -20.84 dBm at tt against -13.52 dBm from the transistors' two-tone
       transient. The buffer's product opposes the input stage's.
     - minor
     - The products are carried to the load as phasors (-14.42 dBm at tt). The
       stretch goal of -10 dBm is not met. The input stage sets the intercept, with
       -18.6 dBm in its block bench alone.
     - ``iip3_stretch`` row (stretch), with the transistors' two-tone of the two_tone bench beside it at tt
   * - 31
     - A slip in a block outside the core, such as the load resistor, moves no row
       that the core's faults reach.
     - minor
     - The planted fault rd_swapped draws Rd with width and length swapped, and the
       model's own S21 row catches it.
     - ``model_s21`` row, fault rd_swapped

Parasitics, start-up and the drawn core
---------------------------------------

These findings came from runs of the committed benches with the parasitics that the
first sign-off left out (the supply and ground pins, unextracted strap inductance),
from the start-up benches read as settling times, and from a reading of the layout
script. Each is covered by the row or test in its last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The amplifier was stable only on an ideal ground. With 50 pH and 0.05 ohm in
       series with VSS, K fell to -3.0 at ff_cold and S11 rose to -2.0 dB at tt,
       because Q2's signal current and the pair's decoupling returned through the
       ground pin that the input is referred to.
     - serious
     - Every RF bench places the macro behind the pin model. The load and the core draw
       from vdd_rf, which is decoupled to Q2's emitter node by 30 pF and fed from VDD
       through a 3 nH choke, so Q2's current closes on chip.
     - sp, noise and tran benches with the pin model; ``stability_k_ground_0ph``,
       ``stability_k_ground_500ph`` and their abs(delta) rows (ground bench)
   * - 33
     - The match depended on picohenries that nothing extracts. 35 pH more in Q2's
       emitter route took S11 at ff_cold from -10.25 to -7.7 dB, and the on-core straps
       carry about 50 pH each.
     - serious
     - Each RF strap of the core gets a series L and R from its drawn length and width,
       which the layout script writes to design/straps.sp. The rows are judged with
       them in place.
     - ``test_straps.py``; ``input_match_ground_50ph``, ``input_match_ground_200ph``
       and the gain rows beside them (ground bench)
   * - 34
     - The supply current surged at start-up, up to 146 mA at ff_cold with a 1 us ramp
       against 6.6 to 11 mA final, and the startup row read the first rise through 95
       %, before the surge.
     - serious
     - The feed's pull-up is doubled to 60 uA and the follower widened to 128 um, so
       the feed leads the reference collector. t95 is read as the time after which the
       current stays within 5 % of its final value, and the peak is printed.
     - ``startup`` and ``startup_enable`` rows with the settling reading;
       ``startup_peak`` and ``startup_enable_peak`` rows, 1.3 times final or less
   * - 35
     - The follower set the large-signal limit, and the two-tone figure was read at one
       level inside a partial cancellation (IM3 slope 2.7).
     - minor
     - The two_tone bench reads two levels 5 dB apart and prints the IM3 slope between
       them. A make target runs three levels and the input P1dB.
     - two_tone bench; ``make linearity`` with its results in Linearity
   * - 36
     - Straps and via arrays of the drawn core were under-rated or unmodelled. R_E1 and
       R_C1 joined their straps through 4 cuts for 2 mA, and xroffset sat 117 um from
       the loop resistors.
     - serious
     - The layout script checks each strap and cut array against 1.5 times its current
       at ff_hot at the kit's ratings. The base straps are stacked on three metals, e2
       runs on two, and xroffset stands among the loop bars with dummies.
     - draw-time checks of ``make layout``; ``test_layout_currents.py``; LVS and
       ``pair_current`` of lna_core
   * - 37
     - Two statements of the README did not hold. It gave the verdict as SIGNOFF OPEN
       while both configurations printed SIGNOFF PASS, and it said VDD and VSS were
       pinned on both edges while only the left edge had them.
     - minor
     - VDD and VSS are labelled on both edges, and the README quotes the verdict lines
       as the run prints them.
     - LVS of lna_core; the README's results
   * - 38
     - A designed inductance in Q2's emitter would buy no tolerance to the ground pin,
       because it reaches the input through Q1's current gain, about 10 - j90 ohm per
       0.1 nH at tt.
     - serious
     - No designed inductance under Q2. Lt's excess stays the degeneration, and the
       pair's returns meet on e2, which is decoupled to vdd_rf on chip.
     - ground bench rows with 0.05 and 0.2 nH on VSS
   * - 39
     - A slewed feed had less than 0.2 us to spend at ss_cold, and no row watched the
       peak after EN rises.
     - serious
     - A clamp near the final level would have to hold within about 10 mV of b1 at
       every corner, which two VBE cannot. The faster pull-up lets the feed follow the
       reference collector instead, and the peak rows cover EN's first rise after
       power-up, and a later rise fails them at the cold corners.
     - ``startup_enable`` and ``startup_enable_peak`` rows
   * - 40
     - S21 peaked at 4.25 to 4.8 GHz and fell by 2.4 to 2.9 dB across the band, so the
       band's upper edge set the gain row at every corner.
     - serious
     - 6 ohm in the Lt branch widens its resonance, and Rd of 100 ohm with Ld of 1.3 nH
       puts a rising load under the band. The sp bench prints the frequency of the S21
       peak.
     - ``flatness`` row, 1.5 dB or less at every corner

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
* A shunt rppd at RFIN (910 ohm in the first circuit, 2.3 kohm since the corner
  rework) holds the input resistance positive below the band. Without it, the Lt branch turns capacitive near 2 to 3 GHz and Q1's current
  gain makes the input resistance negative, so that K went below zero at 3 GHz once
  I2 fell to 3.5 mA. The resistor costs about 0.2 dB of noise figure. Both figures
  are from tuning runs at tt with an ideal bias (see the design failures).
* The test level is lower than planned. Both detectors work near 10 to 15 mV peak
  instead of about 45 mV, with a 1.12 kohm attenuator and a 1/8 divider to detector
  A, because at 45 mV the output's second harmonic moved detector B's reading by up
  to 2.6 dB (testmode bench at the five corners, earlier test path). The accept
  window of the DC ratio is 0.022 to 0.046, from the corner extremes of 0.028
  (ss_hot) and 0.038 (ff_cold) plus 20 %, as the testmode bench printed them in the
  sign-off run of the first circuit on 2026-12-23. The final design's ratio stays
  within 0.029 to 0.040 at the five corners (testmode bench, sign-off run of
  2026-12-25) and within 0.031 to 0.038 at the crossings (Crossings).
