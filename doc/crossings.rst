Crossings
=========

The five sign-off corners pair slow transistors with high-value passives and fast
transistors with low-value ones, at the supply and temperature that make each
worst. We also run each block's shortest benches where those pairings cross: slow
transistors with low-value passives, fast transistors with high-value passives, both
at -40 and 85 C, and the fast corner hot at the low supply. ``make crossings`` runs
them outside CI through ``crossings/lna_crossings.toml``, which includes the sign-off
configuration and adds these corners.

.. list-table:: Crossings
   :header-rows: 1

   * - Corner
     - MOS and HBT
     - Resistors and capacitors
     - Temperature
     - VDD
   * - ss_cold
     - ss, wcs
     - wcs
     - -40 C
     - 2.25 V
   * - ff_hot_low
     - ff, bcs
     - bcs
     - 85 C
     - 2.25 V
   * - ss_passives_bcs_cold
     - ss, wcs
     - bcs
     - -40 C
     - 2.25 V
   * - ss_passives_bcs_hot
     - ss, wcs
     - bcs
     - 85 C
     - 2.25 V
   * - ff_passives_wcs_cold
     - ff, bcs
     - wcs
     - -40 C
     - 2.75 V
   * - ff_passives_wcs_hot
     - ff, bcs
     - wcs
     - 85 C
     - 2.75 V

ss_cold is a sign-off corner as well, and is run here so that the table has the
crossings beside it.

Results
-------

Every figure below comes from ``make crossings`` of 2026-12-24 on the design as
committed, with lna_core simulated from its extracted layout and the buffer and test
path from the schematic. The benches are sp, noise, idle, standby, startup,
startup_enable, tran, detector_law, testmode and testmode_tone_off, each at the six
corners above. Rows with their own conditions (standby at 2.75 V with TEST low and
high, the cascode VCE at 2.75 V and 85 C, both supply ramps of startup) were run at
those conditions within each corner.

.. list-table:: Figures at the crossings
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_passives_bcs_cold
     - ss_passives_bcs_hot
     - ff_passives_wcs_cold
     - ff_passives_wcs_hot
   * - S21 least in band (dB)
     - 13 or more
     - 14.97
     - 20.10
     - 15.98
     - 16.29
     - 18.83
     - 19.33
   * - S11 most in band (dB)
     - -8 or less
     - -16.29
     - -12.21
     - -16.81
     - -11.78
     - -11.50
     - -12.78
   * - Rollett K, least
     - above 1
     - 2560
     - 2336
     - 3384
     - 1517
     - 4387
     - 1621
   * - Re Zin least, 0.1 to 5.1 GHz (ohm)
     -
     - 7.0
     - 9.8
     - 13.0
     - 9.1
     - 8.7
     - 3.9
   * - noise figure most in band (dB)
     - 3.5 or less
     - 1.89
     - 2.30
     - 1.80
     - 2.96
     - 1.47
     - 2.37
   * - I2 (mA)
     -
     - 2.71
     - 5.28
     - 3.25
     - 4.93
     - 2.98
     - 4.64
   * - I2 per reference current
     -
     - 379
     - 393
     - 373
     - 367
     - 415
     - 421
   * - supply current with EN low, most (uA)
     - 1 or less
     - 0.007
     - 0.047
     - 0.006
     - 0.043
     - 0.023
     - 0.049
   * - bias at 95 %, 100 ns ramp (us)
     - 2 or less
     - 1.09
     - 0.46
     - 0.87
     - 0.52
     - 0.74
     - 0.46
   * - bias at 95 %, 1 us ramp (us)
     - 2 or less
     - 1.75
     - 1.14
     - 1.52
     - 1.24
     - 1.42
     - 1.10
   * - bias at 95 % after EN rises (us)
     - 2 or less
     - 0.92
     - 0.39
     - 0.69
     - 0.44
     - 0.69
     - 0.38
   * - transient gain at -30 dBm (dB)
     - 13 or more
     - 15.97
     - 21.07
     - 17.01
     - 17.66
     - 18.42
     - 20.23
   * - test-mode estimate against S21 (dB)
     - 1 or less
     - 0.28
     - 0.25
     - 0.09
     - 0.17
     - 0.13
     - 0.11
   * - test-mode DC ratio (accept window 0.022 to 0.046)
     -
     - 0.0322
     - 0.0341
     - 0.0374
     - 0.0328
     - 0.0335
     - 0.0307
   * - detector law error (dB)
     -
     - 0.031
     - 0.038
     - 0.032
     - 0.036
     - 0.024
     - 0.036
   * - supply power in normal mode (mW)
     - 22 at tt only
     - 14.76
     - 23.95
     - 17.80
     - 23.14
     - 18.94
     - 25.06

The cascode VCE at 2.75 V and 85 C is 1.35 to 1.39 V and the largest npn13G2 VCE at
2.75 V is 1.48 V at most (ff_passives_wcs_cold), against 1.5 V. The test mode accepts
the part at every crossing, and rejects it at every crossing with the tone off. The
make target was stopped once during testmode_tone_off, and that bench was run again
alone with the same command and corners.

What the crossings show
-----------------------

* No limit is missed at any crossing. The gain is least at ss_cold, which is a
  sign-off corner. Slow transistors with low-value passives have more gain than
  ss_cold, because the low-value loop resistor raises I2.
* The noise figure is highest at ss_passives_bcs_hot, 2.96 dB, below the 3.17 dB of
  the sign-off corner ss_hot, where I2 is 4.08 mA against 4.93 mA here.
* The least input resistance below the band is 3.9 ohm at ff_passives_wcs_hot,
  still positive, so K holds there as well.
* signoff prints the power row as missed at the hot crossings (up to 25.06 mW at
  ff_passives_wcs_hot and 2.75 V). The specification states the supply power at
  typical only, where it is 21.47 mW, so these figures are for information and
  are not a miss.
* The slowest start is at ss_cold with the 1 us ramp, 1.75 us against 2 us.

The testmode and testmode_tone_off figures above were made before the testmode bench
gained its 1 Tohm node shunt (see the design failures, "No operating point for one
mismatch sample"). At tt with -40 and 85 C, the shunt moved the test-mode estimate by
0.005 dB at most.

Mismatch at the temperature ends
--------------------------------

Both sampled rows were run once with 20 mismatch samples at tt, at -40 C and at 85 C,
on the design as committed (lna_core extracted):

* ``signoff sim signoff/lna.toml sp --corner tt --samples 20 --at temp=-40,85``. All
  40 samples converged. S21 least in band is 16.55 to 18.28 dB at -40 C (sigma
  0.45 dB) and 16.93 to 18.65 dB at 85 C (sigma 0.44 dB). S11 is -11.84 dB at worst
  and K 1276 at least.
* ``signoff sim signoff/lna.toml testmode --corner tt --samples 20 --at temp=-40,85``.
  In the first run, sample 8 at 85 C found no operating point. After the fix, the
  whole run was made again, and all 40 samples converged. The test-mode estimate is
  within 0.127 dB of S21 at -40 C and 0.145 dB at 85 C (sigma 0.036 and 0.037 dB).
  The DC ratio is 0.0351 to 0.0356 at -40 C and 0.0316 to 0.0320 at 85 C.
