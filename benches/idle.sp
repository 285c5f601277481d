* idle: supply power and collector-emitter voltages in normal mode
.include design/lna.sp

xlna rfin rfout tone vdet_in vdet_out en test vdd vss lna
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0

* PINS AND PORTS
ven en_drive 0 pwl(0 0 100n {vdd})
ren en_drive en 1k
vtest test_drive 0 0
rtest test_drive test 1k
rsrc rfin 0 50
rload rfout 0 50

* The idle point is the end of a 5 us transient, because a failed operating
* point would silently fall back to a transient of its own.
.control
tran 2n 5u 0 10n
let psupply = -i(vdd) * v(vdd)
meas tran psupply_avg avg psupply from=4u to=5u
let power_mw = psupply_avg * 1e3
echo "power_mw = $&power_mw"

* COLLECTOR-EMITTER VOLTAGES
let last = length(time) - 1
let vce_cascode = v(xlna.col)[last] - v(xlna.xcore.c2)[last]
* Q1, Q2, Q3, Q4, both detectors, replica helper and reference: every npn13G2
* group of the whole circuit, devices in parallel counted once
let vce = vector(8)
let vce[0] = v(xlna.xcore.xpair.vc1)[last] - v(xlna.e1)[last]
let vce[1] = v(xlna.xcore.c2)[last] - v(xlna.e2)[last]
let vce[2] = v(xlna.col)[last] - v(xlna.xcore.c2)[last]
let vce[3] = v(vdd)[last] - v(xlna.xbuffer.e4)[last]
let vce[4] = v(vdd)[last] - v(xlna.xcore.xdet_in.e)[last]
let vce[5] = v(vdd)[last] - v(xlna.xcore.xdet_out.e)[last]
let vce[6] = v(xlna.xcore.xbias.helper_collector)[last] - v(xlna.xcore.xbias.replica_base)[last]
let vce[7] = v(xlna.xcore.xbias.replica_collector)[last] - v(xlna.xcore.xbias.replica_emitter)[last]
let vce_max = vecmax(vce)
echo "cascode_vce_v = $&vce_cascode"
echo "vce_max_v = $&vce_max"
.endc
.end
