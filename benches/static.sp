* static: supply current of each cell in every static state

* Each state is held for t_state, and the current is averaged over its last 40 ns,
* long after the switching currents have died away.
.param t_state = 100n
.param t_edge = 100p

* supplies, one a cell
vvdd_inv vdd_inv 0 {vdd}
vvdd_dfrbp vdd_dfrbp 0 {vdd}
vvdd_sdfrbp vdd_sdfrbp 0 {vdd}
vvss vss 0 0

* Flip-flop states, one a slot, in this order:
*  1 RESET_B 0 CLK 0 D 0     6 RESET_B 1 CLK 0 D 0 Q 0    11 RESET_B 1 CLK 0 D 1 Q 1
*  2 RESET_B 0 CLK 0 D 1     7 RESET_B 1 CLK 0 D 1 Q 0    12 RESET_B 1 CLK 0 D 0 Q 1
*  3 RESET_B 0 CLK 1 D 1     8 RESET_B 1 CLK 1 D 1 Q 1    13 RESET_B 1 CLK 1 D 0 Q 0
*  4 RESET_B 0 CLK 1 D 0     9 RESET_B 1 CLK 1 D 0 Q 1    14 RESET_B 1 CLK 1 D 1 Q 0
*  5 RESET_B 1 CLK 1 D 0 Q 0 10 RESET_B 1 CLK 0 D 0 Q 1
* Slot 2 is the state in which a core wired straight to the master would fight the reset.
*
* The scan flip-flop takes the same slots with SCE 0 and SCD = !D, then eight more in
* which SCE 1 selects SCD (D stays !SCD):
* 15 RESET_B 1 CLK 0 SCD 1 Q 0   19 RESET_B 1 CLK 1 SCD 0 Q 0
* 16 RESET_B 1 CLK 1 SCD 1 Q 1   20 RESET_B 1 CLK 1 SCD 1 Q 0
* 17 RESET_B 1 CLK 1 SCD 0 Q 1   21 RESET_B 0 CLK 1 SCD 1
* 18 RESET_B 1 CLK 0 SCD 0 Q 1   22 RESET_B 0 CLK 0 SCD 1
vreset reset_b 0 pwl(0 0 {4*t_state} 0 {4*t_state + t_edge} {vdd})
vreset_scan reset_scan 0 pwl(0 0 {4*t_state} 0 {4*t_state + t_edge} {vdd}
+ {20*t_state} {vdd} {20*t_state + t_edge} 0)
vclk clk 0 pwl(0 0 {2*t_state} 0 {2*t_state + t_edge} {vdd}
+ {5*t_state} {vdd} {5*t_state + t_edge} 0
+ {7*t_state} 0 {7*t_state + t_edge} {vdd}
+ {9*t_state} {vdd} {9*t_state + t_edge} 0
+ {12*t_state} 0 {12*t_state + t_edge} {vdd}
+ {14*t_state} {vdd} {14*t_state + t_edge} 0
+ {15*t_state} 0 {15*t_state + t_edge} {vdd}
+ {17*t_state} {vdd} {17*t_state + t_edge} 0
+ {18*t_state} 0 {18*t_state + t_edge} {vdd}
+ {21*t_state} {vdd} {21*t_state + t_edge} 0)
vd d 0 pwl(0 0 {t_state} 0 {t_state + t_edge} {vdd}
+ {3*t_state} {vdd} {3*t_state + t_edge} 0
+ {6*t_state} 0 {6*t_state + t_edge} {vdd}
+ {8*t_state} {vdd} {8*t_state + t_edge} 0
+ {10*t_state} 0 {10*t_state + t_edge} {vdd}
+ {11*t_state} {vdd} {11*t_state + t_edge} 0
+ {13*t_state} 0 {13*t_state + t_edge} {vdd})
vsce sce 0 pwl(0 0 {14*t_state} 0 {14*t_state + t_edge} {vdd})
vscd scd 0 pwl(0 {vdd} {t_state} {vdd} {t_state + t_edge} 0
+ {3*t_state} 0 {3*t_state + t_edge} {vdd}
+ {6*t_state} {vdd} {6*t_state + t_edge} 0
+ {8*t_state} 0 {8*t_state + t_edge} {vdd}
+ {10*t_state} {vdd} {10*t_state + t_edge} 0
+ {11*t_state} 0 {11*t_state + t_edge} {vdd}
+ {13*t_state} {vdd} {13*t_state + t_edge} 0
+ {14*t_state} 0 {14*t_state + t_edge} {vdd}
+ {16*t_state} {vdd} {16*t_state + t_edge} 0
+ {19*t_state} 0 {19*t_state + t_edge} {vdd})
vd_sdfrbp d_sdfrbp 0 pwl(0 0 {t_state} 0 {t_state + t_edge} {vdd}
+ {3*t_state} {vdd} {3*t_state + t_edge} 0
+ {6*t_state} 0 {6*t_state + t_edge} {vdd}
+ {8*t_state} {vdd} {8*t_state + t_edge} 0
+ {10*t_state} 0 {10*t_state + t_edge} {vdd}
+ {11*t_state} {vdd} {11*t_state + t_edge} 0
+ {13*t_state} 0 {13*t_state + t_edge} {vdd}
+ {14*t_state} {vdd} {14*t_state + t_edge} 0
+ {16*t_state} 0 {16*t_state + t_edge} {vdd}
+ {19*t_state} {vdd} {19*t_state + t_edge} 0)

* Inverter states: A low in slot 1, high in slot 2
va a 0 pwl(0 0 {t_state} 0 {t_state + t_edge} {vdd})

* cells under test
xinv y_inv a vdd_inv vss tc_schinv_1
cinv y_inv 0 2f
xdfrbp q_dfrbp qn_dfrbp clk d reset_b vdd_dfrbp vss tc_schdfrbp_1
cdfrbp q_dfrbp 0 2f
cdfrbpn qn_dfrbp 0 2f
xsdfrbp q_sdfrbp qn_sdfrbp clk d_sdfrbp reset_scan scd sce vdd_sdfrbp vss tc_schsdfrbp_1
csdfrbp q_sdfrbp 0 2f
csdfrbpn qn_sdfrbp 0 2f

.option method=gear
.tran 1n {22*t_state} 0 1n

* Average each supply over the end of each slot, in nA drawn from the supply
.control
set num_threads=1
run
let slot = 100n
let window = 40n
let drawn_inv = -1e9 * i(vvdd_inv)
let drawn_dfrbp = -1e9 * i(vvdd_dfrbp)
let drawn_sdfrbp = -1e9 * i(vvdd_sdfrbp)
let state = 1
while state le 2
  let stop = state * slot
  let start = stop - window
  meas tran current avg drawn_inv from=$&start to=$&stop
  echo "static: tc_schinv_1 in state $&state"
  echo "idd_na = $&current"
  let state = state + 1
end
let state = 1
while state le 14
  let stop = state * slot
  let start = stop - window
  meas tran current avg drawn_dfrbp from=$&start to=$&stop
  echo "static: tc_schdfrbp_1 in state $&state"
  echo "idd_na = $&current"
  let state = state + 1
end
let state = 1
while state le 22
  let stop = state * slot
  let start = stop - window
  meas tran current avg drawn_sdfrbp from=$&start to=$&stop
  echo "static: tc_schsdfrbp_1 in state $&state"
  echo "idd_na = $&current"
  let state = state + 1
end
.endc
.end
