[grid]
slews = [0.0186, 0.0966]
loads = [0.001, 0.0234]

[voltages]
VDD = "vdd"
VDDH = "vddh"
VSS = 0

[cell.us_test]
supplies = {VDD = "primary_power", VDDH = "primary_power", VSS = "primary_ground"}

[cell.us_test.pins]
A = {direction = "input", power = "VDD", ground = "VSS", level = "VDD"}
EN = {direction = "input", power = "VDD", ground = "VSS", level = "VDD"}
Y = {direction = "output", power = "VDD", ground = "VSS", level = "VDD", function = "A & EN"}

[cell.us_order]
supplies = {VDD = "primary_power", VSS = "primary_ground"}

[cell.us_order.pins]
A = {direction = "input", power = "VDD", ground = "VSS", level = "VDD"}
Y = {direction = "output", power = "VDD", ground = "VSS", level = "VDD", function = "A"}

[cell.us_garbled]
supplies = {VDD = "primary_power", VSS = "primary_ground"}

[cell.us_garbled.pins]
A = {direction = "input", power = "VDD", ground = "VSS", level = "VDD"}
EN = {direction = "input", power = "VDD", ground = "VSS", level = "VDD"}
Y = {direction = "output", power = "VDD", ground = "VSS", level = "VDD", function = "A & EN"}

[cell.us_noends]
supplies = {VDD = "primary_power", VSS = "primary_ground"}

[cell.us_noends.pins]
A = {direction = "input", power = "VDD", ground = "VSS", level = "VDD"}
Y = {direction = "output", power = "VDD", ground = "VSS", level = "VDD", function = "A"}

# EN is on the .subckt line but not here
[cell.us_undeclared]
supplies = {VDD = "primary_power", VSS = "primary_ground"}

[cell.us_undeclared.pins]
A = {direction = "input", power = "VDD", ground = "VSS", level = "VDD"}
Y = {direction = "output", power = "VDD", ground = "VSS", level = "VDD", function = "A"}

# EN is here but not on the .subckt line
[cell.us_extra]
supplies = {VDD = "primary_power", VSS = "primary_ground"}

[cell.us_extra.pins]
A = {direction = "input", power = "VDD", ground = "VSS", level = "VDD"}
EN = {direction = "input", power = "VDD", ground = "VSS", level = "VDD"}
Y = {direction = "output", power = "VDD", ground = "VSS", level = "VDD", function = "A & EN"}

# VDDH is here but not on the .subckt line
[cell.us_extrasupply]
supplies = {VDD = "primary_power", VDDH = "primary_power", VSS = "primary_ground"}

[cell.us_extrasupply.pins]
A = {direction = "input", power = "VDD", ground = "VSS", level = "VDD"}
Y = {direction = "output", power = "VDDH", ground = "VSS", level = "VDDH", function = "A"}

# VDD is both a supply and a pin
[cell.us_both]
supplies = {VDD = "primary_power", VSS = "primary_ground"}

[cell.us_both.pins]
A = {direction = "input", power = "VDD", ground = "VSS", level = "VDD"}
Y = {direction = "output", power = "VDD", ground = "VSS", level = "VDD", function = "A"}
VDD = {direction = "input", power = "VDD", ground = "VSS", level = "VDD"}
