Datasheet
=========

patrol-lna is a 5.5 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive
path of a 5 GHz WLAN radio. It covers 5.15 to 5.85 GHz from one supply and matches
50 ohm at both RF ports. A Darlington pair of npn13G2 under emitter-inductor
degeneration drives an npn13G2 cascode into a damped LC load, and an emitter follower
drives RFOUT. A self-biased PTAT reference with a beta-helper replica of the pair sets
every current. A test mode lets a production tester screen the gain with one CW tone
and DC voltmeters.

The core (pair, cascode, bias and both detectors) is drawn and simulated from its
extracted layout. The coils, Cb, the routes to the coils, the load, the buffer and the
test path stay schematic, and the coils are lumped models with a Q of 10 at 5.5 GHz.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 36 36

   * - Pin
     - Kind
     - Level
     - Function
   * - VDD
     - supply
     - 2.25 to 2.75 V
     - every block
   * - VSS
     - ground
     - 0 V
     - every block
   * - RFIN
     - RF input
     - 50 ohm, DC blocked from the core, 2.3 kohm rppd to VSS
     - amplifier input, and the node where the test tone is injected
   * - RFOUT
     - RF output
     - 50 ohm, DC blocked on chip (2 pF)
     - amplifier output, also read by detector B
   * - EN
     - digital
     - VDD or VSS
     - high enables every bias, low turns every bias off
   * - TEST
     - digital
     - VDD or VSS
     - high (with EN high) closes the test switch and biases both detectors
   * - TONE
     - test input
     - about 750 ohm to VSS through the divider and the attenuator, not terminated
     - tester's tone and DC level in test mode, may be left open in normal mode
   * - VDET_IN
     - DC output
     - about 1.0 to 1.6 V in test mode, through 2.2 kohm
     - detector A, reading TONE through a 1/8 divider
   * - VDET_OUT
     - DC output
     - about 1.0 to 1.6 V in test mode, through 2.2 kohm
     - detector B, reading RFOUT

The testbenches drive EN and TEST through 1 kohm. Levels between VSS and VDD are not
characterized. VDET_IN and VDET_OUT are valid only with EN and TEST both high, because
the bias block holds both detector sinks off otherwise, and they must be read with a
high-impedance voltmeter because of their 2.2 kohm output resistors.

Operating conditions
--------------------

The supply is 2.25 to 2.75 V and the temperature -40 to 85 C. Every row below is
judged at the five sign-off corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS and HBT
     - Resistors and capacitors
     - VDD
     - Temperature
   * - tt
     - typical
     - typical
     - 2.5 V
     - 27 C
   * - ss_cold
     - ss, wcs
     - wcs
     - 2.25 V
     - -40 C
   * - ss_hot
     - ss, wcs
     - wcs
     - 2.25 V
     - 85 C
   * - ff_hot
     - ff, bcs
     - bcs
     - 2.75 V
     - 85 C
   * - ff_cold
     - ff, bcs
     - bcs
     - 2.75 V
     - -40 C

Rows with conditions of their own (the cascode VCE at 2.75 V and 85 C, standby at
2.75 V) are run at those conditions within each corner.

Results
-------

