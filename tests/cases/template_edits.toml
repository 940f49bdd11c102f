# Edits applied to a copy of template/double_height.toml. Each must make the loader fail
# with a message that holds every string of `says`.

[[edit]]
name = "missing key"
line = "contact_size = 0.16        # Cnt.a"
replace = ""
says = ["rules.contact_size", "double_height.toml"]

[[edit]]
name = "garbled number"
line = "poly_space = 0.18          # Gat.b"
replace = "poly_space = \"0.18um\""
says = ["rules.poly_space", "number"]

[[edit]]
name = "off grid"
line = "metal1_space = 0.18        # M1.b"
replace = "metal1_space = 0.182"
says = ["rules.metal1_space", "grid"]

[[edit]]
name = "negative"
line = "rail_width = 0.44          # Metal1, VSS at y = 0 and 7.56, VDD at y = 3.78"
replace = "rail_width = -0.44"
says = ["cell.rail_width", "positive"]

[[edit]]
name = "missing table"
line = "[pins]"
replace = "[pinz]"
says = ["[pins]"]

[[edit]]
name = "unknown key"
line = "grid = 0.005"
replace = "grid = 0.005\ngird = 0.005"
says = ["site.gird", "unknown"]

[[edit]]
name = "not toml"
line = "[site]"
replace = "[site"
says = ["not valid TOML"]

[[edit]]
name = "height not whole sites"
line = "height = 7.56              # two sites"
replace = "height = 7.565"
says = ["cell.height"]
