# Two corners and the toggle rows of the central limits, for the report's tests

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vddh = 3.3}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
params = {vddh = 3.0}

[[spec]]
name = "lsup_toggle"
figure = "toggle.us_lsup_x1_over_kit"
min = 1.0

[[spec]]
name = "lsdn_toggle"
figure = "toggle.us_lsdn_x1_over_kit"
min = 1.0

[[spec]]
name = "isolo_toggle"
figure = "toggle.us_isolo_x1_over_kit"
min = 0.9

[[spec]]
name = "lsup_toggle_stretch"
figure = "toggle.us_lsup_x1_over_kit"
min = 2.0
stretch = true

[[spec]]
name = "contention_margin"
figure = "contention.margin"
min = 2.0
