Design failures
===============

Each failure below was met while the first circuit was built. Every figure is
from the schematic. Each note names the run that gave its figures. The tuning
runs were scratch decks of the whole amplifier at tt, with an ideal voltage
source and resistor standing in for the bias block, and they are not kept in the
repository. The sign-off run is the `signoff run signoff/lna.toml` of
2026-12-23 whose table is in the README.

Negative input resistance below the band
----------------------------------------

In the tuning runs (.sp from 0.05 to 20 GHz), with a 3 kohm shunt at RFIN the input was matched in band, but S11 rose above
0 dB near 1.9 GHz and Rollett K fell below zero there. Below its resonance the Lt
branch is capacitive, and Q1's current gain (about fT/f with a phase near -90
degrees) turns a capacitive emitter load into a negative resistance at the base.
A first fix with 1 kohm held K positive at the design current, but K fell below
zero again at 3 GHz once I2 dropped from 4.8 to 3.5 mA, because the pair's
loop gain and the match move together with I2.

Fix: a 910 ohm rppd shunt at RFIN, tuned together with Cb and Lg, with the
damping checked at 3 mA and at 4 mA of I2 with an ideal bias at tt. K stays above
25 from 0.05 to 20 GHz over that range, at a cost of about 0.2 dB of noise figure.
The fix is not yet enough at the corners. In the sign-off run, the bias gives
only 2.6 mA of I2 at ss_cold, and K falls below zero near 3.1 GHz again. That row
is on the pending list.

Bias feed noise at Q1's base
----------------------------

In a tuning run with ideal passives (.noise at tt), a 10 kohm feed from the bias
to Q1's base added about 0.4 dB of noise figure. Behind the series resonance of Lg the base node sees a high source
impedance, so the feed's noise current is not shorted by the source.

Fix: the feed joins the input between Cb and Lg, where the source impedance is
near 50 ohm. The same tuning runs put the resistor's share there at a few
hundredths of a dB. DC reaches
Q1's base through Lg.

Noise of a resistor held at 290 K
---------------------------------

The noise bench first held its 50 ohm source resistor at 16.85 C with the
resistor's own ``temp`` parameter, so that the noise figure would be referred to
290 K at the hot corners. In ngspice 45 a resistor given ``temp=T`` produces the
noise of T plus the nominal temperature, not of T, so the source was about
17 % noisier than 290 K and the figure read low. The test
``test_ngspice_noise_is_referred_to_290_kelvin`` shows this on a 50 ohm deck at
85 C.

Fix: the source resistor is noiseless (``noisy=0``) and the noise figure is
computed from the input-referred noise against 4 k T0 50 ohm with T0 = 290 K.
A test that runs the ``temp=16.85`` form is kept as an expected failure, so a
later ngspice that fixes it will show.

No pi in parameter expressions
------------------------------

The coil model first computed its series resistance as ``2*pi*5.5e9*l/10``.
ngspice does not define ``pi`` in netlist expressions and stopped on every deck.

Fix: the coil uses the constant 3.4558e9 ohm per henry.

Detector B misread at the planned test level
--------------------------------------------

With the injection set for about 45 mV peak at each detector, the testmode bench
(run through `signoff sim` at the five corners, on the earlier test path) missed
the 1 dB limit by up to 2.6 dB after the trim, with ff_cold worst. The
amplifier's output at that level carries a second harmonic near -10 dBc at the
load, and an envelope detector near its square-law region reads the harmonic as
extra amplitude. The harmonic and the 0.17 dB change of the fundamental gain with level were read
from scratch transients of the whole amplifier at tt.

Fix: the attenuator was raised to 1.12 kohm and the divider to detector A made
1/8, so both detectors work near 10 to 15 mV peak, where they read power and the
harmonic hardly counts. In the sign-off run the estimate error is now 0.41 dB at
worst (ff_cold). The DC level of the injection reading was lowered to
0.1 V EMF, because the switch's on-resistance grows with its own drop.

Bias of the corners and mismatch
================================

The notes below were met while the bias was made to track. Their figures come from
scratch transients and operating points of the whole amplifier on the schematic,
except where a note names a `signoff sim` run.

