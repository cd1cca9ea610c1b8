kind = "analog"
kit = "sky130"

[vars]
layout = "build/gds/sky130/mim_spacing.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.95
temp = 85

[library]
cells = ["mim_spacing"]
layout = "$layout"
schematic = "tests/cases/mim_spacing.spice"
