* rivertune with its drivers and loads
* Codes and en come through 1 kohm, Vtune through the loop filter's 10 kohm, and outp
* drives 50 ohm. The dummy output is terminated inside the macro.
.param band=0 bank=2 biascode=4 vt=0.35 enstart=1 ten=20p drive=0 tune_ohm=10k
.param toff=2 ton=3 toff2=4 ton2=5

* start-up current, the tank's thermal noise in each band (tank bench, typical)
.param kick={5.8u + band*4.8u}

* ring-up of a steady-state run (ring=1): 11 ps of 4 mA in the low band and 3 mA in the high band put
* 44 and 33 fC on the tank, 60 to 75% of a settled tank's rms swing in runs at slow_hot, so the
* amplitude settles within a nanosecond instead of first growing from the noise; 0 for an en step
.param ring=0

* supply
vsupply vcc 0 {vdd}

* enable, with 50 ps edges: up at ten when it starts low, then down at toff and up at ton, down at
* toff2 and up at ton2 for a restart (all beyond the run unless set)
ven endrive 0 pwl(0 {enstart*vdd} {ten} {enstart*vdd} {ten+50p} {vdd} {toff} {vdd} {toff+50p} 0 {ton} 0 {ton+50p} {vdd}
+ {toff2} {vdd} {toff2+50p} 0 {ton2} 0 {ton2+50p} {vdd})
ren endrive en 1k

* static codes
vband banddrive 0 {band*vdd}
rband banddrive band 1k
vbank0 bank0drive 0 {(bank-2*floor(bank/2))*vdd}
rbank0 bank0drive bank0 1k
vbank1 bank1drive 0 {(floor(bank/2)-2*floor(bank/4))*vdd}
rbank1 bank1drive bank1 1k
vbank2 bank2drive 0 {floor(bank/4)*vdd}
rbank2 bank2drive bank2 1k
vbias0 bias0drive 0 {(biascode-2*floor(biascode/2))*vdd}
rbias0 bias0drive bias0 1k
vbias1 bias1drive 0 {(floor(biascode/2)-2*floor(biascode/4))*vdd}
rbias1 bias1drive bias1 1k
vbias2 bias2drive 0 {floor(biascode/4)*vdd}
rbias2 bias2drive bias2 1k

* tuning voltage through the loop filter, or through the tester's 100 ohm
vtunedrive tunedrive 0 {vt}
rtune tunedrive vtune {tune_ohm}

* macro and load
xdut vcc 0 en band bank0 bank1 bank2 bias0 bias1 bias2 vtune outp rivertune kick={kick} drive={drive} ring={ring*(4m - band*1m)}
rload outp 0 50
