* testmode_tone_off: tester procedure with the tone absent, which must reject the part
.include testmode.sp
.param tone_emf=0
