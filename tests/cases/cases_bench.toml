kind = "analog"
kit = "sky130"

[vars]
deck = "benches/comparator/cases.sp"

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
name = "cases"
deck = "$deck"

# Wide bounds: the tests judge the figures, these rows only make a missing one fail the run.
[[spec]]
name = "native"
figure = "cases.native_mv"
min = -1000
max = 1000
unit = "mV"

[[spec]]
name = "trip_top"
figure = "cases.trip_top_mv"
min = -1000
max = 1000
unit = "mV"

[[spec]]
name = "trip_bottom"
figure = "cases.trip_bottom_mv"
min = -1000
max = 1000
unit = "mV"

[[spec]]
name = "settle_protocol"
figure = "cases.settle_protocol"
min = 0
max = 100
unit = "cycles"

[[spec]]
name = "settle_near_top"
figure = "cases.settle_near_top"
min = 0
max = 100
unit = "cycles"

[[spec]]
name = "settle_near_bottom"
figure = "cases.settle_near_bottom"
min = 0
max = 100
unit = "cycles"

[[spec]]
name = "residual"
figure = "cases.residual_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_near_top"
figure = "cases.residual_near_top_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_near_top_up"
figure = "cases.residual_near_top_up_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_near_top_down"
figure = "cases.residual_near_top_down_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_near_top_refresh_up"
figure = "cases.residual_near_top_refresh_up_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_near_top_refresh_down"
figure = "cases.residual_near_top_refresh_down_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_near_bottom"
figure = "cases.residual_near_bottom_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_near_bottom_up"
figure = "cases.residual_near_bottom_up_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_near_bottom_down"
figure = "cases.residual_near_bottom_down_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_near_bottom_refresh_up"
figure = "cases.residual_near_bottom_refresh_up_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_near_bottom_refresh_down"
figure = "cases.residual_near_bottom_refresh_down_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_near"
figure = "cases.residual_near_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "decision_time"
figure = "cases.tdec_ns"
min = 0
max = 100
unit = "ns"

[[spec]]
name = "energy"
figure = "cases.energy_fj"
min = 0
max = 10000
unit = "fJ"
