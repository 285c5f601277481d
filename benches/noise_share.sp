* noise_share: F - 1 at 5.5 GHz and the share of each device
.include design/lna.sp

xlna rfin rfout tone vdet_in vdet_out en test vdd vss lna
* TONE sees the tester's 50 ohm source at rest, referred to the bench's ground.
rtone tone 0 50
vdd vdd 0 {vdd}
vss vss 0 0

* PINS
ven en_drive 0 {vdd}
ren en_drive en 1k
vtest test_drive 0 0
rtest test_drive test 1k

* SOURCE AND LOAD
* As in the noise bench, the source is noiseless and its 290 K noise is added in the figure.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0

* One point with a summary at every point leaves the output noise of each device in
* the first noise plot, and print writes them one a line, whatever their names hold.
.control
set width=1024
noise v(rfout) vsrc lin 1 5.5e9 5.5e9 1
setplot noise1
print all > noise_share.txt
.endc
.end
