* idle: supply power, bias currents and collector-emitter voltages in normal mode
.include design/lna.sp

* The two halves of lna, so the probes inside the core resolve on its extracted layout too
xperiphery rfin rfout tone b1 e1 b2x e2 feed col det_a nbuf test vdd vdd_rf vdd_det vss lna_periphery
* TONE sees the tester's 50 ohm source at rest, referred to the bench's ground.
rtone tone 0 50
xcore b1 e1 b2x e2 feed col det_a rfout vdet_in vdet_out nbuf en test vdd_rf vdd_det vss lna_core
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0

* PINS AND PORTS
ven en_drive 0 pwl(0 0 100n {vdd})
ren en_drive en 1k
vtest test_drive 0 0
rtest test_drive test 1k
rsrc rfin 0 50
rload rfout 0 50

* REPLICA LOOP STEP
* 0.2 uA into the helper base after the idle point, which the loop answers with
* about 28 mV less feed. The overshoot of that answer shows the loop's margin.
ikick 0 xcore.xbias.helper_base pwl(0 0 5u 0 5.002u 0.2u)

* LOOP RESISTOR COPY
* Same rppd string as xrloop in the bias block, read at 10 uA, so the reference
* current comes from node voltages alone and holds on the extracted core.
iloop 0 loop_copy 10u
xrcopy1 loop_copy copy1 0 rppd w=2u l=23u b=0
xrcopy2 copy1 copy2 0 rppd w=2u l=23u b=0
xrcopy3 copy2 0 0 rppd w=2u l=23u b=0

* The idle point is the end of a 5 us transient, because a failed operating
* point would silently fall back to a transient of its own.
.control
save vdd i(vdd) loop_copy xperiphery.xinput.xroute_e2.mid b1 e1 b2x e2 col xcore.c2
save xcore.xpair.vc1 xperiphery.xbuffer.e4 xcore.xdet_in.e xcore.xdet_out.e
save xcore.xbias.ptat_emitter xcore.xbias.feed xcore.xbias.helper_base
save xcore.xbias.helper_collector xcore.xbias.reference_base
save xcore.xbias.reference_collector xcore.xbias.reference_emitter
tran 2n 5.4u 0 2n
let psupply = -i(vdd) * v(vdd)
meas tran psupply_avg avg psupply from=4u to=5u
let power_mw = psupply_avg * 1e3
echo "power_mw = $&power_mw"

* BIAS CURRENTS
* I2 is Q2's emitter current, read across the resistance of its route to ground.
let r_e2 = @r.xperiphery.xinput.xroute_e2.rroute[resistance]
meas tran loop_copy_v avg v(loop_copy) from=4.5u to=5u
meas tran e2_drop_v avg v(xperiphery.xinput.xroute_e2.mid) from=4.5u to=5u
meas tran loop_drop_v avg v(xcore.xbias.ptat_emitter) from=4.5u to=5u
let r_loop = loop_copy_v / 10u
let i2 = e2_drop_v / r_e2
let iref = loop_drop_v / r_loop
let i2_ma = i2 * 1e3
let iref_ua = iref * 1e6
let i2_per_iref = i2 / iref
echo "i2_ma = $&i2_ma"
echo "iref_ua = $&iref_ua"
echo "i2_per_iref = $&i2_per_iref"

* REPLICA DROPS
* Loop identity: dvbe_q1_mv + dvbe_q2_mv = offset_mv + feed_error_mv, so a moved
* ratio shows as the feed (base currents), the offset (PTAT drop) or the VBE pairs.
meas tran feed avg v(xcore.xbias.feed) from=4.5u to=5u
meas tran b1 avg v(b1) from=4.5u to=5u
meas tran e1 avg v(e1) from=4.5u to=5u
meas tran b2x avg v(b2x) from=4.5u to=5u
meas tran helper_base avg v(xcore.xbias.helper_base) from=4.5u to=5u
meas tran reference_base avg v(xcore.xbias.reference_base) from=4.5u to=5u
meas tran reference_emitter avg v(xcore.xbias.reference_emitter) from=4.5u to=5u
let vbe_q1 = b1 - e1
let vbe_q2 = b2x
let feed_q1_mv = (feed - b1) * 1e3
let feed_helper_mv = (feed - helper_base) * 1e3
let feed_error_mv = feed_helper_mv - feed_q1_mv
let offset_mv = reference_emitter * 1e3
let dvbe_q1_mv = (vbe_q1 - (helper_base - reference_base)) * 1e3
let dvbe_q2_mv = (vbe_q2 - (reference_base - reference_emitter)) * 1e3
echo "feed_q1_mv = $&feed_q1_mv"
echo "feed_helper_mv = $&feed_helper_mv"
echo "feed_error_mv = $&feed_error_mv"
echo "offset_mv = $&offset_mv"
echo "dvbe_q1_mv = $&dvbe_q1_mv"
echo "dvbe_q2_mv = $&dvbe_q2_mv"

* COLLECTOR-EMITTER VOLTAGES
* Q1, Q2, Q3, Q4, both detectors, replica helper and reference: every npn13G2
* group of the whole circuit, devices in parallel counted once
let vce_q1 = v(xcore.xpair.vc1) - v(e1)
let vce_q2 = v(xcore.c2) - v(e2)
let vce_q3 = v(col) - v(xcore.c2)
let vce_q4 = v(vdd) - v(xperiphery.xbuffer.e4)
let vce_det_in = v(vdd) - v(xcore.xdet_in.e)
let vce_det_out = v(vdd) - v(xcore.xdet_out.e)
let vce_helper = v(xcore.xbias.helper_collector) - v(xcore.xbias.reference_base)
let vce_reference = v(xcore.xbias.reference_collector) - v(xcore.xbias.reference_emitter)
meas tran vce0 find vce_q1 at=5u
meas tran vce1 find vce_q2 at=5u
meas tran vce2 find vce_q3 at=5u
meas tran vce3 find vce_q4 at=5u
meas tran vce4 find vce_det_in at=5u
meas tran vce5 find vce_det_out at=5u
meas tran vce6 find vce_helper at=5u
meas tran vce7 find vce_reference at=5u
compose vce values $&vce0 $&vce1 $&vce2 $&vce3 $&vce4 $&vce5 $&vce6 $&vce7
let vce_max = vecmax(vce)
let vce_cascode = vce2
echo "cascode_vce_v = $&vce_cascode"
echo "vce_max_v = $&vce_max"

* LOOP STEP RESPONSE
meas tran feed_before avg v(xcore.xbias.feed) from=4.9u to=5u
meas tran feed_after avg v(xcore.xbias.feed) from=5.3u to=5.4u
meas tran feed_lowest min v(xcore.xbias.feed) from=5u to=5.4u
let loop_step_mv = (feed_after - feed_before) * 1e3
let loop_overshoot_pct = (feed_after - feed_lowest) / (feed_before - feed_after) * 100
echo "loop_step_mv = $&loop_step_mv"
echo "loop_overshoot_pct = $&loop_overshoot_pct"
.endc
.end
