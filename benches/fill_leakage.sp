Filler leakage: VDD current of us_fill_dh at rest

Vvdd vdd 0 {vdd}
Vvss vss 0 0
X1 vdd vss us_fill_dh

.control
op
let vdd_leakage_pw = abs(i(vvdd)) * v(vdd) * 1e12
print vdd_leakage_pw
.endc

.end
