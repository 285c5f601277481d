.subckt cascode col c2 icb e2 vdd vss

* BASE BIAS
* The bias block sinks a PTAT 200 uA through R_cb, so the base sits about 0.55 V
* under VDD and the cascode VCE stays near 1.35 V at 2.75 V and 85 C.
xrcb vdd icb vss rppd w=1u l=10.35u b=0   ; 2.75 kohm
xrdec icb vcb_dec vss rsil w=4u l=2u b=0  ; 5 ohm, damps the decoupling
xcdec vcb_dec e2 cap_cmim w=45u l=45u     ; 3 pF to the pair's return

* CASCODE
xq3_1 col icb c2 vss npn13G2 Nx=5         ; same size as Q2
xq3_2 col icb c2 vss npn13G2 Nx=5
xq3_3 col icb c2 vss npn13G2 Nx=5
xq3_4 col icb c2 vss npn13G2 Nx=5
xq3_5 col icb c2 vss npn13G2 Nx=5
xq3_6 col icb c2 vss npn13G2 Nx=5
xq3_7 col icb c2 vss npn13G2 Nx=5
xq3_8 col icb c2 vss npn13G2 Nx=5

.ends cascode
