.subckt load col load vdd vss

* ROUTE FROM THE CORE
* 100 um of TopMetal2 from the cascode collector to the load and buffer, outside extraction
xroute_col col load vss route l=0.1n r=0.37 c=50f

* DAMPED LOAD
* Rd is an rsil, whose rise with temperature and at the slow corner offsets part of the
* pair's loss of current gain there. It damps the load to a loaded Q near 1.
xld vdd load coil l=1.6n
xrd vdd load vss rsil w=4u l=22.32u b=0   ; 40 ohm, sets S21 near 17.5 dB
xcload load vss cap_cmim w=9u l=9u        ; 0.12 pF, with Ld puts the load's peak near 7 GHz

.ends load
