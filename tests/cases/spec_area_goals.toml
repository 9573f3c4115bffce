# Area goals for the sizing sweep, one of them garbled under the name the sweep reads
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "vth_max"
figure = "hysteresis.vth_pct"
max = 65

# 31 sites of 0.48 um by 7.56 um are 112.4928 um2
[[goal]]
figure = "just_inside"
value = "tc_schdfrbp_1.area_um2 / 83.33"
max = 1.35

[[goal]]
figure = "just_past"
value = "tc_schdfrbp_1.area_um2 / 83.32"
max = 1.35

[[goal]]
figure = "dfrbp_area_ratio"
value = "tc_schdfrbp_1.area_um2 * 52.6176"
max = 1.35

[[goal]]
figure = "width_not_area"
value = "tc_schdfrbp_1.width_um / 52.6176"
max = 1.35

[[goal]]
figure = "by_zero"
value = "tc_schdfrbp_1.area_um2 / 0"
max = 1.35

[[goal]]
figure = "not_drawn"
value = "tc_schdfrbp_2.area_um2 / 54.432"
max = 1.35

[[goal]]
figure = "no_max"
value = "tc_schdfrbp_1.area_um2 / 52.6176"
min = 0.5

[[goal]]
figure = "twice"
value = "tc_schdfrbp_1.area_um2 / 52.6176"
max = 1.35

[[goal]]
figure = "twice"
value = "tc_schdfrbp_1.area_um2 / 52.6176"
max = 1.4
