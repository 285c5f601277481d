.subckt buffer col rfout nbuf vdd vss

* FOLLOWER
* The series base resistor cancels the follower's negative input resistance
* at the load node.
xrb4 col b4 vss rsil w=2u l=2u b=0        ; 10 ohm
xq4_1 vdd b4 e4 vss npn13G2 Nx=4          ; four units share 2 mA
xq4_2 vdd b4 e4 vss npn13G2 Nx=4
xq4_3 vdd b4 e4 vss npn13G2 Nx=4
xq4_4 vdd b4 e4 vss npn13G2 Nx=4

* SINK
* The emitter sits near VDD - 0.85 V, up to 1.9 V at 2.75 V, so the sink is a
* thick-oxide device. Forty-three 5 um fingers copy the two of the bias block's diode.
xmsink e4 nbuf vss vss sg13_hv_nmos w=215u l=1u ng=43 as=40.85p ad=36.55p ps=255.9u pd=230.1u   ; 2 mA

* OUTPUT
* The series resistor brings the follower's low output impedance near 50 ohm, so
* S22 is about -10 dB or better instead of -5 dB, at a cost of about 3 dB of gain.
* It is an rppd because an rsil here, 19 ohm at ff_cold and 38 ohm at ss_hot, widened
* the gain's spread over the corners by about 1 dB.
xrout e4 out vss rppd w=10u l=0.81u b=0   ; 28 ohm
xco out rfout cap_cmim w=36.5u l=36.5u    ; 2 pF

* WIRE LOADS
* Estimates, to be replaced by extraction.
cw_b4 b4 vss 10f
cw_e4 e4 vss 20f

.ends buffer
