.include coil.sp
.include route.sp
.include input_network.sp
.include load.sp
.include supply.sp

.subckt lna_periphery rfin rfout tone b1 e1 b2x e2 feed col det_a nbuf test vdd vdd_rf vss
xinput rfin b1 e1 b2x e2 feed vss input_network
xsupply vdd vdd_rf e2 supply
xload col load vdd_rf vss load
xbuffer load rfout nbuf vdd vss buffer
xtest tone rfin det_a test vss test_path
cwire_nbuf nbuf vss 60f                   ; 150 um of Metal4 to the buffer sink, DC only
.ends lna_periphery

* The benches that probe inside the core place these two instances themselves, because
* signoff renames the core's inner nets for its extracted layout only where the core is
* instantiated in the deck.
.subckt lna rfin rfout tone vdet_in vdet_out en test vdd vss
xperiphery rfin rfout tone b1 e1 b2x e2 feed col det_a nbuf test vdd vdd_rf vss lna_periphery
xcore b1 e1 b2x e2 feed col det_a rfout vdet_in vdet_out nbuf en test vdd_rf vss lna_core
.ends lna
