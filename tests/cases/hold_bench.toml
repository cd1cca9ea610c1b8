kind = "analog"
kit = "sky130"

[vars]
deck = "benches/comparator/hold.sp"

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
name = "hold"
deck = "$deck"
# signoff takes a droop far below its bound for a missing unit prefix.
as_printed = ["droop_mv", "droop_gmin17_mv"]

# Wide bounds: the tests judge the figures, these rows only make a missing one fail the run.
[[spec]]
name = "droop"
figure = "hold.droop_mv"
max = 1000
unit = "mV"
at = {temp = 85}

[[spec]]
name = "droop_gmin17"
figure = "hold.droop_gmin17_mv"
max = 1000
unit = "mV"
at = {temp = 85}

[[spec]]
name = "cm_drift"
figure = "hold.cm_drift_mv"
min = -1000
max = 1000
unit = "mV"
at = {temp = 85}

[[spec]]
name = "tp_start"
figure = "hold.tp_start_v"
min = 0
max = 2
unit = "V"
at = {temp = 85}

[[spec]]
name = "tn_start"
figure = "hold.tn_start_v"
min = 0
max = 2
unit = "V"
at = {temp = 85}

[[spec]]
name = "tp_clk_low"
figure = "hold.tp_clk_low_mv"
min = -1000
max = 1000
unit = "mV"
at = {temp = 85}

[[spec]]
name = "tn_clk_low"
figure = "hold.tn_clk_low_mv"
min = -1000
max = 1000
unit = "mV"
at = {temp = 85}

[[spec]]
name = "tp_clk_high"
figure = "hold.tp_clk_high_mv"
min = -1000
max = 1000
unit = "mV"
at = {temp = 85}

[[spec]]
name = "tn_clk_high"
figure = "hold.tn_clk_high_mv"
min = -1000
max = 1000
unit = "mV"
at = {temp = 85}
