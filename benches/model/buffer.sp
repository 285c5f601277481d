* SUPPLY AND PINS
vdd vdd_source 0 {vdd}
* pin_scale comes from the model bench, ahead of the run's header
.include ../pins.sp
ven en_drive 0 {vdd}
ren en_drive en 1k
vtest test_drive 0 0
rtest test_drive test 1k

* AMPLIFIER CUT AT THE BUFFER INPUT
* As in input_stage.sp, with the port moved to the buffer and RFIN and the collector
* terminated in 50 ohm. The core stays for the sink bias and the detector on RFOUT.
xstraps b1 e1 b2x e2 col b1_port e1_port b2x_port e2_port col_port core_straps
xinput rfin b1_port e1_port b2x_port e2_port feed vss input_network
xsupply vdd vdd_rf vdd_det e2_port vss supply
xcore b1 e1 b2x e2 feed col det_a out vdet_in vdet_out nbuf en test vdd_rf vdd_det vss lna_core
xtest tone rfin det_a test vss test_path
* TONE sees the tester's 50 ohm source at rest, referred to the bench's ground.
rtone tone 0 50
xload load_col load vdd_rf vss load
xbuffer buffer_in out nbuf vdd vss buffer
cwire_nbuf nbuf vss 60f
rrfin rfin 0 50

lcol load_col col_port 1
ccol col_port col_term 10n
rcol col_term 0 50
lbuffer load buffer_in 1
cbuffer in buffer_in 10n
