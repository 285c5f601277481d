* detector_law: rise of one detector against drive amplitude at 5.5 GHz
.include design/detector.sp

.param t_tone=20n t_read=100n t_stop=120n
.csparam t_read={t_read} t_stop={t_stop}

vvdd vdd 0 {vdd}

* SINK BIAS
* The bench stands in for the bias block's ndet diode with its own copy fed from 20 uA.
iref vdd ndet 20u
xmdiode ndet ndet 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DRIVES
* Each detector sees a 50 ohm source terminated in 50 ohm, 25 ohm as at RFOUT, so the
* amplitude at its input is half the EMF.
vs0 s0 0 0
rs0 s0 rf0 50
rt0 rf0 0 50
xdet0 rf0 out0 ndet vdd 0 detector

vs1 s1 0 dc 0 sin(0 10m 5.5g {t_tone})
rs1 s1 rf1 50
rt1 rf1 0 50
xdet1 rf1 out1 ndet vdd 0 detector

vs2 s2 0 dc 0 sin(0 20m 5.5g {t_tone})
rs2 s2 rf2 50
rt2 rf2 0 50
xdet2 rf2 out2 ndet vdd 0 detector

vs3 s3 0 dc 0 sin(0 40m 5.5g {t_tone})
rs3 s3 rf3 50
rt3 rf3 0 50
xdet3 rf3 out3 ndet vdd 0 detector

vs4 s4 0 dc 0 sin(0 60m 5.5g {t_tone})
rs4 s4 rf4 50
rt4 rf4 0 50
xdet4 rf4 out4 ndet vdd 0 detector

vs5 s5 0 dc 0 sin(0 90m 5.5g {t_tone})
rs5 s5 rf5 50
rt5 rf5 0 50
xdet5 rf5 out5 ndet vdd 0 detector

vs6 s6 0 dc 0 sin(0 120m 5.5g {t_tone})
rs6 s6 rf6 50
rt6 rf6 0 50
xdet6 rf6 out6 ndet vdd 0 detector

vs7 s7 0 dc 0 sin(0 200m 5.5g {t_tone})
rs7 s7 rf7 50
rt7 rf7 0 50
xdet7 rf7 out7 ndet vdd 0 detector

bdie die 0 v=temper

.control
save out0 out1 out2 out3 out4 out5 out6 out7 die
tran 10p $&t_stop 0 10p
meas tran base avg v(out0) from=$&t_read to=$&t_stop
meas tran level1 avg v(out1) from=$&t_read to=$&t_stop
meas tran level2 avg v(out2) from=$&t_read to=$&t_stop
meas tran level3 avg v(out3) from=$&t_read to=$&t_stop
meas tran level4 avg v(out4) from=$&t_read to=$&t_stop
meas tran level5 avg v(out5) from=$&t_read to=$&t_stop
meas tran level6 avg v(out6) from=$&t_read to=$&t_stop
meas tran level7 avg v(out7) from=$&t_read to=$&t_stop
meas tran die_temp avg v(die) from=$&t_read to=$&t_stop

* The law is written against the amplitude at the input, half the EMF.
echo "temp_c $&die_temp" > law.txt
let rise1 = level1 - base
echo "rise 0.005 $&rise1" >> law.txt
let rise2 = level2 - base
echo "rise 0.010 $&rise2" >> law.txt
let rise3 = level3 - base
echo "rise 0.020 $&rise3" >> law.txt
let rise4 = level4 - base
echo "rise 0.030 $&rise4" >> law.txt
let rise5 = level5 - base
echo "rise 0.045 $&rise5" >> law.txt
let rise6 = level6 - base
echo "rise 0.060 $&rise6" >> law.txt
let rise7 = level7 - base
echo "rise 0.100 $&rise7" >> law.txt
.endc
.end