Reference current taken by the base currents
--------------------------------------------

In the first bias, the 25 uA of the replica source fed the reference collector,
the helper's base and Q1's base at once. Q1's base current alone was about 14 uA,
so every change of beta moved the reference current, and a resistor tuned at tt
(170 kohm from the feed to the helper's base) cancelled it at tt only. Over the
five corners I2 ran from 2.72 to 6.37 mA.

Fix: a PMOS source follower, driven by the reference collector, holds the feed
node, and the mirror alone sets the reference current. The helper's base is fed
from the same node through 13.45 copies of the 10.3 kohm feed resistor (the
current ratio of 14, less the helper's lower beta at its density), so both base
drops move together. The replica's density ratio is taken back by a PTAT drop in
a resistor of the loop resistor's width. In `signoff sim` runs of the idle bench
at the five corners, I2 over the reference current now stays within -7.3 and
+5.4 % of its tt value.

Start-up overshoot of the feed loop
-----------------------------------

With a 2 pF compensation capacitor and a 10 to 20 uA pull-up on the feed, the
reference collector slewed to VDD faster than the pull-up could charge the feed
(Cb through 10 kohm). The feed then overshot, and with a 100 ns supply ramp the
supply current peaked at 64 to 230 mA across the corners.

Fix: 6 pF of compensation and a 30 uA pull-up, so the collector slews slower
than the feed and the follower stays in control. The peak then equalled the final
current at all five corners on the circuit of that time.

The overshoot came back in a later design. The start-up bench at the five corners
(``signoff sim signoff/lna.toml startup``, extracted core, 2026-12-24) showed a supply
current peak of 146 mA at ff_cold with a 1 us ramp and 66 to 76 mA at tt, against a
final current near 8.5 mA. Each Q2 and Q3 unit reached 17.5 mA. The bench then read t95
at the last rise through 95 %, before the peak, so no row saw it. Read as settling
within 5 %, t95 was 2.20 us at ss_cold against 2 us.

We saved the feed, the reference collector and the replica in the deck of ``signoff sim``
startup at ss_cold with the 1 us ramp, lna_core from its schematic:

- After the start-up releases, xmpr charges the reference collector at about 4 V/us,
  while the 30 uA pull-up raises the feed at only 2.7 V/us, because it charges Cb through
  xrfeed. The collector runs ahead, so the follower is off for the whole rise.
- The replica conducts once the feed reaches its final 1.72 V. The collector then has
  to fall from 2.19 V back to 0.85 V through 6 pF, which takes about 0.2 us.
- Meanwhile the pull-up keeps going, and the feed reaches 2.05 V and b1 1.86 V, against
  1.69 V final. At -40 C every 8 mV on b1 multiplies I2 by about 1.5.

The cause is the same as before. The collector must slew slower than the feed, and with
about 7.5 pF of Cb behind xrfeed the 30 uA pull-up no longer kept up. A clamp from the
feed to VSS was considered and not used. A diode stack would have to sit within about 10
mV of b1's final level at every corner to hold the peak to 1.3 times the final current,
which two VBE at a different density and base current drop cannot do.

Fix: the pull-up xmfeed is widened from 24 to 48 um (60 uA), so the feed can follow the
collector and the follower stays in control from the start. The follower xmfollow is
widened from 64 to 128 um, which restores its VSG at the doubled current and holds the
reference VCE at 0.54 V or more at 85 C, as before. With the wider follower the peak
first returns at 38 uA of pull-up, 1.33 times the final current at ss_cold after EN
rises, so 60 uA leaves a margin of 1.6. The cost is 0.08 mW at tt (21.10 mW).
Note that the margin shrinks as Cb grows, since the feed's slew is the pull-up current
over Cb.

The "schematic" column below comes from ``signoff sim`` of startup, startup_enable,
idle and standby on 2026-12-24 with lna_core simulated from its schematic, made before
the layout drew the two new sizes. The "extracted" column comes from the sign-off run
(``signoff run signoff/lna.toml``, 2026-12-24) with the core drawn with xmfeed at 48 um
and xmfollow at 128 um and simulated from its extraction, behind the pin model. The
"before" column is the core drawn with the old sizes, extracted.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - schematic
     - extracted
   * - peak over final current, both ramps and EN, worst corner
     - 10.2 (ff_cold, EN)
     - 1.00
     - 1.00
   * - t95, 1 us ramp, ss_cold
     - 2.24 us
     - 1.74 us
     - 1.77 us
   * - t95, 100 ns ramp, ss_cold
     - 1.51 us
     - 1.00 us
     - 1.13 us
   * - t95 after EN rises, ss_cold
     - 1.40 us
     - 0.90 us
     - 0.93 us
   * - idle power at tt
     - 21.02 mW
     - 21.10 mW
     - 21.10 mW
   * - standby current at 2.75 V, worst corner
     - 0.042 uA
     - 0.042 uA
     - 0.048 uA (ff_hot)

Slow start of the PTAT core
---------------------------

Mirror fingers 4 um wide and 4 um long put about 2300 um2 of gate on the 10 uA
pbias node, and t95 was 1.02 us after a 100 ns ramp and 1.68 us after a 1 us ramp
at tt.

Fix: half-width fingers for the matched mirrors and 2 um long fingers for the
other copies. t95 is now 0.66 and 1.29 us at tt.

Ramp cancellation too small for the new replica
-----------------------------------------------

With the 0.86 pF ramp capacitor of the first bias, a 1 us ramp lifted the supply
current to 11.65 mA against a final 7.87 mA at ff_cold, because the replica offset
multiplies the PTAT core's ramp error.

Fix: 1.4 pF from VDD to the loop resistor.

Helper current drifting with temperature
----------------------------------------

The helper's emitter resistor (14 R_E1) saw VBE2 plus VT ln 7, because the helper
runs at a seventh of Q1's density, so the helper's share of I1 drifted by -1.6 %
at ss_cold and +1.9 % at ff_hot.

Fix: a PTAT current of 6.3 uA into the reference base takes the VT ln 7 part off
the resistor. The helper current then follows VBE2 / R_E1 within 0.3 %.

Reference VCE at 85 C
---------------------

With a 20 um wide follower, the reference VCE fell to 0.38 V at 85 C.

Fix: the follower was widened to 64 um, which holds the VCE at 0.56 V or more.

Detector dividers in standby
----------------------------

Each detector's base divider hung from VDD to VSS, so the two drew about 50 uA
with EN low.

Fix: an NMOS switch at the foot of each divider takes its gate from ndet, which
the bias block grounds unless TEST and EN are both high.

Standby current read before it settled
--------------------------------------

The first reading of the EN-low supply current came at the end of the
startup_enable bench, 0.08 to 0.52 uA at 2.75 V over the five corners. The
detector hold capacitors were still discharging then, so the figure depended on
the bench's length more than on the circuit.

Fix: an own standby bench holds EN low for 40 us and averages the supply current
over the last 5 us, with TEST low and high. It reads 0.034 to 0.047 uA at tt and
ff_hot (`signoff sim` of standby on 2026-12-24, extracted core).

Input network, gain and linearity
=================================

The notes below were met while the input network, the load and the output were
reworked for the corners. Unless a note says otherwise, its figures come from
`signoff sim` runs of the sp, noise and two_tone benches with lna_core simulated
from its extracted layout and the buffer and test path from the schematic.

Lg of 3 nH or less
------------------

Q1's own base-emitter capacitance, about 0.2 pF at 2 mA, resonates with about
4 nH at 5.5 GHz. A smaller Lg needs more capacitance at Q1's input, and every way
of adding it lowers Q1's current gain, which the slow hot corner cannot spare.

* First attempt: a cap_cmim across Q1's base-emitter junction brought Lg to 3 nH,
  but the noise figure at ss_hot was 3.7 dB or more in the tuning runs of the
  first rework, above the 3.5 dB limit.
* Second attempt: no capacitor, Q1 as eight npn13G2 with Nx=6 at 1.7 mA, Lg 4.25 nH.
  The noise figure at ss_hot was 3.49 dB, with almost no margin.
* Third attempt: Q1 at 2 mA (R_E1 390 ohm), Lg 4.07 nH, Lt 1.39 nH and Cb 7.4 pF
  retuned. The noise figure at ss_hot is 3.17 dB, and S11 is -10.25 dB or better at
  every corner.

The third attempt is the design. The Lg target stays on the pending list with
4.07 nH as its best figure.

Gain spread over the corners
----------------------------

S21 least in band spreads from ss_hot to ff_hot, both at 85 C, so the process
corner and not the temperature sets most of it. The idle bench at the same
corners puts I2 at 4.08 mA (ss_hot) and 5.57 mA (ff_hot), about 2.7 dB of the gap.
The HBT corner gives the rest, and the runs do not yet separate its parameters.

* First attempt: Rd as an rsil, whose rise at the slow corner and with temperature
  offsets part of the pair's loss. The spread was 6.76 dB (14.56 to 21.32 dB).
* Second attempt: I1 at 2 mA, the output resistor as an rppd instead of an rsil
  (19 ohm at ff_cold and 38 ohm at ss_hot as an rsil, which widened the spread by
  about 1 dB), and the input retuned. The spread is 5.76 dB (14.97 to 20.73 dB).
* Third attempt: Rd as an rppd of the same 40 ohm, so that the load tracks the
  loop resistor that sets I2. S21 fell to 12.71 dB at ss_hot and 19.26 dB at ff_hot,
  a spread of 6.55 dB, because the rsil's rise at the hot slow corner had been
  doing more than the tracking gives. The rsil was kept.

The spread target of 5 dB stays on the pending list with 5.76 dB as its best
figure. S21 at tt is 17.9 dB rather than near 16 dB, so that ss_hot keeps about
2 dB above the 13 dB limit.

Two-tone settling
-----------------

The first two-tone runs read IM3 products that changed with the length of the
run. The bias point drifts for several nanoseconds after the tones start, and
that drift leaked into every bin near the IM3 level.

Fix: the bench drops the first 16 ns and transforms the last 20 ns, which hold
whole periods of both tones and both products on a 50 MHz grid.

The first 6 ns are enough on the redrawn core. A scratch run at -51 dBm read the
same IM3 products, within 0.1 dB, from 6 to 26 ns as from 16 to 36 ns, so the
two-level bench keeps 20 ns after 6 ns for each level.

Two-tone levels near the empty bins
-----------------------------------

With two levels in the two_tone bench, the post stops at -51 dBm: the IM3
products lie 15.0 dB above the bins at 5.40, 5.50 and 5.60 GHz, and 18.5 dB at
-46 dBm, against the 20 dB it needs (``signoff sim signoff/lna.toml two_tone
--corner tt``, extracted core). The iip3_two_tone row is therefore not measured.

* Solver floor: scratch runs at -51 dBm with reltol 1e-4, 1e-5 and 1e-6 and with a
  1 ps step left those bins within 0.5 dB, so they are not the solver's floor.
  Their content grows about 3 dB per dB with the input.
* Interpolation: at reltol 1e-5, ngspice's linear interpolation onto 2 ps added
  spurs up to 18 dB above the spline's in the empty and fifth-order bins, so the
  post now resamples the solver's points with a cubic spline. At reltol 1e-4 the
  solver takes 2 ps steps almost everywhere, and both readings agree.
* Tolerance: reltol 1e-5 moved the IM3 products at -51 dBm by 4 dB, while 1e-4 and
  1e-6 agreed within 0.7 dB. We keep reltol 1e-4 and have not found the cause.

The levels stay at -51 and -46 dBm and the margin stays at 20 dB. The source of
the content in the empty bins is still open.

Noise shares of the extracted core
----------------------------------

The noise_share post script grouped devices by their instance names. In the
extracted core, Magic only numbers the instances, so every device of the core
landed in a group of its own and the table named none of them.

Fix: the post script reads the extracted netlist beside the run and names each
numbered instance by its model and the nets of its terminals, so the eight units
of Q1 again add into one share. A name it cannot resolve fails the run.

No operating point for one mismatch sample
------------------------------------------

In the recorded run of the testmode bench with 20 mismatch samples at -40 and 85 C
(`signoff sim signoff/lna.toml testmode --corner tt --samples 20 --at temp=-40,85`),
sample 8 at 85 C found no operating point with TEST low. Gmin stepping, source
stepping and the transient start all failed, with NaN in the devices' self-heating
nodes. The same sample converged in the sp bench, and the other 39 converged.

Fix: the testmode bench sets a 1 Tohm shunt on every node (rshunt), which let that
sample converge in a scratch run of its own netlist. The whole run was then made again
(see Crossings, "Mismatch at the temperature ends").

Idle probes through the wrapper
-------------------------------

Once lna_core was simulated from its layout, the idle bench stopped on probes of
the core's inner nets. signoff renames those nets for the extracted cell only
where the cell is instantiated in the deck itself, and the bench reached the core
through the lna wrapper.

Fix: design/lna.sp splits into lna_periphery and lna_core, and the benches that
probe the core place both instances themselves.

Layout of the core
==================

These were found by DRC and LVS of the core configuration while lna_core was
drawn.

Off-grid vias and small metal pieces
------------------------------------

Via stacks placed from PCell terminal coordinates fell off the 5 nm grid, and
the short Metal2 and Metal3 landings between them were below the minimum area.

Fix: every placed coordinate is snapped to the grid, and each landing is padded
to the minimum area.

Capacitor plates drawn into each other
--------------------------------------

Two cap_cmim plates placed side by side overlapped, so their top plates merged and
shorted the RF output to the detector input. LVS reported the merged nets.

Fix: the plates keep the kit's spacing, and Q1's collector decoupling plate
(cvc1) moves with Q1's width, which it overlapped again once Q1 grew to Nx=6.

Chain model
===========

The input stage's two-tone run stopped at once
----------------------------------------------

The block benches first used 1 H and 1 F bias tees. The input stage's two-tone
transient stopped at 0.1 ps with a time step too small, because 1 F at 2.5 V holds
2.5 C, and rounding of that charge hides milliamperes at a picosecond step.

Fix: the tees use 10 nF, about 3 milliohm at 5.15 GHz, and keep 1 H.

The noise fit refused the buffer
--------------------------------

The buffer's noise factors at the five source terminations missed the
four-parameter form by up to 2.5e-4 of F, above the fit's first tolerance of 1e-4,
and the bench stopped at tt. Each noise run solves its own operating point to a
relative tolerance of 1e-4, so the tables are not exactly one 2-port.

Fix: the tolerance is 1e-3. Swapping two terminations still fails, with a residual
of 1.6e-2 or a negative Rn, as a run on the same tables showed.

The usual intercept cascade was 7 dB low
----------------------------------------

With each block's product added in phase, the model gave an IIP3 of -20.84 dBm at
tt against -13.52 dBm from the two-tone transient of the whole amplifier. The same
transient read at the cascode collector gives -18.9 dBm, close to the input stage
alone in its block bench (-18.6 dBm), so the blocks were measured right and the
buffer's product must oppose the input stage's at the output.

Fix: the model carries each block's third-order product to the load as a phasor,
from the complex coefficient that its two-tone bench gives, and gets -14.42 dBm at
tt (``signoff sim signoff/lna.toml model --corner tt`` of 2026-12-24). The in-phase
figure is still printed, as ``iip3_in_phase_dbm``.


Supply and ground pins
======================

The notes below were met when every RF bench placed the macro behind the pin model
(0.1 nH and 0.1 ohm on VSS, 0.5 nH and 0.2 ohm on VDD). Figures marked as tuning
runs come from scratch copies of the ground bench's deck, edited one change at a
time and run at tt and ff_cold, with lna_core from its schematic. The others name
their ``signoff sim`` run.

The pair's current through the pins
-----------------------------------

With the pair's decoupling on Q2's emitter node alone, the pin model left the
amplifier unstable (K -1.7 and S11 +9.6 dB at tt, tuning run). A 30 pF capacitor
from Q2's emitter node to VDD inside the macro still moved Zin by about -j20 ohm for
each 0.1 nH on VSS, and K fell below 1 near 1.3 to 1.8 GHz, where the capacitor
resonated with the VDD pin.

Fix: the load and the core draw from an RF supply, vdd_rf, that is decoupled to Q2's
emitter node by 30 pF and fed from the VDD pin through a 3 nH choke. The choke's
10 ohm damps the resonance with the pin. The buffer's collector stays on the VDD
pin. Zin then moves by about +j4 ohm for each 0.1 nH on VSS, and S12 is near -42 dB
at 5.5 GHz (tuning runs).

Tilt of the gain across the band
--------------------------------

S21 peaked at 4.2 to 4.8 GHz, where Lt resonates with Q2's input, and fell by 2.9
to 3.6 dB across the band (sp bench at the five corners, schematic, with the choke
and the pin model in place).

* First attempt: 15 ohm in series with Lt and Rd raised from 40 to 100 ohm. The
  flatness was 1.05 to 1.63 dB, but the noise figure at ss_hot rose to 3.64 dB,
  over its 3.5 dB limit (sp and noise benches, schematic).
* Second attempt: a grid of 6 to 12 ohm in the Lt branch, Rd of 100 to 170 ohm
  and Ld of 1.3 or 1.6 nH (tuning runs at tt, ss_cold, ss_hot and ff_cold). The
  worst corner was always ff_cold, and 1.5 dB there needed 12 ohm and 170 ohm, with
  S21 up to 27.1 dB.
* Third attempt: 6 ohm in the Lt branch, Rd 100 ohm and Ld 1.3 nH, the design.
  With Q1's emitter RC removed (next note), the flatness is 0.90 to 1.47 dB at the
  five corners (sp bench, extracted core).

Noise of an emitter RC at Q1
----------------------------

A 100 ohm and 1.8 pF RC from Q1's emitter to VSS had been added against a dip of
K near 4 GHz with the pin model. It cost 0.32 dB of noise figure at ss_hot
(3.43 dB against 3.11 dB with the resistor at 1 kohm, noise bench, schematic), and
with the extracted core the figure reached 3.84 dB.

Fix: the RC is removed. With the choke and the Lt branch's resistor, K stays above
1.6 at every corner without it (sp bench, extracted core).

Detectors on the RF supply
--------------------------

With the whole core on vdd_rf, the test tone raised the pair's mean current, and
the choke's 10 ohm moved vdd_rf and both detector bases with it. At ff_cold
detector A rose by 0.1 mV instead of about 1.2 mV, and the gain estimate was
9.5 dB high (testmode bench, extracted core). A 1 nH choke brought the error to
1.37 dB but left K at 1.02 at ff_cold, and 2 nH left 3.7 dB of error. Moving the
bias block to the VDD pin as well made the amplifier unstable (K -0.65 at ff_cold,
sp bench, schematic).

Fix: the detectors alone take their supply from their own core pin, vdd_det, which
the macro joins to VDD. The estimate's error at ff_cold is then 0.57 dB before the
trim (testmode bench, schematic).

Negative output resistance of the cascode
-----------------------------------------

The chain model failed with a negative source conductance, because the cascode
collector's output resistance is negative across the band at tt (-251 ohm at
worst, input-stage block of the model bench). The load's own 10 mS makes the
collector a proper source for the buffer.

Fix: the model's input-stage block is cut at the buffer input and holds the load,
so the chain has two blocks, the input stage and the buffer.

Trim generator and a missed row
-------------------------------

``python3 -m lna_measure.make_trim`` stopped with an error whenever the testmode
bench missed its row under the old trim, although the run had written fresh
readings, which is exactly when a new trim is needed.

Fix: the generator no longer reads the bench's exit code. It needs readings newer
than its own start, and fails without them.

Loop through the VDD pin near 17 GHz
------------------------------------

Once the core was drawn again with its new ports and simulated from its extraction
behind the pin model, the sp bench at tt gave K -0.23 near 17 GHz. Tuning runs, scratch
copies of that deck at tt with one change each, found the loop:

* the buffer's collector on an ideal supply instead of the VDD pin: K above 1 over
  0.1 to 20 GHz;
* the detectors' supply on an ideal source: the dip moved to 31.5 GHz (K -0.06),
  outside the row's range but not gone;
* a larger base resistor at the follower, and an RC from the follower's collector to
  VSS: neither was kept (figures not kept).

Detector B's input capacitor hangs on RFOUT, and its junctions tie RFOUT to the
detectors' supply. With that supply joined straight to the VDD pin, whose 0.5 nH the
follower's collector current also crosses, the output reached the follower's collector
through the pin.

Fix: the detectors' supply vdd_det is fed from VDD through about 200 ohm of rsil and
held to VSS by 1.9 pF on chip, 0.4 ns together. The detectors draw about 90 uA in test
mode, so the drop is 18 mV and common to both readings. In the sign-off run of
2026-12-24 (extracted core, pin model) K is 1.74 at tt and 1.50 at worst (ff_cold).

Ground inductance of 0.5 nH
---------------------------

The ground bench runs the sp deck with 0, 0.05, 0.2 and 0.5 nH on VSS. With 0.5 nH,
K falls to 0.37 at ff_cold (near 7 GHz) and stays below 1 at every corner (0.40 at
ff_hot, 0.59 at tt, 0.68 at ss_cold, 0.79 at ss_hot), and abs(delta) reaches 1.05 at
ff_cold and 1.02 at ff_hot (sign-off run of 2026-12-24, extracted core). With 0 nH K is
7.6 or more, and with 0.05 and 0.2 nH S11 and S21 meet their limits at every corner.

At 7 GHz 0.5 nH is 22 ohm, so the whole macro moves on the pin against the bench's
ground, to which RFIN and RFOUT are referred. Tuning runs at ff_cold, each a scratch
copy of the ground deck with one change, did not find one return to move:

* the load's capacitor Cload returned to vdd_rf instead of VSS;
* 200 ohm in series at the detector sink;
* the detector hold capacitors on an ideal ground;
* the VSS return of one block at a time on an ideal ground, which lowered K at 0.5 nH
  in every case tried (which blocks were tried was not kept).

None brought K at ff_cold above 1 (figures not kept). The rows on 0.5 nH stay pending
with the figures above, and the integration condition of the datasheet covers 0.2 nH
on VSS at most.

Tone termination current through the ground pin
-----------------------------------------------

With the testmode bench behind the pin model, the estimate read 7.82 to 9.33 dB high
over the five corners (ss_hot worst) against the 1 dB limit, while on ideal pins it
stayed within 0.31 dB (sign-off run of 2026-12-24, extracted core, the pin-model run as
an own row). At tt detector B rose by 18.08 mV with the pins against 3.1 mV without,
while detector A rose by about 0.75 mV either way.

TONE was terminated in 50 ohm of rppd to VSS. That termination took about 2 mA of the
tone and returned it through the VSS pin, whose 0.1 nH and 0.1 ohm are about 3.5 ohm
at 5.5 GHz, so the amplifier's ground moved by about 7 mV against about 1.7 mV of
injection at RFIN, which is referred to the tester's ground. A scratch run of the
bench's deck at tt with the termination returned to the bench's ground instead read
detector B's rise as 3.53 mV.

Fix: TONE has no termination. The pin sees the divider and the attenuator, about
750 ohm, and the tester's 50 ohm source drives it near open circuit, so the tone is
0.1 V EMF (-16 dBm available) instead of 0.2 V and the DC level 0.05 V instead of
0.1 V, which keeps the levels at the pin. The trim was generated again, and the
testmode bench now places the nominal pin model, as the other RF benches do. The
estimate's error is then 0 to 0.33 dB (ss_hot) over the five corners with the pins
and 0.01 to 0.52 dB (ff_hot) on ideal pins (``signoff sim`` of testmode at the five
corners, 2026-12-24, extracted core).

The model bench ignored its pin variant
---------------------------------------

The own row on the chain model with the nominal pin model printed 0.0076 dB at tt in
the sign-off run of 2026-12-24, exactly the figure of the run on ideal pins. The model
bench writes its own decks, and a run's pin_scale reaches them only through the run's
header, which each deck included first. The block fixtures then set pin_scale again,
and ngspice keeps the last definition, so every run of the model bench used the
fixture's value.

Fix: the fixtures no longer set pin_scale. The model bench writes its own default
(ideal pins) ahead of the header, so a run's value comes later and wins. With the
nominal pins the model misses the whole amplifier's S21 at 5.5 GHz by 0.64 dB at tt
(21.87 against 22.50 dB, ``signoff sim`` of model at tt, extracted core) against the
0.5 dB limit, and at ff_cold the buffer's two-tone run stops with its IM3 product
below the numerical floor. The row on the pin model is pending with that figure, and
the chain model stays on ideal pins until it meets it.

A slow transient on an open TONE
--------------------------------

With the TONE termination removed, the model's input-stage two-tone run on ideal pins
took 14 minutes at tt instead of about 2, because the bench left TONE open and the
node hung on the divider alone. A scratch copy of that deck with 50 ohm from TONE to
the bench's ground ran in 1.5 minutes.

Fix: every bench that does not drive TONE now holds it with 50 ohm to its ground, as
the tester's source at rest. The testmode bench drives it from its own 50 ohm source.

The model bench stopped on a name given twice
---------------------------------------------

The sign-off run of 2026-12-25 that followed the TONE termination gave no value for
any row of the model bench: ngspice stopped each input-stage two-tone deck with
"device already exists" at ``rtone src in 50``. The model bench writes the two-tone
source and load itself, and the source had the name that the block fixtures now give
the tone termination.

Fix: the model bench names them rsource and rload, and a test builds every deck that
the model bench writes for each fixture and checks that no element name is given
twice. The model bench then ran at tt again (``signoff sim`` of model at tt,
2026-12-25, extracted core): 0.0076 dB from the whole amplifier's S21 at 5.5 GHz on
ideal pins, and 0.64 dB with the nominal pin model.

make linearity never reached its second level
---------------------------------------------

``make linearity`` stopped with "the deck of bench two_tone never uses {tone_dbm},
which this row or its corners set", so the three-level reading had not been run from
the make target. signoff looks for a run's parameter in the deck's expressions, and
reads a ``.param`` value only up to its first space, so it missed tone_dbm inside
``{sqrt(0.4*pwr(10, (tone_dbm + raise_db)/10))}``.

Fix: the expression is written without spaces, with a comment beside it. The make
target then ran both levels (Linearity, "Results"). Its two_tone posts still stop on
the floor margin at -51 and -46 dBm, so the target ends with an error, as a check that
gives no value must.

The ideal-pin testmode run that did not finish
----------------------------------------------

The testmode bench with 20 mismatch samples at tt at -40 and 85 C (``signoff sim``
of 2026-12-25, extracted core) converged for every sample, but its variant on ideal
supply and ground pins at -40 C had not finished after signoff's 30 minutes. Scratch
copies of that deck showed no oscillation: RFIN and RFOUT were flat before the tone,
and the tone region read as expected. The transient only ran slowly, about 8000
points in 327 s before the tone and twice the cost a point after it. With pin_scale
at 0 the pin model's resistors were zero, which ngspice sets to 1e-12 ohm, and its
inductors zero. The same deck with 1 mohm and 1 fH in their place reached 120 ns in
76 s against 956 s.

Fix: the pin model keeps 1 mohm and 1 fH at pin_scale 0, a floor that moves nothing
at 5.5 GHz or in the 8 mA supply current by more than tens of microvolts. The
model bench's decks on ideal pins, which had the same zero values, take them too.
After the fix, ``signoff sim signoff/lna.toml testmode --corner tt --samples 0 --at
temp=-40`` (2026-12-25, extracted core) ran both variants in 2 minutes, and the
estimate on ideal pins was 0.24 dB from S21 at 5.5 GHz. The sign-off run of the same
day, made with the floor, moved the ideal-pin figure at the five corners by 0.005 dB
at most and no other figure by more than 0.001 dB (or dBm).
