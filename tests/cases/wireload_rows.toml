# ------------------------------------------------------------------------------
# wireload_rows.toml  rows of the wire-load report tests
# ------------------------------------------------------------------------------

include = "tests/cases/wireload_limits.toml"

[[spec]]
name   = "driver_edge_spread"
figure = "driver.edge_spread_ps"
max    = 3
unit   = "ps"

[[spec]]
name   = "driver_edges"
figure = "driver.edges_measured"
min    = 28
unit   = "edges"

[[spec]]
name   = "slicer_offset"
figure = "slicer.residual_offset_mv"
max    = 5
unit   = "mV"
