* SUPPLY AND PINS
vdd vdd 0 {vdd}
vss vss 0 0
ven en_drive 0 {vdd}
ren en_drive en 1k
vtest test_drive 0 0
rtest test_drive test 1k

* AMPLIFIER
xlna in out tone vdet_in vdet_out en test vdd vss lna
