* tran: a 5.5 GHz tone at -30 dBm through a 50 ohm source into a 50 ohm load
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
* -30 dBm available from 50 ohm is a 20 mV peak EMF. The tone starts at 1 ns
* so the bias is settled, and only the last 5 ns are kept for the figure.
vsrc src 0 dc 0 sin(0 20m 5.5e9 1n)
rsrc src rfin 50
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
tran 2p 9n 4n 2p
linearize v(rfout) v(src)
wrdata tran.dat v(rfout) v(src)
.endc
.end
