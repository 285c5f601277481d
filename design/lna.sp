.include coil.sp
.include lna_core.sp
.include buffer.sp
.include test_path.sp

.subckt lna rfin rfout tone vdet_in vdet_out en test vdd vss

* INPUT NETWORK
* The shunt resistor at RFIN holds the input resistance positive below the band,
* where the Lt branch turns capacitive and Q1's current gain makes it negative.
xrin rfin vss vss rppd w=1u l=3.34u b=0   ; 910 ohm
xcb rfin a cap_cmim w=31.2u l=31.2u       ; 1.46 pF, with Lg tunes the input
xlg a b1 coil l=4.9n                      ; cancels Q1's input capacitance
xlt e1 b2x coil l=1.0n                    ; excess over Q2's resonance gives the 50 ohm
xle e2 vss coil l=0.1n                    ; Q2 degeneration

* LOAD
* Rd damps the load, so S21 falls by only about 1.2 dB from 5.15 to 5.85 GHz.
xld vdd col coil l=1.26n
xrd vdd col vss rppd w=2u l=2.22u b=0     ; 310 ohm, sets the gain near 19 dB

xcore b1 e1 b2x e2 a col det_a rfout vdet_in vdet_out nbuf en test vdd vss lna_core
xbuffer col rfout nbuf vdd vss buffer
xtest tone rfin det_a test vss test_path

.ends lna
