* SUPPLY AND PINS
vdd vdd_source 0 {vdd}
* pin_scale comes from the model bench, ahead of the run's header
.include ../pins.sp
ven en_drive 0 {vdd}
ren en_drive en 1k
vtest test_drive 0 0
rtest test_drive test 1k

* AMPLIFIER CUT AT THE BUFFER INPUT
* The blocks are wired as in lna_periphery, and the port sees the load node. The load
* stays with the input stage because the cascode's output resistance is negative in the
* band, where only the load's own conductance makes a source for the buffer. The buffer
* keeps its DC through the load, so every bias point is the amplifier's own, and the 1 H
* and 10 nF tee shows the port only at RF. A 1 F capacitor holds so much charge at 2.5 V that the
* transient loses its current to rounding and stops with a time step too small.
xstraps b1 e1 b2x e2 col b1_port e1_port b2x_port e2_port col_port core_straps
xinput in b1_port e1_port b2x_port e2_port feed vss input_network
xsupply vdd vdd_rf vdd_det e2_port vss supply
xcore b1 e1 b2x e2 feed col det_a rfout vdet_in vdet_out nbuf en test vdd_rf vdd_det vss lna_core
xtest tone in det_a test vss test_path
* TONE sees the tester's 50 ohm source at rest, referred to the bench's ground.
rtone tone 0 50
xload col_port load vdd_rf vss load
xbuffer buffer_in rfout nbuf vdd vss buffer
cwire_nbuf nbuf vss 60f
rrfout rfout 0 50

cload_port load out 10n
lbuffer load buffer_in 1
cbuffer buffer_in buffer_port 10n
rbuffer buffer_port 0 50
