# A hysteresis row whose max is a string, not a number
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "vth_max"
figure = "hysteresis.vth_pct"
max = "65"
