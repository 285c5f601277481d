.subckt bias vdd vss en test b1 icb nbuf ndet

* PTAT CORE
* QA carries four times QB's current on an eighth of its area, so the loop
* resistor holds VT ln 32. The replica offset below scales this drop by about six
* in I2, so its area error is held near 0.6 % by 96 instances and the large ratio.
* Each mirror finger is 2u/4u at 1.25 uA, about 0.4 V of overdrive, which leaves
* the feed pull-up saturated with 0.5 V across it at 2.25 V and -40 C.
xmpb1 pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 10 uA diode
xmpb2 pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb3 pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb4 pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb5 pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb6 pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb7 pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb8 pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa1 ptat_base pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   ; 40 uA into QA
xmpa2 ptat_base pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpa3 ptat_base pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpa4 ptat_base pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpa5 ptat_base pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpa6 ptat_base pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpa7 ptat_base pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpa8 ptat_base pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmenable pbias en ptat_collector vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; switch, small drop at 10 uA
xqa1 ptat_base ptat_base vss vss npn13G2v Nx=1   ; 32 units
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
xqa17 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa18 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa19 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa20 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa21 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa22 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa23 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa24 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa25 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa26 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa27 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa28 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa29 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa30 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa31 ptat_base ptat_base vss vss npn13G2v Nx=1
xqa32 ptat_base ptat_base vss vss npn13G2v Nx=1
* QB hangs under the PMOS diode and sees up to 1.7 V, so the pair is npn13G2v.
xqb1 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4   ; 256 units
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
xqb33 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb34 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb35 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb36 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb37 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb38 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb39 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb40 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb41 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb42 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb43 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb44 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb45 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb46 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb47 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb48 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb49 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb50 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb51 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb52 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb53 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb54 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb55 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb56 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb57 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb58 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb59 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb60 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb61 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb62 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb63 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xqb64 ptat_collector ptat_base ptat_emitter vss npn13G2v Nx=4
xrloop1 ptat_emitter loop1 vss rppd w=2u l=23u b=0   ; 9.0 kohm in three, VT ln 32 at 10 uA
xrloop2 loop1 loop2 vss rppd w=2u l=23u b=0
xrloop3 loop2 vss vss rppd w=2u l=23u b=0

* RAMP CANCELLATION
* A rising VDD charges the capacitance of the QB collectors and mirror drains through
* the PMOS diode, and every copy carries that charge current as extra PTAT current.
* xcramp lifts the loop emitter by the matching share. It must be retuned with the
* core, because the replica offset multiplies the core's error: at 0.86 pF a 1 us
* ramp lifted the supply current by half at ff_cold.
xcramp vdd ptat_emitter cap_cmim w=31u l=31u   ; 1.4 pF

* DISABLE AND START-UP
* EN low lifts the PMOS gates to VDD and opens the QB and start-up paths, so no current flows.
* The start-up feeds the QA and QB bases and never the PMOS diode.
xmoff pbias en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; only holds a gate line
xmpullup start vss vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; long, about 1 uA
xmrelease start ncb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 10 uA capacity overrides the pull-up
xmstart vdd start start_tail vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; sized for a short start at ss_cold
xmstart_enable start_tail en ptat_base vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; series switch

