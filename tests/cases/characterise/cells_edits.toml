# Each edit replaces one line of cells_base.toml, and the error must name the key.

[[edit]]
name = "missing_level"
line = 'B = {direction = "input", power = "VDD", ground = "VSS", level = "VDDH"}'
replace = 'B = {direction = "input", power = "VDD", ground = "VSS"}'
says = ["cell.us_and.pins.B.level", "missing"]

[[edit]]
name = "missing_sides"
line = 'sides = [{B = 1}]'
replace = ''
says = ["cell.us_and.arcs[0].sides", "missing"]

[[edit]]
name = "missing_grid"
line = 'loads = [0.01, 0.02]'
replace = ''
says = ["grid.loads", "missing"]

[[edit]]
name = "loads_not_rising"
line = 'loads = [0.01, 0.02]'
replace = 'loads = [0.02, 0.01]'
says = ["grid.loads", "not rising"]

[[edit]]
name = "unknown_key"
line = 'pin = "Y"'
replace = '''pin = "Y"
drive = 4'''
says = ["cell.us_and.arcs[0].drive", "unknown key"]

[[edit]]
name = "unknown_power"
line = 'A = {direction = "input", power = "VDD", ground = "VSS", level = "VDD"}'
replace = 'A = {direction = "input", power = "VDDH", ground = "VSS", level = "VDD"}'
says = ["cell.us_and.pins.A.power", "VDDH"]

[[edit]]
name = "unknown_level"
line = 'A = {direction = "input", power = "VDD", ground = "VSS", level = "VDD"}'
replace = 'A = {direction = "input", power = "VDD", ground = "VSS", level = "VCC"}'
says = ["cell.us_and.pins.A.level", "VCC"]

[[edit]]
name = "supply_type"
line = 'supplies = {VDD = "primary_power", VSS = "primary_ground"}'
replace = 'supplies = {VDD = "power", VSS = "primary_ground"}'
says = ["cell.us_and.supplies.VDD", "primary_power"]

[[edit]]
name = "function_of_no_input"
line = 'Y = {direction = "output", power = "VDD", ground = "VSS", level = "VDD", function = "A & B"}'
replace = 'Y = {direction = "output", power = "VDD", ground = "VSS", level = "VDD", function = "A & C"}'
says = ["cell.us_and.pins.Y.function", "C"]

[[edit]]
name = "garbled_function"
line = 'Y = {direction = "output", power = "VDD", ground = "VSS", level = "VDD", function = "A & B"}'
replace = 'Y = {direction = "output", power = "VDD", ground = "VSS", level = "VDD", function = "A & & B"}'
says = ["cell.us_and.pins.Y.function", "operand"]

[[edit]]
name = "side_that_blocks"
line = 'sides = [{B = 1}]'
replace = 'sides = [{B = 0}]'
says = ["cell.us_and.arcs[0].sides", "!B does not let A through"]

[[edit]]
name = "side_missing"
line = 'Y = {direction = "output", power = "VDD", ground = "VSS", level = "VDD", function = "A & B"}'
replace = 'Y = {direction = "output", power = "VDD", ground = "VSS", level = "VDD", function = "A ^ B"}'
says = ["cell.us_and.arcs[0].sides", "!B also lets A through"]

[[edit]]
name = "side_not_a_level"
line = 'sides = [{B = 1}]'
replace = 'sides = [{B = 2}]'
says = ["cell.us_and.arcs[0].sides", "0 or 1"]

[[edit]]
name = "arc_from_an_output"
line = 'related = "A"'
replace = 'related = "Y"'
says = ["cell.us_and.arcs[0].related", "'Y'"]

[[edit]]
name = "garbled_toml"
line = 'pin = "Y"'
replace = 'pin = "Y'
says = ["cells.toml", "line 20"]

[[edit]]
name = "isolation_enable_unknown"
line = 'supplies = {VDD = "primary_power", VSS = "primary_ground"}'
replace = """supplies = {VDD = "primary_power", VSS = "primary_ground"}
isolation = {enable = "C"}"""
says = ["cell.us_and.isolation.enable", "'C' is none of A, B"]

[[edit]]
name = "isolation_key_unknown"
line = 'supplies = {VDD = "primary_power", VSS = "primary_ground"}'
replace = """supplies = {VDD = "primary_power", VSS = "primary_ground"}
isolation = {enable = "B", clamp = 1}"""
says = ["cell.us_and.isolation.clamp", "unknown key"]
