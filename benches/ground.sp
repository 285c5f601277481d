* ground: S-parameters with 0, 50, 200 and 500 pH on the ground pin, 0.1 to 20 GHz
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

* The ground pin's resistance stays at its nominal value in every variant.
.control
alter lvss 0
sp lin 399 0.1e9 20e9
wrs2p ground_0ph.s2p
alter lvss 50p
sp lin 399 0.1e9 20e9
wrs2p ground_50ph.s2p
alter lvss 200p
sp lin 399 0.1e9 20e9
wrs2p ground_200ph.s2p
alter lvss 500p
sp lin 399 0.1e9 20e9
wrs2p ground_500ph.s2p
.endc
.end
