Bias block with the Darlington pair and its cascode as load, supply ramp, test mode and disable
.include design/bias.sp
.include design/detector.sp
.include design/darlington.sp
.include design/cascode.sp

.param tramp=100n en_delay=0
.csparam tramp={tramp}
.csparam en_delay={en_delay}

* SUPPLY AND PINS
* TEST rises 2.5 us and EN falls 3 us after EN is first high.
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vbias_meter vdd vdd_bias 0
ven en_drive 0 pwl(0 0 {tramp+en_delay} {en_delay > 0 ? 0 : vdd} {tramp+en_delay+10n} {vdd} {tramp+en_delay+3u} {vdd} {tramp+en_delay+3.01u} 0)
ren en_drive en 1k
vtest test_drive 0 pwl(0 0 {tramp+en_delay+2.5u} 0 {tramp+en_delay+2.51u} {vdd})
rtest test_drive test 1k

xbias vdd_bias 0 en test b1 icb nbuf ndet bias

* RF INPUT COUPLING
rsource rfin 0 50
xcin rfin b1 cap_cmim w=26u l=26u

* DARLINGTON PAIR AND CASCODE
* Lt and Le are shorted and the cascode collector goes to VDD, as the coils do at DC.
vq1_meter vdd vdd_pair 0
vq2_meter vc2 q2_collector 0
xpair b1 e1 e1 0 q2_collector vdd_pair 0 darlington
vicb_meter icb_cascode icb 0
xcascode vdd vc2 icb_cascode vdd 0 cascode

* BUFFER SINK, 25 DEVICES AS ONE
* The follower's base sits on the load at VDD, so a diode from VDD stands in for it.
xq4 vdd vdd q4_emitter 0 npn13G2 Nx=10
vbuffer_meter q4_emitter buffer_sink 0
xmbuffer buffer_sink nbuf 0 0 sg13_hv_nmos w=250u l=1u ng=50 as=49p ad=47.5p ps=279.6u pd=269u

* DETECTORS
rdetector_a det_a 0 50
rdetector_b det_b 0 50
xdetector_a det_a vdet_a ndet vdd 0 detector
xdetector_b det_b vdet_b ndet vdd 0 detector

.save i(vq2_meter) i(vq1_meter) i(vbias_meter) i(vicb_meter) i(vbuffer_meter)
.save v(vdd) v(b1) v(xpair.vc1) v(e1) v(vc2)
.save @n.xbias.xmnbuf.nsg13_hv_nmos[ids] @n.xbias.xmndet.nsg13_hv_nmos[ids]
.save v(xbias.ptat_base) v(xbias.ptat_collector) v(xbias.ptat_emitter) v(xbias.start)
.save v(xbias.replica_feed) v(xbias.helper_base) v(xbias.helper_collector) v(xbias.replica_base)
.save v(xbias.replica_collector) v(xbias.replica_emitter)
.tran 1n {tramp+en_delay+3.7u}

.control
run
let enabled = tramp + en_delay
let normal_from = enabled + 2.3u
let normal_to = enabled + 2.5u
let test_from = enabled + 2.8u
let test_to = enabled + 3u
let off_from = enabled + 3.5u
let off_to = enabled + 3.7u

let i2 = i(vq2_meter)
let i1 = i(vq1_meter)
let ibias = i(vbias_meter)
let icb_sink = i(vicb_meter)
let isupply = ibias + icb_sink
let inbuf = @n.xbias.xmnbuf.nsg13_hv_nmos[ids]
let indet = @n.xbias.xmndet.nsg13_hv_nmos[ids]

* NORMAL MODE
meas tran i2_final avg i2 from=$&normal_from to=$&normal_to
meas tran i1_final avg i1 from=$&normal_from to=$&normal_to
meas tran ibias_final avg ibias from=$&normal_from to=$&normal_to
meas tran icb_final avg icb_sink from=$&normal_from to=$&normal_to
meas tran inbuf_final avg inbuf from=$&normal_from to=$&normal_to
meas tran indet_normal max indet from=$&normal_from to=$&normal_to
meas tran start_gate max v(xbias.start) from=$&normal_from to=$&normal_to
meas tran b1_final avg v(b1) from=$&normal_from to=$&normal_to
meas tran feed_final avg v(xbias.replica_feed) from=$&normal_from to=$&normal_to
meas tran helper_base_final avg v(xbias.helper_base) from=$&normal_from to=$&normal_to
meas tran i2_peak max i2 from=0 to=$&normal_to

