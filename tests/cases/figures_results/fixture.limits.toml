# Limits of the fixture run (spec/): rows with their worst corner first, in the middle and last, a band,
# a miss that is pending, a stretch row and one-corner benches.
[[spec]]
name = "launch_swing"
figure = "driver.launch_swing_mvppd"
min = 250
unit = "mVppd"
about = "transistors (schematic): launch swing into 100 ohm"

[[spec]]
name = "deemphasis_off"
figure = "driver.deemphasis_off_db"
min = -0.5
max = 0.5
corners = ["slow", "fast"]
unit = "dB"
about = "transistors (schematic): de-emphasis with the side taps off"

[[spec]]
name = "mux_edge"
figure = "driver.mux_edge_ps"
max = 40
unit = "ps"
about = "transistors (schematic): mux 10-90% edge"

[[spec]]
name = "driver_power_stretch"
figure = "driver.driver_power_mw"
max = 10
stretch = true
corners = ["tt"]
unit = "mW"
about = "transistors (schematic): driver power, a stretch row"

[[spec]]
name = "route_violations"
figure = "flow.route_violations"
max = 0
unit = "violations"
about = "logic through the flow: routed violations"

[[spec]]
name = "cells"
figure = "flow.cell_count"
min = 1000
unit = "cells"
about = "logic through the flow: cells placed"

[[spec]]
name = "mux_edge_tt_fast"
figure = "driver.mux_edge_ps"
max = 40
corners = ["tt", "fast"]
unit = "ps"
about = "transistors (schematic): mux edge at tt and fast"
