.subckt test_path tone rfin det_a test vss

* TONE TERMINATION
xrterm tone vss vss rppd w=10u l=1.65u   ; 50 ohm

* INJECTION
* RFIN sits about 35 dB below TONE, so RFOUT stays near 15 mV peak at typical gain.
* At 45 mV the amplifier's second harmonic (about -10 dBc at the load) moves detector
* B's reading by up to 2.5 dB over the corners, while near 15 mV the detector reads power.
* The switch sits on the RFIN side with its shared drain there, so RFIN sees only
* about 4 fF when it is open. Its on-resistance moves from 195 to 425 ohm over the
* corners, which the DC reading of the injection takes out.
xratt tone inj vss rppd w=2u l=8.4u      ; 1.12 kohm
xmsw rfin test inj vss sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u   ; 290 ohm on at tt

* DETECTOR A DIVIDER
* Eight equal 200 ohm units set the ratio to 1/8 at every corner.
xrdiv1 tone div1 vss rppd w=4u l=2.82u   ; wide against mismatch
xrdiv2 div1 div2 vss rppd w=4u l=2.82u
xrdiv3 div2 div3 vss rppd w=4u l=2.82u
xrdiv4 div3 div4 vss rppd w=4u l=2.82u
xrdiv5 div4 div5 vss rppd w=4u l=2.82u
xrdiv6 div5 div6 vss rppd w=4u l=2.82u
xrdiv7 div6 det_a vss rppd w=4u l=2.82u
xrdiv8 det_a vss vss rppd w=4u l=2.82u

* WIRE LOADS
* Estimates, to be replaced by extraction. The det_a route runs into the core.
cw_inj inj vss 5f
cw_det_a det_a vss 20f

.ends test_path
