.subckt route a b vss l=0.1n r=0.4 c=50f
* A wire outside the core, its capacitance at the core's end a
croute a vss {c}
lroute a mid {l}
rroute mid b {r}
.ends route
