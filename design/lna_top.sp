.include coil.sp
.include route.sp
.include input_network.sp
.include load.sp
.include supply.sp
.include straps.sp

* CORE STRAPS
* Magic extracts neither the inductance nor the resistance of these wires. Each strap
* feeds its units evenly along its length, so the units see on average a third of its
* end-to-end L and R.
.subckt core_straps b1 e1 b2x e2 col b1_port e1_port b2x_port e2_port col_port
lstrap_b1 b1 b1_mid {l_strap_b1/3}
rstrap_b1 b1_mid b1_port {r_strap_b1/3}
lstrap_e1 e1 e1_mid {l_strap_e1/3}
rstrap_e1 e1_mid e1_port {r_strap_e1/3}
lstrap_b2x b2x b2x_mid {l_strap_b2x/3}
rstrap_b2x b2x_mid b2x_port {r_strap_b2x/3}
lstrap_e2 e2 e2_mid {l_strap_e2/3}
rstrap_e2 e2_mid e2_port {r_strap_e2/3}
lstrap_col col col_mid {l_strap_col/3}
rstrap_col col_mid col_port {r_strap_col/3}
.ends core_straps

.subckt lna_periphery rfin rfout tone b1 e1 b2x e2 feed col det_a nbuf test vdd vdd_rf vdd_det vss
xstraps b1 e1 b2x e2 col b1_port e1_port b2x_port e2_port col_port core_straps
xinput rfin b1_port e1_port b2x_port e2_port feed vss input_network
xsupply vdd vdd_rf vdd_det e2_port vss supply
xload col_port load vdd_rf vss load
xbuffer load rfout nbuf vdd vss buffer
xtest tone rfin det_a test vss test_path
cwire_nbuf nbuf vss 60f                   ; 150 um of Metal4 to the buffer sink, DC only
.ends lna_periphery

* The benches that probe inside the core place these two instances themselves, because
* signoff renames the core's inner nets for its extracted layout only where the core is
* instantiated in the deck.
.subckt lna rfin rfout tone vdet_in vdet_out en test vdd vss
xperiphery rfin rfout tone b1 e1 b2x e2 feed col det_a nbuf test vdd vdd_rf vdd_det vss lna_periphery
xcore b1 e1 b2x e2 feed col det_a rfout vdet_in vdet_out nbuf en test vdd_rf vdd_det vss lna_core
.ends lna
