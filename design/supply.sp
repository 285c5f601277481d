.subckt supply vdd vdd_rf e2

* RF SUPPLY
* The load and the core draw from vdd_rf, which is decoupled to the pair's return e2, so
* Q2's signal current closes on chip instead of through the VDD and VSS pins. The choke
* isolates vdd_rf from the VDD pin, whose inductance would otherwise resonate with the
* decoupling near 1.5 GHz. Its 10 ohm drops about 80 mV and damps that resonance.
xchoke vdd vdd_rf coil l=3n               ; 3 nH, 100 ohm at 5.5 GHz against the decoupling's 1
xcdec1 vdd_rf e2 cap_cmim w=50u l=50u     ; eight of 3.8 pF, about 1 ohm at 5.5 GHz
xcdec2 vdd_rf e2 cap_cmim w=50u l=50u
xcdec3 vdd_rf e2 cap_cmim w=50u l=50u
xcdec4 vdd_rf e2 cap_cmim w=50u l=50u
xcdec5 vdd_rf e2 cap_cmim w=50u l=50u
xcdec6 vdd_rf e2 cap_cmim w=50u l=50u
xcdec7 vdd_rf e2 cap_cmim w=50u l=50u
xcdec8 vdd_rf e2 cap_cmim w=50u l=50u

.ends supply
