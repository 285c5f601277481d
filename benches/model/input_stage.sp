* SUPPLY AND PINS
vdd vdd 0 {vdd}
vss vss 0 0
ven en_drive 0 {vdd}
ren en_drive en 1k
vtest test_drive 0 0
rtest test_drive test 1k

* AMPLIFIER CUT AT THE CASCODE COLLECTOR
* The blocks are wired as in lna_periphery. The collector and the buffer keep their DC
* through the load, so every bias point is the amplifier's own, and the 1 H and 10 nF
* tees show the port only at RF. A 1 F capacitor holds so much charge at 2.5 V that the
* transient loses its current to rounding and stops with a time step too small.
xinput in b1 e1 b2x e2 feed vss input_network
xcore b1 e1 b2x e2 feed col det_a rfout vdet_in vdet_out nbuf en test vdd vss lna_core
xtest tone in det_a test vss test_path
xload load_col load vdd vss load
xbuffer buffer_in rfout nbuf vdd vss buffer
cwire_nbuf nbuf vss 60f
rrfout rfout 0 50

lcol load_col col 1
ccol col out 10n
lbuffer load buffer_in 1
cbuffer buffer_in buffer_port 10n
rbuffer buffer_port 0 50
