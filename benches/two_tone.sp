* two_tone: tones at 5.45 and 5.55 GHz through a 50 ohm source into a 50 ohm load, at two levels 5 dB apart
.include design/lna.sp

xlna rfin rfout tone vdet_in vdet_out en test vdd vss lna
* TONE sees the tester's 50 ohm source at rest, referred to the bench's ground.
rtone tone 0 50
vdd vdd_source 0 {vdd}
.param pin_scale=1
.include benches/pins.sp

* PINS
ven en_drive 0 {vdd}
ren en_drive en 1k
vtest test_drive 0 0
rtest test_drive test 1k

* SOURCE AND LOAD
* tone_dbm is the power each tone makes available from 50 ohm at the lower level.
.param tone_dbm=-51 raise_db=0
* no spaces inside the braces, where signoff looks for tone_dbm when a run sets it
.param emf={sqrt(0.4*pwr(10,(tone_dbm+raise_db)/10))}
vtone1 src between 0 sin(0 {emf} 5.45e9)
vtone2 between 0 0 sin(0 {emf} 5.55e9)
rsrc src rfin 50
rload rfout 0 50

* The tones and both IM3 products sit on a 50 MHz grid, so the last 20 ns hold whole
* periods of each. The post resamples the solver's own points, so there is no linearize.
.control
set wr_singlescale
set wr_vecnames
tran 2p 26n 5.9n 2p
wrdata two_tone_low.dat v(rfout) v(src)
alterparam raise_db=5
reset
tran 2p 26n 5.9n 2p
wrdata two_tone_high.dat v(rfout) v(src)
.endc
.end
