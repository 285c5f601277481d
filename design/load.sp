.subckt load col load vdd vss

* ROUTE FROM THE CORE
* 100 um of TopMetal2 from the cascode collector to the load and buffer, outside extraction
xroute_col col load vss route l=0.1n r=0.37 c=50f

* DAMPED LOAD
* Rd is an rsil, whose rise with temperature and at the slow corner offsets part of the
* pair's loss of current gain there. The load peaks above the band with a loaded Q near
* 1.5, so its rise offsets part of the input stage's fall across the band.
xld vdd load coil l=1.3n                  ; with Cload and the wiring, a peak near 7.5 GHz
xrd vdd load vss rsil w=4u l=56u b=0      ; 100 ohm
xcload load vss cap_cmim w=9u l=9u        ; 0.12 pF

.ends load
