# One corner point and two mismatch samples, as a small run of the sizing sweep
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 25

[[spec]]
name = "vth_max"
figure = "hysteresis.vth_pct"
max = 65
corners = ["sf"]
at = {temp = -40, vdd = 1.08}

[[spec]]
name = "vth_mc"
figure = "hysteresis.vth_pct"
max = 65
samples = 2

[[spec]]
name = "vtl_mc"
figure = "hysteresis.vtl_pct"
min = 35
samples = 2
