# Row vth_max with only a min
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "vth_max"
figure = "hysteresis.vth_pct"
min = 55

[[spec]]
name = "vth_min"
figure = "hysteresis.vth_pct"
min = 55

[[spec]]
name = "vtl_min"
figure = "hysteresis.vtl_pct"
min = 35

[[spec]]
name = "vtl_max"
figure = "hysteresis.vtl_pct"
max = 45

[[spec]]
name = "hyst_min"
figure = "hysteresis.hyst_pct"
min = 15