Every figure in this section comes from the sign-off run of 2026-12-25 (``signoff run
signoff/lna.toml``, values and table of its spec report), with the nominal pin model
around the macro in every RF bench, lna_core simulated from its extracted layout
(Magic, capacitance only) and the buffer, test path, coils and routes from the
schematic. signoff labels these rows "met on the schematic" because part of the
circuit is schematic; the Source column says extracted core for them and model for
the chain model's rows. The typical column is tt. The worst column is the worst over
the five corners, or over 20 mismatch samples at tt for the mismatch rows. Rows marked
"own" are the project's own and carry its own limit. The other limits are the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 36 13 15 18 10 8

   * - Figure
     - Limit
     - Typical
     - Worst
     - Source
     - Status
   * - S21, least over 5.15 to 5.85 GHz
     - 13 dB or more
     - 21.82 dB
     - 18.31 dB (ss_hot)
     - extracted core
     - met
   * - S21, least in band, 20 mismatch samples at tt
     - 13 dB or more
     - mean 21.78 dB, sigma 0.51 dB
     - 20.90 dB (sample 6)
     - extracted core
     - met
   * - noise figure from .noise, most over the band
     - 3.5 dB or less
     - 2.29 dB
     - 3.42 dB (ss_hot)
     - extracted core
     - met
   * - noise figure at typical (stretch goal)
     - 3.0 dB or less
     - 2.29 dB
     -
     - extracted core
     - met
   * - S11, most over the band
     - -8 dB or less
     - -18.92 dB
     - -11.54 dB (ss_hot)
     - extracted core
     - met
   * - Rollett K, least over 0.1 to 20 GHz
     - above 1
     - 1.74
     - 1.50 (ff_cold)
     - extracted core
     - met
   * - Rollett abs(delta), most over 0.1 to 20 GHz
     - below 1
     - 0.935
     - 0.937 (ss_hot)
     - extracted core
     - met
   * - supply current settled within 5 % of final, 100 ns supply ramp
     - 2 us or less
     - 0.80 us
     - 1.13 us (ss_cold)
     - extracted core
     - met
   * - supply current settled within 5 % of final, 1 us supply ramp
     - 2 us or less
     - 1.45 us
     - 1.77 us (ss_cold)
     - extracted core
     - met
   * - supply power in normal mode, at typical only
     - 22 mW or less
     - 21.10 mW
     -
     - extracted core
     - met
   * - cascode VCE at 2.75 V and 85 C
     - 1.5 V or less
     - 1.37 V
     - 1.39 V (ss_cold and ss_hot)
     - extracted core
     - met
   * - gain of a 5.5 GHz tone at -30 dBm in transient
     - 13 dB or more
     - 21.63 dB
     - 18.64 dB (ss_hot)
     - extracted core
     - met
   * - test-mode estimate against S21 at 5.5 GHz
     - 1 dB or less
     - 0 (trim point)
     - 0.33 dB (ss_hot)
     - extracted core
     - met
   * - test-mode estimate against S21, 20 mismatch samples at tt
     - 1 dB or less
     - see Test-mode accuracy
     - 0.126 dB (sample 7)
     - extracted core
     - met
   * - test-mode estimate against S21 on ideal supply and ground pins (own)
     - 1 dB or less
     - 0.29 dB
     - 0.51 dB (ff_hot)
     - extracted core
     - met
   * - largest npn13G2 VCE at 2.75 V (own)
     - 1.5 V or less
     - 1.35 V
     - 1.42 V (ss_cold)
     - extracted core
     - met
   * - supply current settled within 5 % after EN rises on a settled supply (own)
     - 2 us or less
     - 0.71 us
     - 0.93 us (ss_cold)
     - extracted core
     - met
   * - peak supply current over its final value, both supply ramps (own)
     - 1.3 or less
     - 1.00
     - 1.00 (every corner)
     - extracted core
     - met
   * - peak supply current over its final value after EN first rises after power-up (own)
     - 1.3 or less
     - 1.00
     - 1.00 (every corner)
     - extracted core
     - met
   * - supply current with EN low at 2.75 V, TEST low and high (own)
     - 1 uA or less
     - 0.035 uA
     - 0.048 uA (ff_hot)
     - extracted core
     - met
   * - test mode with the tone off rejects the part (own)
     - rejected
     - rejected
     - rejected at every corner
     - extracted core
     - met
   * - test mode accepts a part that meets the specification (own)
     - accepted
     - accepted
     - accepted at every corner
     - extracted core
     - met
   * - S21 greatest less least over the band (own)
     - 1.5 dB or less
     - 1.36 dB
     - 1.72 dB (ff_cold)
     - extracted core
     - missed
   * - K, 0.1 to 20 GHz, no inductance on the ground pin (own)
     - above 1
     - 9.04
     - 7.58 (ff_hot)
     - extracted core
     - met
   * - abs(delta), 0.1 to 20 GHz, no inductance on the ground pin (own)
     - below 1
     - 0.935
     - 0.937 (ss_hot)
     - extracted core
     - met
   * - K, 0.1 to 20 GHz, 0.5 nH on the ground pin (own)
     - above 1
     - 0.59
     - 0.37 (ff_cold)
     - extracted core
     - missed
   * - abs(delta), 0.1 to 20 GHz, 0.5 nH on the ground pin (own)
     - below 1
     - 0.935
     - 1.055 (ff_cold)
     - extracted core
     - missed
   * - S11 over the band, 0.05 nH on the ground pin (own)
     - -8 dB or less
     - -19.48 dB
     - -12.05 dB (ss_hot)
     - extracted core
     - met
   * - S21 over the band, 0.05 nH on the ground pin (own)
     - 13 dB or more
     - 21.73 dB
     - 18.28 dB (ss_hot)
     - extracted core
     - met
   * - S11 over the band, 0.2 nH on the ground pin (own)
     - -8 dB or less
     - -17.06 dB
     - -10.53 dB (ss_hot)
     - extracted core
     - met
   * - S21 over the band, 0.2 nH on the ground pin (own)
     - 13 dB or more
     - 21.96 dB
     - 18.37 dB (ss_hot)
     - extracted core
     - met
   * - IIP3 at 5.5 GHz from a two-tone transient, tt only (own, stretch goal)
     - -10 dBm or more
     - not measured
     -
     - extracted core
     - not measured

