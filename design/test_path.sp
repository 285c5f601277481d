.subckt test_path tone rfin det_a test vss

* TONE INPUT
* TONE carries no 50 ohm termination. Its tone current would return through the VSS
* pin, and with the nominal pins (0.1 nH) 2 mA of it raised about 7 mV at 5.5 GHz on
* the amplifier's ground against 1.7 mV of injection at RFIN. The pin sees the divider
* and the attenuator, about 750 ohm, so the tester's 50 ohm source drives it near open
* circuit, and the tone current is about 0.12 mA.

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
