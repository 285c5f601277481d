.subckt detector rf vdet ndet vdd vss

* BASE BIAS
* Five equal rppd units set the base at 0.8 VDD by ratio alone, so the follower's
* VCE is 0.2 VDD plus VBE, 1.33 V at 2.75 V and -40 C. The switch at the foot takes
* its gate from ndet, which the bias block grounds unless TEST and EN are both high,
* so the divider draws nothing in normal mode and in standby.
xrtop vdd b vss rppd w=0.5u l=39u        ; 20 kohm unit
xrbot1 b bot1 vss rppd w=0.5u l=39u
xrbot2 bot1 bot2 vss rppd w=0.5u l=39u
xrbot3 bot2 bot3 vss rppd w=0.5u l=39u
xrbot4 bot3 foot vss rppd w=0.5u l=39u
xmfoot foot ndet vss vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; about 0.4 kohm on, 0.5 % of the lower leg

* RF COUPLING
xcin rf b cap_cmim w=18u l=18u           ; 0.49 pF, about 8 times the base capacitance

* FOLLOWER
* Eight unit devices average the 10 % area sigma of each instance.
xq1 vdd b e vss npn13G2 Nx=1
xq2 vdd b e vss npn13G2 Nx=1
xq3 vdd b e vss npn13G2 Nx=1
xq4 vdd b e vss npn13G2 Nx=1
xq5 vdd b e vss npn13G2 Nx=1
xq6 vdd b e vss npn13G2 Nx=1
xq7 vdd b e vss npn13G2 Nx=1
xq8 vdd b e vss npn13G2 Nx=1

* HOLD AND SINK
* The hold capacitor's impedance must stay far below the 1.3 kohm of the emitter at
* 20 uA, because any emitter ripple takes amplitude off the junction and bends the law.
xchold e vss cap_cmim w=36u l=36u        ; 1.9 pF, 15 ohm at 5.5 GHz
xmsink e ndet vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; copy of the ndet diode, 20 uA

* OUTPUT FILTER
xrout e vdet vss rppd w=0.5u l=4u        ; 2.2 kohm
xcout vdet vss cap_cmim w=20u l=20u      ; 0.6 pF, 1.3 ns with the resistor

.ends detector