The run ends with "SIGNOFF OPEN lna (not signed off): 2 passed; open: spec; not
applicable: logic, liberty, arcs, reference, rebuilt, goals". Every missed row is on
the pending list with its figure and cause. The two-tone row gives no value: at
-51 dBm per tone an IM3 product lies only 12.8 dB above the numerical floor at tt,
where its post needs 20 dB (see the note Linearity for the readings at higher
levels).

The chain model cascades the input stage, the load and the buffer, each simulated in
place at the corner with the core extracted, on ideal supply and ground pins.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 20 14

   * - Figure (model)
     - Limit
     - Typical
     - Worst
     - Status
   * - S21 at 5.5 GHz against the transistors, ideal pins
     - 0.5 dB or less
     - 0.008 dB
     - 0.011 dB (ff_cold)
     - met
   * - S21 at 5.5 GHz against the transistors, nominal pin model, tt only (own)
     - 0.5 dB or less
     - 0.64 dB
     -
     - missed
   * - S21 at 5.5 GHz (own)
     - 13 dB or more
     - 22.35 dB
     - 18.63 dB (ss_hot)
     - met
   * - IIP3 at 5.5 GHz (stretch goal)
     - -10 dBm or more
     - -15.11 dBm
     - -19.70 dBm (ff_cold)
     - missed
   * - noise figure at 5.5 GHz, Friis over the blocks
     -
     - 2.11 dB
     -
     -

At tt the model's noise figure at 5.5 GHz equals, to 0.001 dB, the one from .noise of
the whole amplifier in the model bench's own deck on the same grid (2.11 dB), and the input stage alone gives an IIP3 of
-18.36 dBm, so the input stage sets the intercept; the buffer's product opposes it in
part. With the nominal pin model around each block and the amplifier, the model's
S21 at 5.5 GHz is 21.86 dB against the amplifier's 22.50 dB; the cause of that gap is
not yet known, so the model's rows are judged on ideal pins.

The sp bench of the same run prints these figures, which carry no limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Range over the corners
   * - S22, most over the band
     - -10.61 dB
     - -12.40 (ss_hot) to -9.24 dB (ff_cold)
   * - frequency of the S21 peak
     - 4.65 GHz
     - 4.40 (ss_cold) to 4.85 GHz (ff_hot)
   * - least input resistance, 0.1 to 5.1 GHz
     - 9.5 ohm
     - 7.8 (ss_hot) to 14.5 ohm (ff_cold)

Curves
------

The curves are drawn by ``python3 doc/plots.py`` from the run folders named in each
caption, every one made on the design as committed here. The S-parameter and noise
curves come from the sign-off run above, with the core extracted. The band is shaded
and the specification's limit is dashed.

.. figure:: s21.png

   S21 at the five corners, sign-off run of 2026-12-25.

.. figure:: s11.png

   S11 at the five corners, sign-off run of 2026-12-25.

.. figure:: nf.png

   Noise figure from .noise across the band at the five corners, sign-off run of
   2026-12-25. The noise testbench sweeps the band only.

.. figure:: stability.png

   Rollett K and abs(delta) from 0.1 to 20 GHz at the five corners, sign-off run of
   2026-12-25.

Start-up
--------

The start-up waveforms come from the startup bench of the sign-off run above (core
extracted). EN is tied to VDD and the supply ramps from 0 V in 100 ns or 1 us. The
settling time is read as the time after which the supply current stays within 5 % of
its final value, and the dots mark it; the dashed line is the specification's limit.
It is 0.80 us (100 ns ramp) and 1.45 us (1 us ramp) at tt, and 1.13 and 1.77 us at
worst (ss_cold). The supply current does not overshoot: its peak is its final value
(1.00 times final) at every corner and ramp, and after EN first rises on a settled
supply, where it settles in 0.71 us at tt and 0.93 us at worst (ss_cold). Own rows
hold the peak at 1.3 times the final current or less. EN rising again, after EN was
high and then low, fails the own peak row at ss_cold and ff_cold, because xccomp keeps
its charge while EN is low.

