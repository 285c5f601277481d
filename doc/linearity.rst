Linearity
=========

The amplifier's linearity is read at tt from two transient benches. Both drive
the macro through 50 ohm into 50 ohm with the nominal pin model, and both read
each tone with a single-bin DFT over whole periods after resampling the
simulator's points onto a uniform 1 ps grid with a cubic spline.

* two_tone: tones at 5.45 and 5.55 GHz, two levels 5 dB apart in one deck
  (``tone_dbm``, default -51 dBm per tone, and ``tone_dbm`` + 5 dB by
  ``alterparam``). Each level keeps 20 ns after 6 ns of settling. The post prints
  the IIP3 of the lower level from the worse IM3 side, the IM3 slope of that side
  between the levels, the gain at each level and ``im3_slope_far_from_3`` (1 when
  the slope is more than 0.5 from 3). A level whose weaker IM3 product lies less
  than 20 dB above the bins at 5.40, 5.50 and 5.60 GHz fails the run.
* compression: one tone at 5.5 GHz, stepped from -45 to -20 dBm in one deck. The
  two lowest levels must agree within 0.1 dB, and the input P1dB is interpolated
  between the two levels on either side of 1 dB of compression.

``make linearity`` runs two_tone at ``tone_dbm`` -51 and -46 (so the levels -51,
-46 and -41 dBm) and the compression bench, all at tt, and logs to
build/linearity/linearity.log. Only the iip3_two_tone stretch row reads these
benches, and no row reads the compression bench, so the sign-off run leaves it out.

Results
-------

All figures below are from lna_core simulated from its extracted layout, with the
buffer and test path from the schematic, at tt, on the commit that adds this note.

.. list-table::
   :header-rows: 1

   * - Input per tone
     - Gain
     - IM3 (lower, upper)
     - IIP3 (worse side)
     - IM3 slope to the next level
     - Margin over the empty bins
   * - -51 dBm
     - 22.77 dB
     - -107.40, -107.33 dBm
     - -11.50 dBm
     - 3.7
     - 15.0 dB (below the 20 dB the post needs)
   * - -46 dBm
     - 22.76 dB
     - -89.00, -88.78 dBm
     - -13.27 dBm
     - 4.4
     - 18.5 dB (below 20 dB)
   * - -41 dBm
     - 22.71 dB
     - -67.13, -66.73 dBm
     - -16.82 dBm
     -
     - 25.3 dB

The -51 and -46 dBm rows come from ``signoff sim signoff/lna.toml two_tone
--corner tt``. Its post stopped on the floor margin at -51 dBm, so these two rows
were read from the same run's records with the margin check switched off in a
scratch script. The -41 dBm row is a scratch run of the same extracted netlist at
one level with reltol 1e-5, read by the new post. The previous bench (one level at
-41 dBm, 16 ns of settling, linearize) read -16.84 dBm in ``signoff sim``.

The input P1dB is -30.20 dBm (output -8.44 dBm) against a small-signal gain of
22.77 dB, from ``signoff sim signoff/lna.toml compression --corner tt`` with the
levels -45, -40, -34, -31, -28 and then every 2 dB to -12 dBm, before the deck took
its present levels, which are 1 dB apart around P1dB. The gain falls
0.15 dB by -34 dBm and 0.65 dB by -31 dBm.

Findings
--------

* The IM3 products do not grow as a clean cubic. The slope is 3.7 from -51 to
  -46 dBm and 4.4 from -46 to -41 dBm, so the intercept falls from -11.5 to
  -16.8 dBm as the level rises. As the chain model found, the buffer's product
  opposes the input stage's, and the follower trial below moves the slope, so we
  read this as a partial cancellation that weakens as the level rises.
* The bins at 5.40, 5.50 and 5.60 GHz, which no low-order product reaches, hold
  content that scales about 3 dB per dB with the input (-130, -122 and -130 dBm at
  -51 dBm, -101, -92 and -101 dBm at -41 dBm). It did not move with reltol (1e-4
  to 1e-6) or with a 1 ps step, so it is not the solver's floor. Its cause is not
  found yet. It keeps the -51 and -46 dBm levels below the post's 20 dB margin.
* The output at P1dB is -8.4 dBm into 50 ohm, about 120 mV peak, close to what
  the follower's 2 mA can drive into 50 ohm, so we expect the follower to set the
  P1dB. A run that reads the cascode collector in the same deck is still to do.

Per-block budget at tt
----------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Current
     - Power at 2.5 V
     - Linearity
   * - Input stage (Q1, pair and cascode)
     - 2 mA (Q1) and I2
     - most of the 20.38 mW idle power
     - IIP3 -18.62 dBm alone (chain model's block bench, before the core was redrawn)
   * - Follower
     - 2 mA sink
     - 5.0 mW
     - likely sets P1dB (output -8.4 dBm)

A trial with the sink at 53 fingers (about 2.5 mA, 1.2 mW more) moved the IM3 of
both levels: the IIP3 read -13.15 dBm at -51 dBm and -12.18 dBm at -46 dBm, with a
slope of 2.6 and 0.35 dB more gain (``signoff sim`` two_tone at tt, extracted
core, margin check switched off as above). The follower's product therefore takes
part in the cancellation. The trial is not kept yet, because its P1dB, its -41 dBm
reading, the idle power and the sp rows at the five corners are not run.
