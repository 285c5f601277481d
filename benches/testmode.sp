* testmode: tester procedure on the whole LNA, tone on
.include design/lna.sp

* TESTER SETTINGS
* The tone is -16 dBm available from 50 ohm, 0.1 V peak open circuit, into the
* unterminated TONE pin, which it drives to about 94 mV peak. The DC level is only
* 0.05 V open circuit, because the switch's resistance grows with its own drop, so a
* larger level would read the injection lower than the tone sees it.
.param tone_emf=0.1 dc_emf=0.05
.param t_tone=80n t_dc=160n t_stop=200n t_read=20n
.csparam t_tone={t_tone} t_dc={t_dc} t_stop={t_stop} t_read={t_read} test_high={vdd}

* SUPPLY AND PINS
vvdd vdd_source 0 {vdd}
.param pin_scale=1
.include benches/pins.sp
ven en_drive 0 {vdd}
ren en_drive en 1k
* TEST is low for the S-parameters and raised before the transient.
vtest test_drive 0 dc 0
rtest test_drive test 1k

* RF PORTS
* The port sources hold 50 ohm in the transient too, as the tester's terminations.
vrfin rfin 0 dc 0 ac 1 portnum 1 z0 50
vrfout rfout 0 dc 0 ac 0 portnum 2 z0 50

* TONE SOURCE
* The DC reading comes last, because removing a DC level from TONE disturbs detector A
* for about 100 ns. The tone stops as the DC level is applied.
vtone_dc tone_level 0 dc 0 pwl(0 0 {t_dc} 0 {t_dc+1n} {dc_emf})
* The tone starts and stops at zero crossings, 440 whole periods apart.
btone tone_emf tone_level v = {tone_emf} * sin(2 * pi * 5.5g * (time - {t_tone})) * (time >= {t_tone}) * (time < {t_dc})
rtone tone_emf tone 50

* DIE TEMPERATURE
bdie die 0 v=temper

xlna rfin rfout tone vdet_in vdet_out en test vdd vss lna

* One mismatch sample at 85 C found no operating point with TEST low, as gmin and
* source stepping both ended in NaN in the self-heating nodes. A 1 Tohm shunt on every
* node lets it converge and adds at most a few pA to any node.
.option rshunt=1e12

.control
sp lin 1 5.5g 5.5g
let s21_5g5_db = db(s_2_1)
* print keeps seven digits, a microvolt on the detector outputs, where echo keeps six.
print s21_5g5_db > readings.txt

* The step is held to 10 ps, 18 points a period, because a 40 ps step
* lowers the rectified level by about 7 %.
alter vtest dc = $&test_high
save tone rfin vdet_in vdet_out die
tran 10p $&t_stop 0 10p
let base_from = t_tone - t_read
let tone_from = t_dc - t_read
let dc_from = t_stop - t_read
meas tran det_in_base_v avg v(vdet_in) from=$&base_from to=$&t_tone
meas tran det_out_base_v avg v(vdet_out) from=$&base_from to=$&t_tone
meas tran det_in_tone_v avg v(vdet_in) from=$&tone_from to=$&t_dc
meas tran det_out_tone_v avg v(vdet_out) from=$&tone_from to=$&t_dc
meas tran tone_dc_v avg v(tone) from=$&dc_from to=$&t_stop
meas tran rfin_dc_v avg v(rfin) from=$&dc_from to=$&t_stop
meas tran temp_c avg v(die) from=$&tone_from to=$&t_dc

print tone_dc_v rfin_dc_v >> readings.txt
print det_in_base_v det_out_base_v det_in_tone_v det_out_tone_v >> readings.txt
print temp_c >> readings.txt
.endc
.end
