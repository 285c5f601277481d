* compression: one tone at 5.5 GHz through a 50 ohm source into a 50 ohm load, swept in level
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
* tone_dbm is the power the tone makes available from 50 ohm.
.param tone_dbm=-45
.param emf={sqrt(0.4*pwr(10, tone_dbm/10))}
vtone src 0 sin(0 {emf} 5.5e9)
rsrc src rfin 50
rload rfout 0 50

* The lowest two levels read the small-signal gain, and the rest close in on 1 dB of
* compression. Each level keeps the last 4 ns, whole periods of 5.5 GHz.
.control
set wr_singlescale
set wr_vecnames
foreach level -45 -40 -36 -34 -33 -32 -31 -30 -29 -28 -26 -23 -20
  alterparam tone_dbm=$level
  reset
  tran 2p 10n 6n 2p
  wrdata compression_{$level}.dat v(rfout) v(src)
end
.endc
.end
