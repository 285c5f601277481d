* core_dc: lna_core alone at DC, every coil shorted, EN high and TEST low
.include design/lna_core.sp

vdd vdd 0 pwl(0 0 100n {vdd})
ven en_drive 0 pwl(0 0 100n {vdd})
ren en_drive en 1k
vtest test 0 0

* Lg, Lt and Ld shorted and e2 grounded, so the cascode collector current is Q2's.
vcollector vdd col 0
rdet_a det_a 0 50
rdet_b det_b 0 50
xcore b1 e1 e1 0 b1 col det_a det_b vdet_in vdet_out nbuf en test vdd vdd 0 lna_core

* The current is the mean over the last 0.5 us of a 5 us record, since the core
* is self-biased and an operating point can settle on the wrong state.
.control
tran 2n 5u 0 10n
meas tran icollector avg i(vcollector) from=4.5u to=5u
let pair_ma = icollector * 1e3
echo "pair_ma = $&pair_ma"
.endc
.end
