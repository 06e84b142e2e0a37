# Rows of a made-up macro, for the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
params = {vin = 3.3}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
params = {vin = 3.0}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
params = {vin = 3.6}

[[spec]]
name = "level"
figure = "demo.level_v"
min = 1.16
max = 1.24
unit = "V"
about = "Output level, 3.0 and 3.6 V input"
at = {vin = [3.0, 3.6], iload = 10e-6}
samples = 2

[[spec]]
name = "agreement"
figure = "model.error_pct"
max = 20
unit = "%"
about = "Model against the transistors"
