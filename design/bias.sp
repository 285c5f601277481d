.subckt bias vdd vss en test b1 icb nbuf ndet

* PTAT CORE
* Mirror copies are built from 4u/2u fingers at 5 uA each, so the replica source
* stays saturated with 0.5 V across it at 2.25 V and -40 C.
xmpb pbias pbias vdd vdd sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; 20 uA diode, four fingers
xmpa ptat_base pbias vdd vdd sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; equal copy into QA
xmenable pbias en ptat_collector vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; switch, small drop at 20 uA
xqa1 ptat_base ptat_base vss vss npn13G2v Nx=1   ; 16 units against 128 in QB, ratio 1 to 8
xqa2 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa3 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa4 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa5 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa6 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa7 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa8 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa9 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa10 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa11 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa12 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa13 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa14 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa15 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa16 ptat_base ptat_base vss vss npn13G2v Nx=1
* QB hangs under the PMOS diode and sees up to 1.7 V, so the pair is npn13G2v.
xqb1 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4   ; 32 instances hold the area ratio to 3 % sigma
xqb2 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb3 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb4 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb5 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb6 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb7 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb8 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb9 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb10 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb11 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb12 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb13 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb14 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb15 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb16 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb17 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb18 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb19 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb20 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb21 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb22 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb23 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb24 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb25 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb26 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb27 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb28 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb29 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb30 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb31 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb32 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xrloop ptat_emitter vss vss rppd w=1u l=10.3u b=0   ; 2.7 kohm, VT ln 8 at 20 uA

* RAMP CANCELLATION
* A rising VDD charges the QB collector capacitance (about 1.2 pF) through the PMOS
* diode, and the mirrors copy that charge current as extra PTAT current. I2 follows the
* PTAT current to about its sixth power, so without xcramp it overshoots by 65 % during
* a 1 us ramp. xcramp lifts the emitter node by the matching share.
xcramp vdd ptat_emitter cap_cmim w=24u l=24u   ; 0.86 pF, about half the collector capacitance

* DISABLE AND START-UP
* EN low lifts the PMOS gates to VDD and opens the QB and start-up paths, so no current flows.
* The start-up feeds the QA and QB bases and never the PMOS diode. Current pulled from
* the diode is copied into the replica at once, and I2 then peaks above 50 mA.
xmoff pbias en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; only holds a gate line
xmpullup start vss vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; long, about 1 uA
xmrelease start ncb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 10 uA capacity overrides the pull-up
xmstart vdd start start_tail vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; sized for a short start at ss_cold
xmstart_enable start_tail en ptat_base vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; series switch

* DARLINGTON REPLICA
* The replica runs at a fraction of the pair's density, and the PTAT drop across
* xroffset puts back the missing VBE. The reference's own current sets that drop, so Q1's
* base current, drawn from replica_feed, moves b1 more through the reference than
* through xrfeed. xrcomp carries the helper's base current and cancels both, because
* both scale with 1 / beta.
xmpreplica replica_feed pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u   ; 25 uA, five fingers
xcfeed replica_feed vss cap_cmim w=18u l=18u   ; 0.5 pF, keeps the start-up short
xmclear replica_feed start vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; empties the feed while start is high
xrcomp replica_feed helper_base vss rppd w=0.5u l=329u b=0   ; 170 kohm, tuned at tt for I2 against the feed drop
xrhc vdd helper_collector vss rppd w=1u l=17.8u b=0   ; 4.7 kohm, Q1 collector resistor scaled by I1 / I1r
xq1r1 helper_collector helper_base replica_base vss npn13G2 Nx=1   ; helper, 140 uA, a fifth of Q1 density
xq1r2 helper_collector helper_base replica_base vss npn13G2 Nx=1
xq1r3 helper_collector helper_base replica_base vss npn13G2 Nx=1
xq1r4 helper_collector helper_base replica_base vss npn13G2 Nx=1
xq1r5 helper_collector helper_base replica_base vss npn13G2 Nx=1
xq1r6 helper_collector helper_base replica_base vss npn13G2 Nx=1
xq1r7 helper_collector helper_base replica_base vss npn13G2 Nx=1
xq1r8 helper_collector helper_base replica_base vss npn13G2 Nx=1
xre1r replica_base vss vss rppd w=1u l=21.2u b=0   ; 5.6 kohm, R_E1 scaled by I1 / I1r
xmcascode replica_feed replica_feed replica_collector vss sg13_hv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; wide diode, holds the reference VCE near 0.6 V
xq2r1 replica_collector replica_base replica_emitter vss npn13G2 Nx=1   ; reference, 25 uA, 1/32 of Q2 density
xq2r2 replica_collector replica_base replica_emitter vss npn13G2 Nx=1
xq2r3 replica_collector replica_base replica_emitter vss npn13G2 Nx=1
xq2r4 replica_collector replica_base replica_emitter vss npn13G2 Nx=1
xq2r5 replica_collector replica_base replica_emitter vss npn13G2 Nx=1
xq2r6 replica_collector replica_base replica_emitter vss npn13G2 Nx=1
xq2r7 replica_collector replica_base replica_emitter vss npn13G2 Nx=1
xq2r8 replica_collector replica_base replica_emitter vss npn13G2 Nx=1
xroffset1 replica_emitter offset_mid vss rppd w=1u l=10.3u b=0   ; two copies of xrloop, 2.5 VT ln 8 at 25 uA
xroffset2 offset_mid vss vss rppd w=1u l=10.3u b=0
xrfeed replica_feed b1 vss rppd w=0.5u l=20u b=0   ; 10.3 kohm feed to Lg

* CASCODE BASE SINK
xmpcb ncb pbias vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; 10 uA
xmncb ncb ncb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit finger of the sink
xmicb icb ncb vss vss sg13_hv_nmos w=38u l=2u ng=19 as=7.52p ad=7.52p ps=47.52u pd=47.52u   ; 19 fingers, 200 uA with the drain near 2 V

* BUFFER SINK REFERENCE
xmpbuf nbuf pbias vdd vdd sg13_hv_pmos w=72u l=2u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u   ; 90 uA
xmnbuf nbuf nbuf vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; one of the buffer's 25 devices

* DETECTOR SINK REFERENCE
* TEST low opens the feed and test_off grounds ndet, so the detector sinks carry nothing.
xmpdet detector_feed pbias vdd vdd sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; 20 uA
xmtest detector_feed test ndet vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; switch
xmndet ndet ndet vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same device as each detector sink
xmptest test_off pbias vdd vdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; about 1 uA load
xmntest test_off test vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; overrides the load
xmdischarge ndet test_off vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds ndet low

* WIRE LOADS
* Estimates until the core is drawn.
cwire_pbias pbias vdd 30f   ; estimate, gate line to eight mirrors
cwire_feed replica_feed vss 10f   ; estimate
cwire_b1 b1 vss 30f   ; estimate, route to the Lg side of Cb
cwire_icb icb vss 30f   ; estimate, route to the cascode base
cwire_nbuf nbuf vss 60f   ; estimate, route to the buffer outside the core
cwire_ndet ndet vss 40f   ; estimate, route to both detectors

.ends bias
