# Test limits for the wire-load table (tests/test_wire_loads.cpp): two corners, one row of each kind
[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
params = { rscale = 1.0, cscale = 1.0, cwire = 0.15e-15 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { rscale = 1.15, cscale = 1.15, cwire = 0.15e-15 }

[[spec]]
name = "hi_max"
figure = "a.jitter_ps"
max = 10.0
unit = "ps"

[[spec]]
name = "lo_min"
figure = "a.fmax_ghz"
min = 4.0
unit = "GHz"

[[spec]]
name = "window"
figure = "a.duty_pct"
min = 40.0
max = 60.0
unit = "%"

[[spec]]
name = "zero_max"
figure = "a.runts"
max = 0

[[spec]]
name = "area"
figure = "a.area_um2"
stretch = true
unit = "um2"

[[spec]]
name = "tt_only"
figure = "a.power_mw"
max = 5.0
unit = "mW"
corners = ["tt"]

[[spec]]
name = "seeds"
figure = "b.duty_pct"
min = 45.0
max = 55.0
unit = "%"

[[spec]]
name = "unrun"
figure = "c.failures"
max = 0
