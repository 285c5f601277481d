* PIN MODEL
* The macro's supply and ground pins as the package and board present them: each is a
* series L and R to the bench's ideal source, and every other pin of the macro is driven
* from the bench's ground (node 0). A bench powers the macro through vdd_source, connects
* it to vdd and vss, and sets pin_scale: 1 for the nominal pins, 0 for ideal ones.
.param l_vss={pin_scale*0.1n} r_vss={pin_scale*0.1} l_vdd={pin_scale*0.5n} r_vdd={pin_scale*0.2}
lvss vss vss_bump {l_vss}
rvss vss_bump 0 {r_vss}
lvdd vdd_source vdd_bump {l_vdd}
rvdd vdd_bump vdd {r_vdd}
