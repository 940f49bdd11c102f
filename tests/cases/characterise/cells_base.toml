[grid]
slews = [0.1, 0.2]
loads = [0.01, 0.02]

[voltages]
VDD = "vdd"
VDDH = "vddh"
VSS = 0

[cell.us_and]
supplies = {VDD = "primary_power", VSS = "primary_ground"}

[cell.us_and.pins]
A = {direction = "input", power = "VDD", ground = "VSS", level = "VDD"}
B = {direction = "input", power = "VDD", ground = "VSS", level = "VDDH"}
Y = {direction = "output", power = "VDD", ground = "VSS", level = "VDD", function = "A & B"}

[[cell.us_and.arcs]]
related = "A"
pin = "Y"
sides = [{B = 1}]
