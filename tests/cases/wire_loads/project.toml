# Test rows file for the wire-load table (tests/test_wire_loads.cpp): a project configuration whose own [[spec]]
# row sits beside the limits file's; its other blocks are passed over
include = "limits.toml"

[[bench]]
name = "b"
command = "true"

[[spec]]
name = "own_skew"
figure = "b.skew_ps"
min = -1.0
max = 1.0
unit = "ps"