.. figure:: startup.png

   Supply current after a supply ramp of 100 ns and of 1 us at the five corners,
   sign-off run of 2026-12-25.

Layout
------

lna_core measures 369.9 by 210.3 um (``make layout``). Its floorplan, DRC, LVS and
extraction are described in the layout notes, "Layout of lna_core".

.. figure:: lna_core_layout.png

   lna_core as drawn, in the kit's layer colours.

Production test
---------------

In test mode the tester drives TONE from a 50 ohm source. With TEST high an sg13_hv
switch and a 1.12 kohm rppd attenuator couple TONE into the RFIN node, about 35 dB
down. Detector A reads TONE through a divider of eight equal rppd units, and detector B
reads RFOUT. The two detectors are identical followers placed side by side, so they
share one law, and their offsets are taken out by tone-off baselines. The tester needs
no RF measurement. The gain estimate is referred to S21 at 5.5 GHz in normal mode
(TEST low), with both RF ports in 50 ohm.

Tester setup
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Item
     - Setting
   * - VDD
     - the test supply, within 2.25 to 2.75 V
   * - EN, TEST
     - VDD, through 1 kohm in the testbench
   * - RFIN, RFOUT
     - 50 ohm to VSS, as in normal operation
   * - tone at TONE
     - 5.5 GHz CW, -16 dBm available from 50 ohm (0.1 V peak EMF), about 94 mV peak
       at the unterminated pin
   * - DC level at TONE
     - 0.05 V EMF from the same 50 ohm source, about 47 mV at the pin
   * - DC voltmeters
     - VDET_IN, VDET_OUT, TONE and RFIN

The DC level is kept small because the switch's on-resistance grows with its own
drop, and a larger level would read the injection lower than the tone sees it. The
detector rises are only 0.6 to 10.8 mV over the corners, so the voltmeters must resolve
microvolts. The testbench reads to 1 uV.

Procedure
~~~~~~~~~

The testmode bench runs steps 1 to 4 in this order at every corner and mismatch sample,
and ``lna_measure.testmode`` does steps 5 and 6 on its readings. Step 7 is the
tester's own and is not part of any testbench. The bench averages each reading over
20 ns after the outputs have settled.

1. Apply VDD, EN and TEST with the tone off and no DC level on TONE.
2. Read VDET_IN and VDET_OUT. These are the baselines, which hold each detector's
   offset.
3. Apply the tone and read VDET_IN and VDET_OUT again. Each rise is the reading minus
   its baseline.
4. Stop the tone, apply the DC level to TONE, and read the DC voltages at TONE and at
   RFIN. Their ratio r = V(RFIN) / V(TONE) is the injection at DC, with the attenuator
   and the switch at the test temperature. The DC reading comes last because removing
   a DC level from TONE disturbs detector A for about 100 ns.
5. Check the readings against the accept windows below. A part that fails any of them
   is rejected.
6. Invert the detector law at the die temperature and form the estimate.
7. Compare the estimate with the gain limit.

Accept windows
~~~~~~~~~~~~~~

The typical values below come from the testmode bench at tt and are kept in
``lna_measure/trim.py``, which ``make trim`` generates.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Reading
     - Part rejected when
     - Typical
   * - TONE at DC
     - below 20 mV, so no ratio can be formed
     - 46.9 mV
   * - DC ratio r
     - outside 0.022 to 0.046
     - 0.0340
   * - detector A rise
     - below half the typical rise
     - 0.73 mV
   * - detector B amplitude
     - below half the typical amplitude, scaled by the measured injection over the
       typical injection
     - 18.7 mV

The ratio window lies 24 % below and 16 % above the corners' range (0.0291 at ss_hot
to 0.0395 at ff_cold in the sign-off run). An open RFIN termination reads a ratio near 1
and a missing connection at TONE reads 0 V there. The two rise floors reject a part
with the tone absent, because an absent tone would otherwise read as the typical gain.
The testmode_tone_off bench shows this rejection at every corner.

Estimate
~~~~~~~~

Each rise is turned back into a peak amplitude A by solving the follower detector's
law at the die temperature T::

   rise = VT ln I0(A / VT),   VT = k T / q

The estimate of S21 at 5.5 GHz is then::

   estimate = 20 log10(A_out / A_in) - 20 log10(8) - 20 log10(r / (2 - r)) + trim

