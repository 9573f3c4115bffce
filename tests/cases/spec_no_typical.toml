# A specification whose only corner is slow, so mismatch has no typical corner
kind = "cells"
kit = "nokit"

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "vth_mc"
figure = "hysteresis.vth_pct"
max = 65
samples = 100