* START-UP
* t95 is the last time before the normal-mode window that I2 rises through
* 95 % of its final value, so a dip after the first crossing counts.
let i95 = 0.95 * i2_final
let below = i2 lt i95
let crossing = 0
let k = 1
while k < length(i2)
  if time[k] > normal_to
    break
  end
  if below[k - 1] > 0 and below[k] = 0
    let crossing = time[k]
  end
  let k = k + 1
end
let t95_us = crossing * 1e6

* TEST MODE
meas tran i2_test avg i2 from=$&test_from to=$&test_to
meas tran indet_final avg indet from=$&test_from to=$&test_to
meas tran ibias_test avg ibias from=$&test_from to=$&test_to

* DISABLED
* The detector dividers and the pair's resistors stay on VDD, so only the block's own
* supply and the icb sink are counted.
meas tran ioff avg isupply from=$&off_from to=$&off_to
meas tran i2_off avg i2 from=$&off_from to=$&off_to
meas tran indet_off max indet from=$&off_from to=$&off_to
if en_delay > 0
  let t95_after_en_us = (crossing - enabled) * 1e6
  print t95_after_en_us
end
if en_delay > 0.6u
  let wait_from = tramp + 0.5u
  let wait_to = enabled - 50n
  meas tran ioff_before avg isupply from=$&wait_from to=$&wait_to
  let ioff_before_en_ua = ioff_before * 1e6
  print ioff_before_en_ua
end

* LARGEST VCE
let vce_helper = v(xbias.helper_collector) - v(xbias.replica_base)
let vce_reference = v(xbias.replica_collector) - v(xbias.replica_emitter)
let vce_q1 = v(xpair.vc1) - v(e1)
let vce_q2 = v(vc2)
let vce_q3 = v(vdd) - v(vc2)
let vce_ptat_a = v(xbias.ptat_base)
let vce_ptat_b = v(xbias.ptat_collector) - v(xbias.ptat_emitter)
meas tran vce_helper_max max vce_helper from=$&normal_from to=$&test_to
meas tran vce_reference_max max vce_reference from=$&normal_from to=$&test_to
meas tran vce_reference_min min vce_reference from=$&normal_from to=$&test_to
meas tran vce_q1_max max vce_q1 from=$&normal_from to=$&test_to
meas tran vce_q2_max max vce_q2 from=$&normal_from to=$&test_to
meas tran vce_q3_max max vce_q3 from=$&normal_from to=$&test_to
meas tran vce_ptat_a_max max vce_ptat_a from=$&normal_from to=$&test_to
meas tran vce_ptat_b_max max vce_ptat_b from=$&normal_from to=$&test_to

* FIGURES
let i2_ma = i2_final * 1e3
let i1_ma = i1_final * 1e3
let i2_peak_ma = i2_peak * 1e3
let i2_test_ma = i2_test * 1e3
let ibias_ua = ibias_final * 1e6
let bias_total_ua = (ibias_final + icb_final) * 1e6
let ibias_test_ua = ibias_test * 1e6
let icb_ua = icb_final * 1e6
let inbuf_ua = inbuf_final * 1e6
let indet_ua = indet_final * 1e6
let indet_normal_ua = indet_normal * 1e6
let ioff_ua = ioff * 1e6
let i2_off_ua = i2_off * 1e6
let indet_off_ua = indet_off * 1e6
let start_gate_v = start_gate
let b1_v = b1_final
let feed_drop_mv = (feed_final - b1_final) * 1e3
let comp_drop_mv = (feed_final - helper_base_final) * 1e3
compose vce_npn values $&vce_helper_max $&vce_reference_max $&vce_q1_max $&vce_q2_max $&vce_q3_max
let vce_max_v = vecmax(vce_npn)
compose vce_npnv values $&vce_ptat_a_max $&vce_ptat_b_max
let vce_npn13g2v_max_v = vecmax(vce_npnv)
print i2_ma i1_ma i2_peak_ma i2_test_ma t95_us
print ibias_ua bias_total_ua ibias_test_ua icb_ua inbuf_ua indet_ua indet_normal_ua
print ioff_ua i2_off_ua indet_off_ua start_gate_v b1_v feed_drop_mv comp_drop_mv
print vce_helper_max vce_reference_max vce_reference_min vce_q1_max vce_q2_max vce_q3_max vce_max_v
print vce_ptat_a_max vce_ptat_b_max vce_npn13g2v_max_v
.endc
.end
