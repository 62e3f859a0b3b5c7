* reg_model -- MODEL bench (averaged pump): regulator, divider and bias in transient.
* The pump is stood in for by a bench-only averaged source: V0 = VDD while disabled, then a
* 3 us ramp to 2*VDD - vloss from 0.3 us after EN rises (CLKG start and flying-cap charge),
* behind Rp with the 100 pF reservoir (kit MIM). Figures here are for the block's design; the
* start-up and step rows come from the whole transistor circuit.
* Sequence: EN low from 0 to 2 us (VOUT = 0, G tied to VRES), EN rises at 2 us with 100 uA
* load (start-up); load to 10 uA at 30 us; 10 -> 100 uA at 60 us and 100 -> 10 uA at 90 us,
* 100 ns edges (step); 10 -> 0 uA at 120 us (0 uA error).
.param iload=100u
.param rp={vdd<1.7 ? 1500 : (vdd<1.9 ? 1300 : 1200)}
.param vloss=0.05
* vloss: the pump's switch and reverse-charge losses (budget 20 + 30 mV), kept in the model
.param ten=2u

Vdd vdd 0 {vdd}
* --- averaged pump (model) ---
V0 v0 0 PWL(0 {vdd} {ten+0.3u} {vdd} {ten+3.3u} {2*vdd-vloss})
Rp v0 vres {rp}
XCRES vres 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6

* --- reference: 1.2 V through 10 kohm ---
Vref vref_s 0 1.2
Rref vref_s vref 10k

* --- bias: 2 uA into IBIAS ---
Ibias vdd ibias 2u
XBIAS 0 ibias enb nbias vout bias

* --- enable: bench source (1 ns edge) through 1 kohm and a kit inverter pair ---
Ven en_s 0 PWL(0 0 {ten} 0 {ten+1n} {vdd})
Ren en_s en_a 1k
XI1 en_a 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
XI2 enb 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* --- regulator, loop closed (FBD tied to FB as at the top level) ---
* VDD pin of the regulator through a 0 V probe (level-shifter inverter, boost comparators)
Vireg vdd vdd_reg 0
XREG vres vout vref nbias en vdd_reg 0 fb fb regulator

* --- load: kit-transistor sink (next stage), 1:1 nfet_g5v0d10v5 mirror fed from the bench ---
* ({iload} sets the start-up load only; the steps are fixed at 10 and 100 uA. The output at
* V_DS = 2.5 V sinks ~3 % more than the bench current.)
Iload vdd ld PWL(0 {iload} 30u {iload} 30.1u 10u 60u 10u 60.1u 100u 90u 100u 90.1u 10u 120u 10u 120.1u 0)
XLD ld ld 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLO vout ld 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* --- 500 pF decoupling, kit MIM (w = l = 500 um) ---
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500

.save i(Vireg) v(vout) v(vres) v(en) v(xreg.g) v(fb) v(vref) v(xreg.y) v(xreg.z) i(V0) @m.xreg.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
set num_threads=1
tran 5n 150u 0 20n
let ipass = abs(@m.xreg.xmp.msky130_fd_pr__pfet_g5v0d10v5[id])
let iamp = -i(V0) - ipass
meas tran t_en when v(en)=0.9 rise=1
* start-up: last time VOUT is outside 2.5 V +-2 % before the first load change (30 us)
let outside = abs(v(vout)-2.5) gt 0.05
let tout = time*outside
meas tran t_last max tout from=0 to=29.9u
let settle_us = (t_last - t_en)*1e6
echo "settle_us = $&settle_us"
meas tran vout_peak_start max v(vout) from=0 to=29.9u
echo "vout_peak_start_v = $&vout_peak_start"
* 10 -> 100 uA at 60 us: baseline = mean of the 2 us before
meas tran base_lo avg v(vout) from=58u to=60u
meas tran vmin_step min v(vout) from=60u to=89.9u
let undershoot_mv = (base_lo - vmin_step)*1e3
echo "undershoot_mv = $&undershoot_mv"
* 100 -> 10 uA at 90 us
meas tran base_hi avg v(vout) from=88u to=90u
meas tran vmax_step max v(vout) from=90u to=119.9u
let overshoot_mv = (vmax_step - base_hi)*1e3
echo "overshoot_mv = $&overshoot_mv"
* settled errors
meas tran v0ua avg v(vout) from=145u to=150u
let err_100u_mv = (base_hi - 2.5)*1e3
let err_10u_mv = (base_lo - 2.5)*1e3
let err_0u_mv = (v0ua - 2.5)*1e3
echo "err_100u_mv = $&err_100u_mv"
echo "err_10u_mv = $&err_10u_mv"
echo "err_0u_mv = $&err_0u_mv"
* baseline drift check: mean of 56-58 us against 58-60 us (a settled baseline moves < 1 mV)
meas tran base_lo0 avg v(vout) from=56u to=58u
let drift_mv = (base_lo - base_lo0)*1e3
echo "baseline_drift_mv = $&drift_mv"
* pair input difference, peak, over the steps
let vin = v(fb) - v(vref)
meas tran vin_max max vin from=60u to=119.9u
meas tran vin_min min vin from=60u to=119.9u
let vin_max_mv = vin_max*1e3
let vin_min_mv = vin_min*1e3
echo "pair_vin_max_mv = $&vin_max_mv"
echo "pair_vin_min_mv = $&vin_min_mv"
* amplifier current from VRES (all but the pass device), settled, 100 uA and 0 uA
meas tran iamp100 avg iamp from=88u to=90u
meas tran iamp0 avg iamp from=145u to=150u
let iamp100_ua = iamp100*1e6
let iamp0_ua = iamp0*1e6
echo "iamp_100u_ua = $&iamp100_ua"
echo "iamp_0u_ua = $&iamp0_ua"
meas tran ivdd100 avg i(Vireg) from=88u to=90u
let ivdd100_ua = ivdd100*1e6
echo "ivdd_reg_100u_ua = $&ivdd100_ua"
meas tran vres_min min v(vres) from=60u to=89.9u
echo "vres_min_step_v = $&vres_min"
* slew-boost comparator outputs (Y: down boost, Z: up boost; a gate above ~0.5 V = acting):
* settled regulation (50-60 us) and the two load steps
meas tran y_reg max v(xreg.y) from=50u to=60u
meas tran z_reg max v(xreg.z) from=50u to=60u
meas tran y_step max v(xreg.y) from=60u to=89.9u
meas tran z_step max v(xreg.z) from=90u to=119.9u
echo "boost_dn_gate_reg_v = $&y_reg"
echo "boost_up_gate_reg_v = $&z_reg"
echo "boost_dn_gate_step_v = $&y_step"
echo "boost_up_gate_step_v = $&z_step"
wrdata reg_model.txt v(vout) v(vres) v(xreg.g) v(en) ipass
.endc
.end
