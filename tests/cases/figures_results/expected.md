| row | figure | limit | corners | worst: value (corner) | margin | status | source |
|---|---|---|---|---|---|---|---|
| launch_swing | driver.launch_swing_mvppd | >= 250 mVppd | tt, slow, fast | 260.7 (slow) | +10.7 | met | transistors (schematic) |
| deemphasis_off | driver.deemphasis_off_db | >= -0.5 and <= 0.5 dB | slow, fast | -0.45 (fast) | +0.05 | met | transistors (schematic) |
| mux_edge | driver.mux_edge_ps | <= 40 ps | tt, slow, fast | 41.2 (slow) | -1.2 | missed, pending | transistors (schematic) |
| driver_power_stretch | driver.driver_power_mw | <= 10 mW | tt | 8.7 (tt) | +1.3 | met (stretch) | transistors (schematic) |
| route_violations | flow.route_violations | <= 0 violations | once | 0 | +0 | met | logic through the flow |
| cells | flow.cell_count | >= 1000 cells | once | 12345 | +11,345 | met | logic through the flow |
| mux_edge_tt_fast | driver.mux_edge_ps | <= 40 ps | tt, fast | 30.5 (tt) | +9.5 | met | transistors (schematic) |

The project's own rows (tests/cases/figures_results/fixture.toml), 1 of 2 met: cells_project; missed:
power_every_corner (11.2 at fast, missed).
Their figures by corner: doc/datasheet.rst and doc/figures.rst.
