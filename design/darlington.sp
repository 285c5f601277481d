.subckt darlington b1 e1 b2x e2 c2 vdd vss

* Q1 FOLLOWER
* The capacitor across Q1's base-emitter brings its input near 200 fF, so Lg stays
* below 5 nH. Its collector has its own decoupled node, since VDD less two VBE
* would exceed the npn13G2 breakdown.
xcx1 b1 e1 cap_cmim w=10.6u l=10.6u      ; 170 fF
xq1_1 vc1 b1 e1 vss npn13G2 Nx=2         ; eight units share 1.4 mA
xq1_2 vc1 b1 e1 vss npn13G2 Nx=2
xq1_3 vc1 b1 e1 vss npn13G2 Nx=2
xq1_4 vc1 b1 e1 vss npn13G2 Nx=2
xq1_5 vc1 b1 e1 vss npn13G2 Nx=2
xq1_6 vc1 b1 e1 vss npn13G2 Nx=2
xq1_7 vc1 b1 e1 vss npn13G2 Nx=2
xq1_8 vc1 b1 e1 vss npn13G2 Nx=2
xre1 e1 vss vss rppd w=2u l=4.1u b=0     ; 560 ohm, sets I1 from VBE2
xrc1 vdd vc1 vss rppd w=2u l=3.45u b=0   ; 470 ohm, holds Q1's VCE near 1 V
xcvc1 vc1 vss cap_cmim w=45u l=45u       ; 3 pF, 10 ohm at 5.5 GHz

* Q2 GAIN DEVICE
* The series base resistor and the capacitor across the base-emitter keep Lt near
* 1 nH and damp the pair's internal loop.
xrb2 b2x b2 vss rsil w=10u l=0.5u b=0    ; under 1 ohm, keeps Q2's base noise low
xcx2 b2 e2 cap_cmim w=24.2u l=24.2u      ; 0.88 pF
xq2_1 c2 b2 e2 vss npn13G2 Nx=5          ; eight units share 4 mA
xq2_2 c2 b2 e2 vss npn13G2 Nx=5
xq2_3 c2 b2 e2 vss npn13G2 Nx=5
xq2_4 c2 b2 e2 vss npn13G2 Nx=5
xq2_5 c2 b2 e2 vss npn13G2 Nx=5
xq2_6 c2 b2 e2 vss npn13G2 Nx=5
xq2_7 c2 b2 e2 vss npn13G2 Nx=5
xq2_8 c2 b2 e2 vss npn13G2 Nx=5

.ends darlington
