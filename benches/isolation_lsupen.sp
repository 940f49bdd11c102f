* US_LSUPEN_X1
* Included by isolation.sp once the cell is in the library. EN is held low in each case. The
* last two cases keep VDD at 0 V while VDDH is up, and A high still rises to the corner's vdd.
Vvdd_off vdd_off 0 0
Xlsupen_a0 0 0 y_lsupen_a0 vdd vddh 0 us_lsupen_x1
Xlsupen_a1 vdd 0 y_lsupen_a1 vdd vddh 0 us_lsupen_x1
Xlsupen_a0_vdd_off 0 0 y_lsupen_a0_vdd_off vdd_off vddh 0 us_lsupen_x1
Xlsupen_a1_vdd_off vdd 0 y_lsupen_a1_vdd_off vdd_off vddh 0 us_lsupen_x1

.meas tran lsupen_a0_y_v find v(y_lsupen_a0) at=900n
.meas tran lsupen_a1_y_v find v(y_lsupen_a1) at=900n
.meas tran lsupen_a0_vdd_off_y_v find v(y_lsupen_a0_vdd_off) at=900n
.meas tran lsupen_a1_vdd_off_y_v find v(y_lsupen_a1_vdd_off) at=900n
