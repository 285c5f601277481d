* PIN MODEL
* The macro's supply and ground pins as the package and board present them: each is a
* series L and R to the bench's ideal source, and every other pin of the macro is driven
* from the bench's ground (node 0). A bench powers the macro through vdd_source, connects
* it to vdd and vss, and sets pin_scale: 1 for the nominal pins, 0 for ideal ones.
* Ideal pins keep 1 mohm and 1 fH: at zero ngspice sets the resistor to 1e-12 ohm, and
* the testmode transient at tt and -40 C then ran 12 times slower than with this floor.
.param l_vss={max(pin_scale*0.1n, 1f)} r_vss={max(pin_scale*0.1, 1m)}
.param l_vdd={max(pin_scale*0.5n, 1f)} r_vdd={max(pin_scale*0.2, 1m)}
lvss vss vss_bump {l_vss}
rvss vss_bump 0 {r_vss}
lvdd vdd_source vdd_bump {l_vdd}
rvdd vdd_bump vdd {r_vdd}
