kind = "analog"
kit = "sky130"

[vars]
deck = "benches/comparator/cal.sp"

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
cells = ["comparator"]
schematic = "cells/sky130/{cell}.spice"

[[bench]]
name = "cal"
deck = "$deck"

# Wide bounds: the tests judge the figures, these rows only make a missing one fail the run.
[[spec]]
name = "native"
figure = "cal.native_mv"
min = -1000
max = 1000
unit = "mV"

[[spec]]
name = "decision_time"
figure = "cal.tdec_ns"
max = 100
unit = "ns"

[[spec]]
name = "energy"
figure = "cal.energy_fj"
max = 10000
unit = "fJ"
