include = "tests/cases/datasheet/signoff/demo.limits.toml"

[library]
cells = ["alpha", "beta", "gamma"]
schematic = "build/xschem/{cell}.spice"

[[bench]]
name = "demo"
deck = "tests/cases/datasheet/bench/demo.sp"

[[spec]]
name = "swing"
figure = "demo.swing_mv"
max = 50
unit = "mV"
about = "Swing at the tap"
stretch = true

[[cell]]
name = "alpha"
layout = "build/layout/alpha.gds"
