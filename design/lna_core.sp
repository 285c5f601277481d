.include darlington.sp
.include cascode.sp
.include bias.sp
.include detector.sp

.subckt lna_core b1 e1 b2x e2 feed col det_a det_b vdet_in vdet_out nbuf en test vdd vdd_det vss

xpair b1 e1 b2x e2 c2 vdd vss darlington
xcascode col c2 icb e2 vdd vss cascode
xbias vdd vss en test feed icb nbuf ndet bias

* DETECTORS
* Identical instances side by side, A on the tone divider and B on RFOUT. Their own
* supply pin keeps them off the core's RF supply, whose DC moves with the pair's
* rectified current in the choke, by about 1 mV at ff_cold with the test tone.
xdet_in det_a vdet_in ndet vdd_det vss detector
xdet_out det_b vdet_out ndet vdd_det vss detector

.ends lna_core
