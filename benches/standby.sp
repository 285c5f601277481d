* standby: supply current with EN low, after the supply has settled
.include design/lna.sp
.param test_level=0

xlna rfin rfout tone vdet_in vdet_out en test vdd vss lna
* TONE sees the tester's 50 ohm source at rest, referred to the bench's ground.
rtone tone 0 50
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0

* PINS AND PORTS
ven en_drive 0 0
ren en_drive en 1k
* test_level set to the supply gives the standby current with TEST high.
vtest test 0 {test_level}
rsrc rfin 0 50
rload rfout 0 50

* The detectors' hold and filter capacitors charge through leakage paths for
* several microseconds after the ramp, so the current is read from 35 to 40 us.
.control
tran 5n 40u 0 20n
let isupply = -i(vdd)
meas tran istandby avg isupply from=35u to=40u
let standby_ua = istandby * 1e6
echo "standby_ua = $&standby_ua"
.endc
.end
