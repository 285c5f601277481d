.subckt supply vdd vdd_rf vdd_det e2 vss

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

* DETECTOR SUPPLY
* Detector B's input capacitor hangs on RFOUT, so its junctions tie RFOUT to vdd_det.
* Tied straight to the VDD pin, whose 0.5 nH the follower's collector current also
* crosses, that path closed a loop near 17 GHz (K -0.23 at typical, extracted core).
* The resistor keeps the pin's swing off vdd_det and the capacitor holds vdd_det to
* VSS; both detectors share them, so the drop is common to the two readings.
xrdet vdd vdd_det vss rsil w=1u l=27u     ; about 200 ohm, 18 mV at the 90 uA the detectors draw in test mode
xcdet vdd_det vss cap_cmim w=36u l=36u    ; 1.9 pF, 15 ohm at 5.5 GHz; with the resistor 0.4 ns

.ends supply
