.subckt darlington b1 e1 b2x e2 c2 vdd vss

* Q1 FOLLOWER
* Q1's own base-emitter capacitance, about 0.2 pF at 2 mA, sets Lg near 4 nH. A
* capacitor across it would lower Lg, but it lowers Q1's current gain as well, and at
* ss_hot that costs more noise than the loss of the larger coil saves. The large emitter
* area keeps the base resistance noise low. The collector has its own decoupled node,
* since VDD less two VBE would exceed the npn13G2 breakdown.
xq1_1 vc1 b1 e1 vss npn13G2 Nx=6         ; eight units share 2 mA
xq1_2 vc1 b1 e1 vss npn13G2 Nx=6
xq1_3 vc1 b1 e1 vss npn13G2 Nx=6
xq1_4 vc1 b1 e1 vss npn13G2 Nx=6
xq1_5 vc1 b1 e1 vss npn13G2 Nx=6
xq1_6 vc1 b1 e1 vss npn13G2 Nx=6
xq1_7 vc1 b1 e1 vss npn13G2 Nx=6
xq1_8 vc1 b1 e1 vss npn13G2 Nx=6
xre1 e1 vss vss rppd w=2.4u l=3.34u b=0  ; 390 ohm, 2 mA from VBE2, enough for Q1's noise at ss_hot
xrc1 vdd vc1 vss rppd w=2u l=2.28u b=0   ; 330 ohm, holds Q1's VCE near 1 V
xcvc1 vc1 e2 cap_cmim w=45u l=45u        ; 3 pF to the pair's own return, 10 ohm at 5.5 GHz

* Q2 GAIN DEVICE
* The capacitor across the base-emitter sets the resonance of the Lt branch. More of it
* costs gain and noise at the slow corners, less of it moves S11 at the fast corners.
xrb2 b2x b2 vss rsil w=10u l=0.5u b=0    ; under 1 ohm, keeps Q2's base noise low
xcx2 b2 e2 cap_cmim w=15.5u l=15.5u      ; 0.36 pF
xq2_1 c2 b2 e2 vss npn13G2 Nx=5          ; eight units share 4 mA
xq2_2 c2 b2 e2 vss npn13G2 Nx=5
xq2_3 c2 b2 e2 vss npn13G2 Nx=5
xq2_4 c2 b2 e2 vss npn13G2 Nx=5
xq2_5 c2 b2 e2 vss npn13G2 Nx=5
xq2_6 c2 b2 e2 vss npn13G2 Nx=5
xq2_7 c2 b2 e2 vss npn13G2 Nx=5
xq2_8 c2 b2 e2 vss npn13G2 Nx=5

.ends darlington
