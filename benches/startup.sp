* startup: supply ramp of tramp with EN tied to VDD
.include design/lna.sp
.param tramp=100n

xlna rfin rfout tone vdet_in vdet_out vdd test vdd vss lna
* TONE sees the tester's 50 ohm source at rest, referred to the bench's ground.
rtone tone 0 50
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* PINS AND PORTS
vtest test 0 0
rsrc rfin 0 50
rload rfout 0 50

* The final current is the mean over the last 0.5 us of a 5 us record. t95 is the
* time after which the supply current stays within 5 % of it, so an overshoot that
* follows the first rise counts against it.
.control
tran 1n 5u 0 5n
let isupply = -i(vdd)
meas tran ifinal avg isupply from=4.5u to=5u
let err = abs(isupply - ifinal) - 0.05 * ifinal
meas tran t95 when err=0 cross=last
meas tran ipeak max isupply

* FIGURES
let t95_us = t95 * 1e6
let ifinal_ma = ifinal * 1e3
let peak_ma = ipeak * 1e3
let peak_ratio = ipeak / ifinal
echo "t95_us = $&t95_us"
echo "ifinal_ma = $&ifinal_ma"
echo "peak_ma = $&peak_ma"
echo "peak_ratio = $&peak_ratio"

set wr_singlescale
set wr_vecnames
wrdata startup.dat isupply
.endc
.end
