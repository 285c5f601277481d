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

Every figure below comes from ``make crossings`` of 2026-12-25 on the design as
committed, with the nominal pin model, lna_core simulated from its extracted layout
and the buffer and test path from the schematic. The benches are sp, noise, idle,
standby, startup, startup_enable, tran, detector_law, testmode and testmode_tone_off,
each at the six corners above. Rows with their own conditions (standby at 2.75 V with
TEST low and high, the cascode VCE at 2.75 V and 85 C, both supply ramps of startup,
the test mode on ideal pins) were run at those conditions within each corner. The
test mode on ideal pins was run here before the pin model kept its 1 mohm and 1 fH at
pin_scale 0 (Design failures, "The ideal-pin testmode run that did not finish"); at
the five sign-off corners that change moved the figure by 0.005 dB at most.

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
     - 19.51
     - 23.63
     - 20.96
     - 20.12
     - 23.05
     - 22.14
   * - S21 greatest less least in band (dB, own)
     - 1.5 or less
     - 1.49
     - 1.23
     - 1.83
     - 1.39
     - 1.33
     - 0.73
   * - frequency of the S21 peak (GHz)
     -
     - 4.40
     - 4.85
     - 4.45
     - 4.50
     - 4.70
     - 4.95
   * - S11 most in band (dB)
     - -8 or less
     - -17.84
     - -15.45
     - -18.01
     - -12.54
     - -12.26
     - -14.07
   * - Rollett K, least
     - above 1
     - 2.13
     - 1.66
     - 2.02
     - 2.27
     - 1.64
     - 1.71
   * - Rollett abs(delta), most
     - below 1
     - 0.936
     - 0.932
     - 0.931
     - 0.931
     - 0.938
     - 0.937
   * - Re Zin least, 0.1 to 5.1 GHz (ohm)
     -
     - 9.7
     - 11.3
     - 13.5
     - 11.2
     - 10.8
     - 7.6
   * - noise figure most in band (dB)
     - 3.5 or less
     - 1.98
     - 2.48
     - 1.88
     - 3.16
     - 1.57
     - 2.58
   * - I2 (mA)
     -
     - 2.61
     - 5.03
     - 3.11
     - 4.71
     - 2.85
     - 4.40
   * - I2 per reference current
     -
     - 365
     - 374
     - 357
     - 351
     - 397
     - 399
   * - supply current with EN low, most (uA)
     - 1 or less
     - 0.007
     - 0.048
     - 0.006
     - 0.043
     - 0.024
     - 0.049
   * - supply current within 5 % of final, 100 ns ramp (us)
     - 2 or less
     - 1.13
     - 0.77
     - 0.99
     - 0.83
     - 0.83
     - 0.75
   * - supply current within 5 % of final, 1 us ramp (us)
     - 2 or less
     - 1.77
     - 1.42
     - 1.58
     - 1.53
     - 1.49
     - 1.35
   * - supply current within 5 % of final after EN rises (us)
     - 2 or less
     - 0.93
     - 0.67
     - 0.76
     - 0.73
     - 0.77
     - 0.63
   * - peak supply current over final, both ramps and EN's first rise (own)
     - 1.3 or less
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 1.00
   * - transient gain at -30 dBm (dB)
     - 13 or more
     - 19.00
     - 23.62
     - 20.40
     - 20.62
     - 21.05
     - 22.03
   * - test-mode estimate against S21 (dB)
     - 1 or less
     - 0.32
     - 0.27
     - 0.13
     - 0.15
     - 0.18
     - 0.14
   * - test-mode estimate against S21, ideal pins (dB, own)
     - 1 or less
     - 0.01
     - 0.55
     - 0.39
     - 0.47
     - 0.11
     - 0.18
   * - test-mode DC ratio (accept window 0.022 to 0.046)
     -
     - 0.0325
     - 0.0347
     - 0.0378
     - 0.0333
     - 0.0338
     - 0.0311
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
     - 14.57
     - 23.44
     - 17.53
     - 22.71
     - 18.63
     - 24.48

The cascode VCE at 2.75 V and 85 C is 1.35 to 1.39 V and the largest npn13G2 VCE at
2.75 V is 1.43 V at most (ff_passives_wcs_cold), against 1.5 V. The test mode accepts
the part at every crossing, and rejects it at every crossing with the tone off.
``make crossings`` ends with an error, because signoff sim exits non-zero where a row
is missed (flatness, the noise stretch goal and power, as below).

What the crossings show
-----------------------

* Every row of the specification is met at every crossing except the supply power,
  which the specification states at typical only. The gain is least at ss_cold, which
  is a sign-off corner.
* The in-band flatness, an own row, is 1.83 dB at ss_passives_bcs_cold against
  1.5 dB, more than the 1.72 dB of ff_cold in the sign-off run; it is on the pending
  list with that row. The S21 peak lies at 4.40 to 4.95 GHz, below the band, at every
  crossing.
* The noise figure is highest at ss_passives_bcs_hot, 3.16 dB, below the 3.42 dB of
  the sign-off corner ss_hot, and above the 3.0 dB stretch goal, which is judged at
  typical only.
* The least input resistance below the band is 7.6 ohm at ff_passives_wcs_hot,
  still positive, and K is 1.64 at least.
* signoff prints the power row as missed at the hot crossings (up to 24.48 mW at
  ff_passives_wcs_hot and 2.75 V). The specification states the supply power at
  typical only, where it is 21.10 mW, so these figures are for information and are
  not a miss.
* The slowest start is at ss_cold with the 1 us ramp, 1.77 us against 2 us, and the
  supply current never rises above its final value.

Mismatch at the temperature ends
--------------------------------

Both sampled rows were run with 20 mismatch samples at tt, at -40 C and at 85 C, on
the design as committed (lna_core extracted, nominal pin model), on 2026-12-25:

* ``signoff sim -j 3 signoff/lna.toml sp --corner tt --samples 20 --at
  temp=-40,85``. All 40 samples converged. S21 least in band is 21.13 to 22.97 dB at
  -40 C (sigma 0.53 dB) and 20.31 to 22.04 dB at 85 C (sigma 0.51 dB). S11 is
  -12.85 dB at worst and K 1.63 at least. The in-band flatness of the typical run is
  1.63 dB at -40 C against the own row's 1.5 dB, and 1.12 dB at 85 C; tt at -40 C
  is not a sign-off corner, and the row's miss is on the pending list with ff_cold.
* ``signoff sim -j 4 signoff/lna.toml testmode --corner tt --samples 20 --at
  temp=-40,85``. All 40 samples converged and every one was accepted. The test-mode
  estimate less S21 at 5.5 GHz is +0.032 dB on average (sigma 0.064 dB) and 0.117 dB
  at most in magnitude at -40 C, and +0.003 dB (sigma 0.063 dB) and 0.130 dB at most
  at 85 C. The DC ratio is 0.0354 to 0.0360 at -40 C and 0.0320 to 0.0326 at 85 C.
  The variant of the same run on ideal supply and ground pins finished at 85 C
  (0.32 dB) but not at -40 C, where signoff stopped it after 30 minutes. After the
  fix in Design failures ("The ideal-pin testmode run that did not finish") it ran at
  -40 C without samples and read 0.24 dB.
