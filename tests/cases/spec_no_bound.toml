# A hysteresis row with neither min nor max
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "vth_open"
figure = "hysteresis.vth_pct"
