* startup_enable: EN rising 2 us after a settled supply
.include design/lna.sp
.param ten=2u

xlna rfin rfout tone vdet_in vdet_out en test vdd vss lna
* TONE sees the tester's 50 ohm source at rest, referred to the bench's ground.
rtone tone 0 50
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0

* PINS AND PORTS
ven en_drive 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
ren en_drive en 1k
vtest test 0 0
rsrc rfin 0 50
rload rfout 0 50

* Same figures as the supply-ramp bench, with t95 counted from the EN edge.
.control
tran 1n 7u 0 5n
let isupply = -i(vdd)
meas tran ifinal avg isupply from=6.5u to=7u
let err = abs(isupply - ifinal) - 0.05 * ifinal
meas tran t95 when err=0 cross=last
meas tran ipeak max isupply

* FIGURES
let t95_en_us = (t95 - 2e-6) * 1e6
let ifinal_ma = ifinal * 1e3
let peak_ma = ipeak * 1e3
let peak_ratio = ipeak / ifinal
echo "t95_en_us = $&t95_en_us"
echo "ifinal_ma = $&ifinal_ma"
echo "peak_ma = $&peak_ma"
echo "peak_ratio = $&peak_ratio"
.endc
.end
