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
name = "residual"
figure = "cal.residual_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "settle"
figure = "cal.settle_cycles"
min = 0
max = 100
unit = "cycles"

[[spec]]
name = "span"
figure = "cal.span_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "step"
figure = "cal.step_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "step_ratio"
figure = "cal.step_ratio"
min = -1
max = 1000000
unit = "ratio"

[[spec]]
name = "decision_time"
figure = "cal.tdec_ns"
min = 0
max = 100
unit = "ns"

[[spec]]
name = "energy"
figure = "cal.energy_fj"
min = 0
max = 10000
unit = "fJ"

[[spec]]
name = "native"
figure = "cal.native_mv"
min = -1000
max = 1000
unit = "mV"

[[spec]]
name = "trip_top"
figure = "cal.trip_top_mv"
min = -1000
max = 1000
unit = "mV"

[[spec]]
name = "trip_bottom"
figure = "cal.trip_bottom_mv"
min = -1000
max = 1000
unit = "mV"

[[spec]]
name = "fine_up"
figure = "cal.fine_up_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "fine_down"
figure = "cal.fine_down_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "coarse_up"
figure = "cal.coarse_up_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "coarse_down"
figure = "cal.coarse_down_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "settle_power_up"
figure = "cal.settle_power_up"
min = 0
max = 100
unit = "cycles"

[[spec]]
name = "settle_from_top"
figure = "cal.settle_from_top"
min = 0
max = 100
unit = "cycles"

[[spec]]
name = "settle_from_bottom"
figure = "cal.settle_from_bottom"
min = 0
max = 100
unit = "cycles"

[[spec]]
name = "residual_power_up"
figure = "cal.residual_power_up_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_from_top"
figure = "cal.residual_from_top_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_from_bottom"
figure = "cal.residual_from_bottom_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_common_up"
figure = "cal.residual_common_up_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_common_down"
figure = "cal.residual_common_down_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_common"
figure = "cal.residual_common_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_refresh_up"
figure = "cal.residual_refresh_up_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_refresh_down"
figure = "cal.residual_refresh_down_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "residual_refresh"
figure = "cal.residual_refresh_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "memory"
figure = "cal.memory_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "memory_up"
figure = "cal.memory_up_mv"
min = -1
max = 1000
unit = "mV"

[[spec]]
name = "memory_down"
figure = "cal.memory_down_mv"
min = -1
max = 1000
unit = "mV"
