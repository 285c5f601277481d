* two_tone: tones at 5.45 and 5.55 GHz, -41 dBm each, through a 50 ohm source into a 50 ohm load
.include design/lna.sp

xlna rfin rfout tone vdet_in vdet_out en test vdd vss lna
vdd vdd_source 0 {vdd}
.param pin_scale=1
.include benches/pins.sp

* PINS
ven en_drive 0 {vdd}
ren en_drive en 1k
vtest test_drive 0 0
rtest test_drive test 1k

* SOURCE AND LOAD
* Each tone has a 5.64 mV peak EMF, -41 dBm available from 50 ohm.
vtone1 src between 0 sin(0 5.64m 5.45e9)
vtone2 between 0 0 sin(0 5.64m 5.55e9)
rsrc src rfin 50
rload rfout 0 50

* The tones and both IM3 products sit on a 50 MHz grid, so the last 20 ns hold whole periods
* of each. The first 16 ns are dropped because the bias point drifts for a while after the
* tones start, and in a shorter wait that drift leaks into every bin near the IM3 level.
.control
set wr_singlescale
set wr_vecnames
tran 2p 36n 16n 2p
linearize v(rfout) v(src)
wrdata two_tone.dat v(rfout) v(src)
.endc
.end
