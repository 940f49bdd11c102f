Isolation: Y of the clamping cells with EN low, after the supplies ramp up

* SUPPLIES
* Both supplies ramp from 0 V together, and Y is read long after they settle.
Vvdd vdd 0 pwl(0 0 10n 0 110n {vdd})
Vvddh vddh 0 pwl(0 0 10n 0 110n {vddh})
Vvdd_off vdd_off 0 0

* US_ISOLO_X1
* A high is tied to VDD, so it rises with the supply.
Xisolo_a0 0 0 y_isolo_a0 vdd 0 us_isolo_x1
Xisolo_a1 vdd 0 y_isolo_a1 vdd 0 us_isolo_x1

* US_LSUPEN_X1
* The last two cases keep VDD at 0 V while VDDH is up, and A high still rises to the corner's vdd.
Xlsupen_a0 0 0 y_lsupen_a0 vdd vddh 0 us_lsupen_x1
Xlsupen_a1 vdd 0 y_lsupen_a1 vdd vddh 0 us_lsupen_x1
Xlsupen_a0_vdd_off 0 0 y_lsupen_a0_vdd_off vdd_off vddh 0 us_lsupen_x1
Xlsupen_a1_vdd_off vdd 0 y_lsupen_a1_vdd_off vdd_off vddh 0 us_lsupen_x1

.tran 1n 1u
.meas tran isolo_a0_y_v find v(y_isolo_a0) at=900n
.meas tran isolo_a1_y_v find v(y_isolo_a1) at=900n
.meas tran lsupen_a0_y_v find v(y_lsupen_a0) at=900n
.meas tran lsupen_a1_y_v find v(y_lsupen_a1) at=900n
.meas tran lsupen_a0_vdd_off_y_v find v(y_lsupen_a0_vdd_off) at=900n
.meas tran lsupen_a1_vdd_off_y_v find v(y_lsupen_a1_vdd_off) at=900n

.end
