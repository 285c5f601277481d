.subckt coil a b l=1n
* series R for Q = 10 at 5.5 GHz, 2 pi 5.5 GHz / 10 = 3.4558e9 ohm per henry
l1 a mid {l}
r1 mid b {3.4558e9*l}
.ends coil
