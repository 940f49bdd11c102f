us_lsup_x1 with VDDH up and VDD held at 0 V
.include "{{header}}"
.include "{{netlist}}"

Vvdd vdd 0 0
Vvddh vddh 0 pwl(0 0 10n 3.3)
X1 0 y vdd vddh 0 us_lsup_x1
Cy y 0 10f

.control
set num_threads=1
tran 0.1n 1u
meas tran y_v find v(y) at=0.99u
meas tran x_v find v(x1.x) at=0.99u
quit
.endc
.end
