[grid]
slews = [0.0186, 0.0966]
loads = [0.001, 0.0234]

[voltages]
VDD = "vdd"
VSS = 0

[cell.us_test]
supplies = {VDD = "primary_power", VSS = "primary_ground"}

[cell.us_test.pins]
P = {direction = "inout", power = "VDD", ground = "VSS", level = "VDD"}
