# ------------------------------------------------------------------------------
# wireload_limits.toml  included rows of the wire-load report tests
# ------------------------------------------------------------------------------

[[spec]]
name   = "swing"
figure = "driver.swing_mvpp"
min    = 360
unit   = "mVpp"

[[spec]]
name   = "eye_height"
figure = "lane.eye_height_mv"
min    = 16
unit   = "mV"

[[spec]]
name    = "energy"
figure  = "lane.energy_pj_per_bit"
max     = 0.6
unit    = "pJ/bit"
corners = ["tt"]
stretch = true
