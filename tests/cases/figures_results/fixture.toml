# A small configuration for tests/test_figures_table.py: the limits file it includes and two project rows.
include = "tests/cases/figures_results/fixture.limits.toml"

[[spec]]
name = "power_every_corner"
figure = "driver.driver_power_mw"
max = 10
unit = "mW"
about = "transistors (schematic): the project's row, missed at fast"

[[spec]]
name = "cells_project"
figure = "flow.cell_count"
min = 10000
unit = "cells"
about = "logic through the flow: the project's row, met"
