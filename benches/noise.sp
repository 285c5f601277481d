* noise: noise figure of the LNA across 5.15 to 5.85 GHz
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
* The source resistor is noiseless and its 290 K noise is added in the figure, so
* F does not move with the corner temperature. The load adds nothing to F.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vsrc lin 15 5.15e9 5.85e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
