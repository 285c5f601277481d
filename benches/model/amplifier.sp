* SUPPLY AND PINS
vdd vdd_source 0 {vdd}
* pin_scale comes from the model bench, ahead of the run's header
.include ../pins.sp
ven en_drive 0 {vdd}
ren en_drive en 1k
vtest test_drive 0 0
rtest test_drive test 1k

* AMPLIFIER
xlna in out tone vdet_in vdet_out en test vdd vss lna
* TONE sees the tester's 50 ohm source at rest, referred to the bench's ground.
rtone tone 0 50
