* startup_enable: EN rising 2 us after a settled supply
.include design/lna.sp
.param ten=2u

xlna rfin rfout tone vdet_in vdet_out en test vdd vss lna
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0

* PINS AND PORTS
ven en_drive 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
ren en_drive en 1k
vtest test 0 0
rsrc rfin 0 50
rload rfout 0 50

* Same figure as the supply-ramp bench, counted from the EN edge.
.control
tran 1n 7u 0 5n
let isupply = -i(vdd)
meas tran ifinal avg isupply from=6.5u to=7u
let i95 = 0.95 * ifinal
meas tran t95 when isupply=i95 rise=last
let t95_en_us = (t95 - 2e-6) * 1e6
echo "t95_en_us = $&t95_en_us"
.endc
.end
