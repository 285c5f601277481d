* Written by layout/lna_core.py --straps from the straps it draws; do not edit.
* Series L and R of each on-core strap from its RF port to the farthest unit.
.param l_strap_b1=48.5p r_strap_b1=1.022   ; Metal2, Metal3 and Metal4, 2.000 um wide, 59.55 um long
.param l_strap_e1=46.4p r_strap_e1=1.405   ; Metal3, 4.585 um wide, 62.55 um long
.param l_strap_b2x=48.5p r_strap_b2x=1.022   ; Metal2, Metal3 and Metal4, 2.000 um wide, 59.55 um long
.param l_strap_e2=47.8p r_strap_e2=0.894   ; Metal3 and Metal4, 3.605 um wide, 62.55 um long
.param l_strap_col=49.0p r_strap_col=1.008   ; Metal3 and Metal4, 3.195 um wide, 62.55 um long
