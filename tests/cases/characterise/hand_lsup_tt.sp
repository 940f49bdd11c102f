* us_lsup_x1 by hand at tt: slew 0.3294 ns (20% to 80%), load 64.8 fF

* MODELS
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.temp 25
.include us_lsup_x1.spice

* SUPPLIES
vdd vdd 0 1.2
vddh vddh 0 3.3
vss vss 0 0

* STIMULUS AND LOAD
* A ramp of 0.549 ns from rail to rail has 0.3294 ns from 20% to 80%.
va a 0 pulse(0 1.2 1n 0.549n 0.549n 12n 30n)
xcell a y vdd vddh vss us_lsup_x1
cy y 0 64.8f

.tran 1p 28n

* DELAYS, 50% OF EACH PIN'S OWN SWING
.meas tran cell_rise trig v(a) val=0.6 rise=1 targ v(y) val=1.65 rise=1
.meas tran cell_fall trig v(a) val=0.6 fall=1 targ v(y) val=1.65 fall=1
.end
