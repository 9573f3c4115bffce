* noisy_edge: output edges of each cell on a slow ramp carrying a sine

* The input rises over 4 us, holds, falls over 4 us and holds again. A 13.1 MHz sine
* of 10 % VDD peak to peak rides on it all the time, off every multiple of the clock.
.param t_ramp = 4u
.param t_hold = 1u
.param t_start = 200n
.param t_top = {t_start + t_ramp}
.param t_fall = {t_top + t_hold}
.param t_end = {t_fall + t_ramp + t_hold}

* Each flip-flop is held in reset until t_release with its input at the idle level
* (low for a reset flop), so that no start-up edge is counted.
.param t_release = 60n

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* 50 MHz clock, reset and the noisy input
vclk clk 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
vreset reset_b 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd})
vramp ramp 0 pwl(0 0 {t_start} 0 {t_top} {vdd} {t_fall} {vdd} {t_fall + t_ramp} 0)
vnoise in ramp sin(0 {0.05*vdd} 13.1meg)

* cells under test, each output loaded with 2 fF
xinv y_inv in vdd vss tc_schinv_1
cinv y_inv 0 2f
xdfrbp q_dfrbp qn_dfrbp clk in reset_b vdd vss tc_schdfrbp_1
cdfrbp q_dfrbp 0 2f
cdfrbpn qn_dfrbp 0 2f
xsdfrbp q_sdfrbp qn_sdfrbp clk in reset_b vss vss vdd vss tc_schsdfrbp_1
csdfrbp q_sdfrbp 0 2f
csdfrbpn qn_sdfrbp 0 2f

.tran 1n {t_end} 0 1n

* Count the crossings of VDD/2 by each output in two windows: the rising ramp with its
* hold, from two clock periods after the release (100 ns), and the falling ramp with its
* hold (from 5.2 us). The times follow the parameters above.
.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let points = length(time)
let stamp = time[1, points - 1]
let rising = (stamp ge 100n) and (stamp lt 5.2u)
let falling = stamp ge 5.2u
foreach node y_inv q_dfrbp q_sdfrbp
  let above = v($node) gt half
  let change = abs(above[1, points - 1] - above[0, points - 2])
  let up = mean(change * rising) * length(change)
  let down = mean(change * falling) * length(change)
  echo "noisy_edge: $node, rising ramp then falling ramp"
  echo "edges = $&up"
  echo "edges = $&down"
end
.endc
.end
