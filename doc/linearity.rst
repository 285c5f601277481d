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

All figures below come from ``make linearity`` of 2026-12-25 on the design as
committed here: lna_core simulated from its extracted layout, the buffer and test
path from the schematic, at tt, with the nominal pin model. The two_tone runs are
``signoff sim -j 2 signoff/lna.toml two_tone --corner tt --samples 0 --at
tone_dbm=-51,-46``, and the compression run is ``signoff sim -j 1 signoff/lna.toml
compression --corner tt --samples 0``.

.. list-table::
   :header-rows: 1

   * - Input per tone
     - Gain
     - IM3 (lower, upper)
     - IIP3 (worse side)
     - IM3 slope to the next level
     - Margin over the empty bins
   * - -51 dBm
     - 22.48 dB
     - -109.42, -109.25 dBm
     - -10.69 dBm
     - 3.7
     - 12.8 dB (below the 20 dB the post needs)
   * - -46 dBm
     - 22.47 dB
     - -90.96, -90.69 dBm
     - -12.47 dBm
     - 4.4
     - 16.5 dB (below 20 dB)
   * - -41 dBm
     - 22.43 dB
     - -69.04, -68.67 dBm
     - -16.00 dBm
     -
     - 23.8 dB

The post of both two_tone runs stopped on the floor margin at its lower level (-51 and
-46 dBm), so the iip3_two_tone stretch row gives no value there and ``make linearity``
ends with an error. The figures in the table were read from the same runs' records by
``lna_measure.two_tone`` with its margin check switched off in a scratch script, which
is not committed; the -46 dBm level, recorded by both runs, reads the same in each.

The input P1dB is -29.65 dBm (output -8.17 dBm) against a small-signal gain of
22.48 dB. The gain falls 0.14 dB by -34 dBm, 0.55 dB by -31 dBm and 1.26 dB by
-29 dBm, and 7.87 dB of compression is reached at -20 dBm.

Findings
--------

* The IM3 products do not grow as a clean cubic. The slope is 3.7 from -51 to
  -46 dBm and 4.4 from -46 to -41 dBm, so the intercept falls from -10.7 to
  -16.0 dBm as the level rises. As the chain model found, the buffer's product
  opposes the input stage's, and the follower trial below moves the slope, so we
  read this as a partial cancellation that weakens as the level rises. Read where
  the slope is near 3, which none of these levels is, the intercept is not yet
  known.
* The bins at 5.40, 5.50 and 5.60 GHz, which no low-order product reaches, hold
  content that scales about 3 dB per dB with the input. In an earlier run of this
  note it did not move with reltol (1e-4 to 1e-6) or with a 1 ps step, so it is not
  the solver's floor. Its cause is not found yet. It keeps the -51 and -46 dBm
  levels below the post's 20 dB margin.
* The output at P1dB is -8.2 dBm into 50 ohm, about 120 mV peak, close to what the
  follower's 2 mA can drive into 50 ohm, so we expect the follower to set the P1dB.
  A run that reads the cascode collector in the same deck is still to do.

Per-block budget at tt
----------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Current
     - Power at 2.5 V
     - Linearity
   * - Input stage (Q1, Q2 and the cascode)
     - 2 mA (Q1, design value) and I2 of 3.83 mA (idle bench of the sign-off run of
       2026-12-25)
     - about 14.6 mW of the 21.10 mW supply power
     - IIP3 -18.36 dBm alone (chain model's block bench, sign-off run of 2026-12-25)
   * - Follower
     - 2 mA sink (design value)
     - about 5.0 mW
     - IIP3 +2.16 dBm alone (same run), and likely sets P1dB (output -8.2 dBm)

The rest of the supply power, about 1.5 mW, is the bias and the detector supply.

A trial with the sink at 53 fingers (about 2.5 mA, 1.2 mW more) moved the IM3 of
both levels on an earlier design (before the pin model, the detector supply filter
and the redraw of the core): the IIP3 read -13.15 dBm at -51 dBm and -12.18 dBm at
-46 dBm, with a slope of 2.6 and 0.35 dB more gain (``signoff sim`` two_tone at tt,
extracted core, margin check switched off as above). The follower's product therefore
takes part in the cancellation. The trial is not kept, because its P1dB, its -41 dBm
reading, the supply power and the sp rows at the five corners are not run, and the
supply power at tt leaves 0.9 mW inside the 22 mW limit.
