# A small configuration for tests/test_figures_table.py: the limits file it includes and one project row.
include = "tests/cases/figures_results/fixture.limits.toml"

[[spec]]
name = "mux_edge_tt_fast"
figure = "driver.mux_edge_ps"
max = 40
corners = ["tt", "fast"]
unit = "ps"
about = "transistors (schematic): the project's row at tt and fast"
