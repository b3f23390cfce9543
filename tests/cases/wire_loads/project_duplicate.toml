# Test rows file for the wire-load table (tests/test_wire_loads.cpp): names a row the limits file holds
[[spec]]
name = "hi_max"
figure = "b.jitter_ps"
max = 10.0
unit = "ps"