A_in and A_out are the amplitudes of detectors A and B. The second term takes out the
1/8 divider ahead of detector A. The third term is the injection at 5.5 GHz. At DC the
RFIN node sees only its 50 ohm termination, but at 5.5 GHz it also sees the matched
input, 25 ohm in all, while the series resistance of the attenuator and the switch is
the same in both. The trim is a single constant, -1.305 dB, taken once from the
testmode bench at tt as S21 at 5.5 GHz minus the untrimmed estimate. ``make trim``
regenerates it, and it is never adjusted per part.

The temperature enters only through VT, and both detectors share it. Inverting the
sign-off run's readings through ``lna_measure.testmode`` with a temperature 10 C off
moves the estimate by 0.022 dB at most (ff_cold), so the test temperature can stand
in for the die temperature.

Gain limit
~~~~~~~~~~

The specification's gain row holds S21 over the whole band, while the test estimates
it at 5.5 GHz. In the sign-off run of 2026-12-25 S21 at 5.5 GHz exceeds the least S21
in band by 0.48 (ss_hot) to 0.86 dB (ff_cold) over the five corners and by 0.60 to
0.73 dB over the 20 mismatch samples at tt. The estimate is within the 1 dB of the
specification's detector rows at every corner and sample, and CI holds those rows on
every landing. We accept a part when

::

   estimate >= 13 dB + 1.45 dB + 1.0 dB = 15.45 dB

with the detector rows' limit as the guard band. The 1.45 dB band-shape margin is the
largest excess of an earlier design and is kept, as it covers the present 0.86 dB with
0.59 dB to spare. It can only reject good parts, never pass a failing one, as long as
S21 at 5.5 GHz exceeds the least S21 in band by no more than 1.45 dB. The least estimate of a good part in
the sign-off run is 19.13 dB (ss_hot), so no corner of a good part falls below this
limit. Note that the test does not see a change of the band shape itself, which the
design and the corner runs cover.

Test-mode accuracy
~~~~~~~~~~~~~~~~~~

The testmode bench compares the estimate with the bench's own .sp result at 5.5 GHz
with TEST low, both behind the nominal pin model, so the error below includes the test
mode's loading, the compression at the test level, the injection's residual between DC
and 5.5 GHz, the ground pin's share and the detector law. These parts are not measured
separately. All figures come from the testmode readings of the sign-off run, except the
law error. On ideal pins the same bench gives errors of 0.01 to 0.51 dB (ff_hot), which
the own row on ideal pins holds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Baseline (V)
     - r
     - Rise A (mV)
     - Rise B (mV)
     - S21 at 5.5 GHz (dB)
     - Estimate (dB)
     - Error (dB)
     - Law error (dB)
   * - tt
     - 1.294
     - 0.0340
     - 0.73
     - 3.29
     - 22.51
     - 22.51
     - 0 (trim point)
     - 0.036
   * - ss_cold
     - 1.015
     - 0.0325
     - 0.90
     - 2.38
     - 20.27
     - 20.59
     - +0.32
     - 0.031
   * - ss_hot
     - 1.164
     - 0.0291
     - 0.58
     - 0.89
     - 18.79
     - 19.13
     - +0.33
     - 0.033
   * - ff_hot
     - 1.566
     - 0.0360
     - 0.64
     - 5.15
     - 24.87
     - 24.60
     - -0.27
     - 0.035
   * - ff_cold
     - 1.420
     - 0.0395
     - 0.98
     - 10.84
     - 25.65
     - 25.49
     - -0.16
     - 0.027

Over the 20 mismatch samples at tt the estimate less S21 at 5.5 GHz is +0.007 dB on
average with a sigma of 0.065 dB (-0.126 to +0.102 dB), and the baselines of the two
detectors differ by up to 7.7 mV, which the baseline subtraction removes.

The law error comes from ``signoff sim signoff/lna.toml detector_law --corner
tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0`` of 2026-12-25, which drives one
detector (schematic) from 5 to 100 mV peak at 5.5 GHz. Each rise, inverted through
the law above, gives an amplitude 0.89 to 0.90 times the drive (about -0.9 to -1.0 dB)
over the corners, a loss ahead of the junction that both detectors share. The law
error is the largest departure from that constant ratio over the drive range.

.. figure:: detector_law.png

   Left, the detector rise against the drive amplitude at the five corners, with the
   law VT ln I0(A/VT) dotted at -40, 27 and 85 C. Right, the inverted amplitude over
   the drive. Detector law run of 2026-12-25.

The on-chip checks cannot see an open RFOUT termination, and no testbench covers one,
so the tester must check its own RFOUT termination.