* DARLINGTON REPLICA
* The helper and the reference copy Q1 and Q2 at lower density, so b1 = VBE1 + VBE2
* is rebuilt as VBE_helper + VBE_reference + the drop across xroffset. Scaling for
* the pair of 8 x Nx=6 (Q1, 2 mA, R_E1 390 ohm) and 8 x Nx=5 (Q2, 4 mA):
* - helper 8 x Nx=3 at I1 / 14, set by xre1r = 14 R_E1, so Q1 is 7 times denser
* - reference 8 x Nx=1 at 40 uA, so Q2 is 20 times denser
* - xroffset / xrloop = ln(7 x 20) / (4 ln 32), which gives I2 = 4.0 mA at tt with the
*   pair's ohmic drops; a change of Q1, Q2 or I2 by a factor F moves the offset by
*   VT ln F, that is xroffset by 0.07 xrloop for each factor of e
* - helper base feed = 13.45 xrfeed, the current ratio 14 less the helper's
*   4 % lower beta at its density, and xrhc = 14 R_C1
* The feed follower, not the reference current, supplies both base currents.
xmpr1 reference_collector pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   ; 40 uA reference
xmpr2 reference_collector pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpr3 reference_collector pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpr4 reference_collector pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpr5 reference_collector pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpr6 reference_collector pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpr7 reference_collector pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmpr8 reference_collector pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* At start-up the follower holds the feed one VSG above the reference collector, which
* xmpr charges at 40 uA into xccomp. The pull-up must raise the feed faster than that
* while it charges Cb (about 7.5 pF) through xrfeed, or the follower lets go and the
* feed runs past its final level before the replica answers. Below 38 uA the supply
* current overshoots at ss_cold, so recheck this margin whenever Cb grows.
xccomp reference_collector vss cap_cmim w=63u l=63u   ; 6 pF, dominant pole
xmfollow vss reference_collector feed feed sg13_hv_pmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u   ; own well, wide for the reference VCE at 85 C with 60 uA
xmfeed feed pbias vdd vdd sg13_hv_pmos w=48u l=2u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u   ; 60 uA, 1.6 times the least for a clean start
xmclear feed start vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; empties the feed while start is high
xrfeed feed b1 vss rppd w=0.5u l=20u b=0   ; 10.3 kohm feed to Lg
xrhb1 feed helper_feed1 vss rppd w=0.5u l=20u b=0   ; 13 copies of xrfeed
xrhb2 helper_feed1 helper_feed2 vss rppd w=0.5u l=20u b=0
xrhb3 helper_feed2 helper_feed3 vss rppd w=0.5u l=20u b=0
xrhb4 helper_feed3 helper_feed4 vss rppd w=0.5u l=20u b=0
xrhb5 helper_feed4 helper_feed5 vss rppd w=0.5u l=20u b=0
xrhb6 helper_feed5 helper_feed6 vss rppd w=0.5u l=20u b=0
xrhb7 helper_feed6 helper_feed7 vss rppd w=0.5u l=20u b=0
xrhb8 helper_feed7 helper_feed8 vss rppd w=0.5u l=20u b=0
xrhb9 helper_feed8 helper_feed9 vss rppd w=0.5u l=20u b=0
xrhb10 helper_feed9 helper_feed10 vss rppd w=0.5u l=20u b=0
xrhb11 helper_feed10 helper_feed11 vss rppd w=0.5u l=20u b=0
xrhb12 helper_feed11 helper_feed12 vss rppd w=0.5u l=20u b=0
xrhb13 helper_feed12 helper_feed13 vss rppd w=0.5u l=20u b=0
xrhb14 helper_feed13 helper_base vss rppd w=0.5u l=9u b=0   ; and 0.45 of one
xrhc vdd helper_collector vss rppd w=1u l=17.63u b=0   ; 4.6 kohm, holds the helper VCE near Q1's
xqh1 helper_collector helper_base reference_base vss npn13G2 Nx=3   ; helper, 145 uA
xqh2 helper_collector helper_base reference_base vss npn13G2 Nx=3
xqh3 helper_collector helper_base reference_base vss npn13G2 Nx=3
xqh4 helper_collector helper_base reference_base vss npn13G2 Nx=3
xqh5 helper_collector helper_base reference_base vss npn13G2 Nx=3
xqh6 helper_collector helper_base reference_base vss npn13G2 Nx=3
xqh7 helper_collector helper_base reference_base vss npn13G2 Nx=3
xqh8 helper_collector helper_base reference_base vss npn13G2 Nx=3
xre1r reference_base vss vss rppd w=2.4u l=50.27u b=0   ; 5.5 kohm, 14 R_E1
* The reference base sits VT ln 7 above VBE2, and xminject takes that PTAT part back
* off xre1r, so the helper current follows VBE2 / R_E1 as I1 does at every temperature.
xminject reference_base pbias vdd vdd sg13_hv_pmos w=12u l=4u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u   ; 7.6 uA, VT ln 7 across xre1r
xqr1 reference_collector reference_base reference_emitter vss npn13G2 Nx=1   ; reference
xqr2 reference_collector reference_base reference_emitter vss npn13G2 Nx=1
xqr3 reference_collector reference_base reference_emitter vss npn13G2 Nx=1
xqr4 reference_collector reference_base reference_emitter vss npn13G2 Nx=1
xqr5 reference_collector reference_base reference_emitter vss npn13G2 Nx=1
xqr6 reference_collector reference_base reference_emitter vss npn13G2 Nx=1
xqr7 reference_collector reference_base reference_emitter vss npn13G2 Nx=1
xqr8 reference_collector reference_base reference_emitter vss npn13G2 Nx=1
xroffset reference_emitter vss vss rppd w=1.84u l=23u b=0   ; 3.2 kohm, 133 mV at 40 uA, in the loop bars' length

* CASCODE BASE SINK
* The copies below have 2 um long fingers, which carry 6 % more than the 4 um ones,
* so their widths are trimmed by as much.
xmpcb ncb pbias vdd vdd sg13_hv_pmos w=7.5u l=2u ng=3 as=1.8p ad=1.8p ps=11.44u pd=11.44u   ; 10 uA
xmncb ncb ncb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit finger of the sink
xmicb icb ncb vss vss sg13_hv_nmos w=38u l=2u ng=19 as=7.52p ad=7.52p ps=47.52u pd=47.52u   ; 19 fingers, 200 uA with the drain near 2 V

* BUFFER SINK REFERENCE
xmpbuf nbuf pbias vdd vdd sg13_hv_pmos w=34u l=2u ng=17 as=6.76p ad=6.76p ps=42.76u pd=42.76u   ; 45 uA
xmnbuf nbuf nbuf vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; one of the buffer's 50 fingers

* DETECTOR SINK REFERENCE
* ndet stays grounded unless TEST and EN are both high, which also opens the
* detector base dividers.
xmpdet detector_feed pbias vdd vdd sg13_hv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u   ; 20 uA
xmtest detector_feed test ndet vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; switch
xmndet ndet ndet vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same device as each detector sink
xmtest_p test_off test vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; NAND of TEST and EN
xmenable_p test_off en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtest_n test_off test test_mid vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmenable_n test_mid en vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdischarge ndet test_off vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds ndet low

.ends bias
