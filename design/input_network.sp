.subckt input_network rfin b1 e1 b2x e2 feed vss

* ROUTES OUTSIDE THE CORE
* Extraction does not reach these. Each is about 1 nH and 0.5 fF per um, with 3.7 ohm per
* mm of TopMetal2 3 um wide, from the port places of the core's floorplan to the coils
* that face its bottom edge. The e2 route is Q2's whole degeneration, so its length
* moves Q2's current gain and the input most.
.param l_b1=0.1n r_b1=0.37 c_b1=50f       ; 100 um from Lg to Q1's base
.param l_feed=0.1n r_feed=0.37 c_feed=50f ; 100 um from the bias feed to the Lg side of Cb
.param l_e1=0.05n r_e1=0.19 c_e1=25f      ; 50 um from Q1's emitter to Lt
.param l_b2x=0.05n r_b2x=0.19 c_b2x=25f   ; 50 um from Lt to Q2's base
.param l_e2=0.05n r_e2=0.19 c_e2=25f      ; 50 um from Q2's emitter to the ground plane

xroute_b1 b1 lg_end vss route l={l_b1} r={r_b1} c={c_b1}
xroute_feed feed a vss route l={l_feed} r={r_feed} c={c_feed}
xroute_e1 e1 lt_start vss route l={l_e1} r={r_e1} c={c_e1}
xroute_b2x b2x lt_end vss route l={l_b2x} r={r_b2x} c={c_b2x}
xroute_e2 e2 vss vss route l={l_e2} r={r_e2} c={c_e2}

* MATCH AND DAMPING
* The shunt resistor at RFIN holds the input resistance positive below the band, where
* the Lt branch turns capacitive and Q1's current gain makes it negative. The resistor
* in the Lt branch widens the branch's resonance near 4.5 GHz, so S21 falls less across
* the band. Each ohm there adds to Q1's emitter noise, and 6 ohm is where the noise
* figure at ss_hot nears its limit. A 100 ohm RC at Q1's emitter, tried against the dip
* of K near 4 GHz, cost 0.3 dB of noise figure at ss_hot and is not needed with the
* choke.
xrin rfin vss vss rppd w=1u l=8.63u b=0   ; 2.3 kohm
xcb rfin a cap_cmim w=70u l=70u           ; 7.4 pF, a small reactance beside Lg
xlg a lg_end coil l=4.07n                 ; cancels Q1's input capacitance
xlt lt_start lt_series coil l=1.39n       ; excess over Q2's resonance gives the real part
xrlt lt_series lt_end vss rsil w=4u l=3.35u b=0   ; 6 ohm, lowers the Lt branch's Q to flatten the band

.ends input_network
