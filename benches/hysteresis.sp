* hysteresis: Schmitt thresholds from a slow transient ramp

* thresh.bench_runner runs this deck with signoff's header and netlist.

* Ramp at 100 V/s, so the 20 us maximum step moves the input by at most 2 mV.
* Near its threshold the core regenerates slowly at ss, -40 C and 1.08 V, and a
* 1 V/us ramp read V_TH 3 % of VDD above the static value there.
.param slope = 100
.param t_ramp = {0.5*vdd/slope}

* Gear integration and looser current and voltage tolerances make a stopped
* transient rarer. Both tolerances sit far below the 2 mV input step.
.option method=gear abstol=1e-10 vntol=1e-5

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* input, 25 % to 75 % of VDD and back
vin a 0 pwl(0 {0.25*vdd} {t_ramp} {0.75*vdd} {2*t_ramp} {0.25*vdd})

* cells under test, each output loaded with 2 fF
xinv y_inv a vdd vss tc_schinv_1
cinv y_inv 0 2f

* The flip-flop is clocked low and out of reset, so that only its core moves.
xdfrbp q_dfrbp qn_dfrbp vss a vdd vdd vss tc_schdfrbp_1
cdfrbp q_dfrbp 0 2f
cdfrbpn qn_dfrbp 0 2f

* The scan flip-flop likewise, with SCE low so that D is selected
xsdfrbp q_sdfrbp qn_sdfrbp vss a vdd vss vss vdd vss tc_schsdfrbp_1
csdfrbp q_sdfrbp 0 2f
csdfrbpn qn_sdfrbp 0 2f

* The runner sets retry_scale below 1 only to rerun a transient that stopped
.tran 1u {2*t_ramp} 0 {retry_scale*0.002/slope}

* Thresholds from n3 at VDD/2, printed under one name for every cell
.meas tran vth_v_inv find v(a) when v(xinv.n3)={vdd/2} fall=1 from=0 to={t_ramp}
.meas tran vtl_v_inv find v(a) when v(xinv.n3)={vdd/2} rise=1 from={t_ramp} to={2*t_ramp}
.meas tran vth_pct param='100*vth_v_inv/vdd'
.meas tran vtl_pct param='100*vtl_v_inv/vdd'
.meas tran hyst_pct param='100*(vth_v_inv-vtl_v_inv)/vdd'

.meas tran vth_v_dfrbp find v(a) when v(xdfrbp.n3)={vdd/2} fall=1 from=0 to={t_ramp}
.meas tran vtl_v_dfrbp find v(a) when v(xdfrbp.n3)={vdd/2} rise=1 from={t_ramp} to={2*t_ramp}
.meas tran vth_pct param='100*vth_v_dfrbp/vdd'
.meas tran vtl_pct param='100*vtl_v_dfrbp/vdd'
.meas tran hyst_pct param='100*(vth_v_dfrbp-vtl_v_dfrbp)/vdd'

.meas tran vth_v_sdfrbp find v(a) when v(xsdfrbp.n3)={vdd/2} fall=1 from=0 to={t_ramp}
.meas tran vtl_v_sdfrbp find v(a) when v(xsdfrbp.n3)={vdd/2} rise=1 from={t_ramp} to={2*t_ramp}
.meas tran vth_pct param='100*vth_v_sdfrbp/vdd'
.meas tran vtl_pct param='100*vtl_v_sdfrbp/vdd'
.meas tran hyst_pct param='100*(vth_v_sdfrbp-vtl_v_sdfrbp)/vdd'

.control
set num_threads=1
.endc
.end
