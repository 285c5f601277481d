* sp: S-parameters of the LNA in normal mode, 0.1 to 60 GHz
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

* PORTS
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

* A 50 MHz grid puts a point on 5.5 GHz and 15 points in the band.
.control
sp lin 1199 0.1e9 60e9
wrs2p sp.s2p
.endc
.end
