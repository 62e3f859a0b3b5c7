arupump pump: ctrl, nolclk and pump from rest, {iload} then {iload}/2 on VRES
* Clock: 10 MHz, 1 ns edges, through 100 ohm into ctrl's CLK; EN: a bench step (rest
* for 200 ns) through 1 kohm. ctrl (kit cells from rtl/ctrl.sv) gates the clock and
* synchronises EN, as in the whole circuit. Load: an nfet_g5v0d10v5 mirror fed from the
* bench (it stops sinking at 0 V); the sink's current is read through a 0 V bench
* source. The IP blocks have their own supply sources (VDDC: ctrl, VDDN: nolclk, VDDP:
* pump); the load reference has another (VDDL).
* Rest state: EN low for 200 ns clears ctrl's synchroniser, so ENS and the plates are
* low; no .ic (the plates are low and the cross-coupled switches carry no current). The
* operating point holds T1, T2 below VDD by the NMOS p-well junction's drop at leakage
* level (the p-well is on VDD), the PMOS wells on the top plates (their switches' gates
* are on VRES), and VRES near 0 V under the sink (below 1 uV in the runs: nothing feeds it), so the
* run also covers the pump's start from zero under full load.
* The figures (vout_min_v, vres_mean_v, rp_kohm, qrev_pc, irev_peak_ma, vfwd_start_v,
* vfwd_run_v, ijfwd_start_ua, ijfwd_run_ua, vpwfwd_start_v, ipwfwd_start_ua;
* arupump.measure.pump) come from the post script on pump.dat, and are the
* only figures the bench prints; the deck's own
* diagnostics go to pump_diag.log in the run folder, echoed from measured vectors: a
* measure that fails leaves its vector undefined and the echo or let that reads it stops
* the run with an error.
.param vsup={vdd}
VDDN vddn 0 {vsup}
VDDP vddp 0 {vsup}
VDDL vddl 0 {vsup}
VDDC vddc 0 {vsup}

VCLK clks 0 PULSE(0 {vsup} 25n 1n 1n 49n 100n)
RCLK clks clkin 100
VEN en_s 0 PWL(0 0 200n 0 201n {vsup})
REN en_s en_in 1k
XCTRL vddc 0 clkin en_in clkg ens enb ctrl
* estimate: ENB's wire to the bias block and its switch gates
CENB enb 0 20f
* estimate: wires ctrl -> nolclk (as in cells/arupump.spice)
CCLKG clkg 0 10f
CENS ens 0 30f

XNOL vddn 0 clkg ens pa pb nolclk
X1 vddp 0 pa pb vres pump

* load: 1:1 mirror, L = 4 um so that its output follows the reference at VDS ~ 3 V;
* reference {iload} (175 uA for the headroom row), halved at 5 us (20 ns ramp)
.param iload=175u
IREF vddl nref PWL(0 {iload} 5u {iload} 5.02u {iload/2})
XML1 nref nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XML2 vres_s nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
VAM vres vres_s 0

.save v(vres) v(pa) v(pb) v(clkg) v(ens) v(x1.t1) v(x1.t2) v(x1.w1) v(x1.w2) i(vam) i(vddn) i(vddp) v(vddp)
.save @m.x1.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.x1.xmp1.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.x1.xmp2.msky130_fd_pr__pfet_g5v0d10v5[ibd]
.save @m.x1.xmp1.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.x1.xmp2.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.x1.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x1.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.x1.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.x1.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vth]
.save @m.x1.xmn1.msky130_fd_pr__nfet_g5v0d10v5[ibs] @m.x1.xmn2.msky130_fd_pr__nfet_g5v0d10v5[ibs]
.save @m.x1.xma1.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.x1.xma2.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @m.x1.xmb1.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.x1.xmb2.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save @d.x1.xdw1.d0[id] @d.x1.xdw2.d0[id] @d.x1.xdw1.d0[capcur] @d.x1.xdw2.d0[capcur]

* sparse solver
.option klu
.control
set num_threads=1
* step: the plate edges take 0.1-0.2 ns, so the edge figures (reverse charge, skew,
* crossing) need a 0.05 ns maximum step and reltol 1e-4: at tt they then agree with a
* 0.02 ns run within 10 % (qrev) and 4 mV (crossing); a 0.2 ns step read the PMOS
* reverse charge 17 times low. VRES and Rp move by < 0.3 % between the steps.
option reltol=1e-4
tran 0.05n 9u 0 0.05n
* The design diagnostics (measures and the figures derived from them) go to pump_diag.log
* in the run folder, not to the printed line: the bench prints only the figures of its
* post script (VRES minimum and mean, Rp, reverse charge and peak reverse current,
* forward bias and the wells' forward junction current at start-up and in operation: the
* n-wells W1, W2, and the isolated p-well of the NMOS pair).
echo "* pump bench diagnostics, name = value (SI units unless the name says)" > pump_diag.log

* windows: whole clock periods; A at 175 uA after 2.8 us of pumping, B at 90 uA 2 us
* after the load step (the pump settles with Rp*CRES ~ 0.15 us)
let period = 100n
let ta0 = 3u
let ta1 = 5u
let tb0 = 7u
let tb1 = 9u
let vs = v(vddp)[0]

* reverse current through the PMOS switches (VRES back into T1/T2), positive when
* reverse. The model's [id] is the channel current's magnitude in either direction
* (ngspice reports it positive in forward and reverse mode alike), so the direction
* comes from the terminals: a channel carries current from its higher terminal to its
* lower one, so MPk conducts backwards exactly while V(Tk) < V(VRES).
let id1 = abs(@m.x1.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id])
let id2 = abs(@m.x1.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id])
let rev1 = pos(v(vres) - v(x1.t1))
let rev2 = pos(v(vres) - v(x1.t2))
let irev = id1*rev1 + id2*rev2
* net delivered current (forward minus reverse): its mean must equal the load's
let inet = id1*(1 - 2*rev1) + id2*(1 - 2*rev2)
* the NMOS switches' reverse current (top plate back into VDD, while V(Tk) > VDD):
* both plates high at an edge
let in1 = abs(@m.x1.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id])*pos(v(x1.t1) - v(vddp))
let in2 = abs(@m.x1.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id])*pos(v(x1.t2) - v(vddp))
let irevn = in1 + in2
* PMOS p+ to n-well forward voltage: each delivery PMOS and its well switches sit in
* their own well (W1, W2), whose p+ regions are the top plate and VRES; the highest of
* V(Tk) - V(Wk) and V(VRES) - V(Wk) over both wells
let f1 = v(x1.t1) - v(x1.w1)
let f2 = v(x1.t2) - v(x1.w2)
let f3 = v(vres) - v(x1.w1)
let f4 = v(vres) - v(x1.w2)
let f12 = (f1 + f2 + abs(f1 - f2))/2
let f34 = (f3 + f4 + abs(f3 - f4))/2
let vfwd = (f12 + f34 + abs(f12 - f34))/2
* NMOS source (top plate) below its p-well (VDD): body-source forward voltage
let b1 = v(vddp) - v(x1.t1)
let b2 = v(vddp) - v(x1.t2)
let vbs = (b1 + b2 + abs(b1 - b2))/2
* junction currents: delivery PMOS drain (T) and source (VRES) to their n-well (W),
* NMOS source (T) to p-well (VDD)
let jp = abs(@m.x1.xmp1.msky130_fd_pr__pfet_g5v0d10v5[ibd]) + abs(@m.x1.xmp2.msky130_fd_pr__pfet_g5v0d10v5[ibd]) + abs(@m.x1.xmp1.msky130_fd_pr__pfet_g5v0d10v5[ibs]) + abs(@m.x1.xmp2.msky130_fd_pr__pfet_g5v0d10v5[ibs])
* every junction of the two n-wells: the delivery PMOS's above, the well switches' p+ on the
* top plate (MAk's source) and on VRES (MBk's source; both drains are the well itself), and
* each well to the substrate (the kit's ps2nw diode, forward when the well is below VSS).
* These are conduction currents: the MOS model's [ibd]/[ibs] leave the junction charge out,
* while a diode's [id] in a transient holds its capacitance current too ([capcur], up to
* ~0.8 mA as the wells follow the plate edges, at 1.2-3.3 V of reverse bias at ss), so the
* ps2nw term is [id] - [capcur]. Magnitudes: a reverse-biased junction carries pA against the
* uA-mA of a forward one, so the sum is the wells' forward junction current.
let jwa = abs(@m.x1.xma1.msky130_fd_pr__pfet_g5v0d10v5[ibs]) + abs(@m.x1.xma2.msky130_fd_pr__pfet_g5v0d10v5[ibs])
let jwb = abs(@m.x1.xmb1.msky130_fd_pr__pfet_g5v0d10v5[ibs]) + abs(@m.x1.xmb2.msky130_fd_pr__pfet_g5v0d10v5[ibs])
let jws = abs(@d.x1.xdw1.d0[id] - @d.x1.xdw1.d0[capcur]) + abs(@d.x1.xdw2.d0[id] - @d.x1.xdw2.d0[capcur])
let ijw = jp + jwa + jwb + jws
let jn = abs(@m.x1.xmn1.msky130_fd_pr__nfet_g5v0d10v5[ibs]) + abs(@m.x1.xmn2.msky130_fd_pr__nfet_g5v0d10v5[ibs])
* both plates low / both high: max(PA, PB) and min(PA, PB)
let pmax = (v(pa) + v(pb) + abs(v(pa) - v(pb)))/2
let pmin = (v(pa) + v(pb) - abs(v(pa) - v(pb)))/2
let iddt = -(i(vddn) + i(vddp))

meas tran vres_min_a min v(vres) from=3u to=5u >> pump_diag.log
meas tran vm_a avg v(vres) from=3u to=5u >> pump_diag.log
meas tran vm_a1 avg v(vres) from=3u to=4u >> pump_diag.log
meas tran vm_a2 avg v(vres) from=4u to=5u >> pump_diag.log
meas tran vm_b avg v(vres) from=7u to=9u >> pump_diag.log
meas tran vm_b1 avg v(vres) from=7u to=8u >> pump_diag.log
meas tran vm_b2 avg v(vres) from=8u to=9u >> pump_diag.log
meas tran i_a avg i(vam) from=3u to=5u >> pump_diag.log
meas tran i_b avg i(vam) from=7u to=9u >> pump_diag.log
meas tran qrev_a integ irev from=3u to=5u >> pump_diag.log
meas tran qrev_b integ irev from=7u to=9u >> pump_diag.log
meas tran irev_pk max irev from=3u to=9u >> pump_diag.log
meas tran inet_a avg inet from=3u to=5u >> pump_diag.log
meas tran vfwd_run_max max vfwd from=3u to=9u >> pump_diag.log
meas tran vfwd_rest_v max vfwd from=0 to=200n >> pump_diag.log
meas tran vfwd_start_v max vfwd from=200n to=3u >> pump_diag.log
let ofw = pos(vfwd - 0.5)
meas tran ofw_st integ ofw from=200n to=3u >> pump_diag.log
meas tran vm_rest avg v(vres) from=100n to=200n >> pump_diag.log
meas tran idd_rest avg iddt from=100n to=200n >> pump_diag.log
meas tran vbs_max_v max vbs from=3u to=9u >> pump_diag.log
meas tran idd_a avg iddt from=3u to=5u >> pump_diag.log
meas tran idn_a avg i(vddn) from=3u to=5u >> pump_diag.log
meas tran idn_b avg i(vddn) from=7u to=9u >> pump_diag.log
meas tran idp_a avg i(vddp) from=3u to=5u >> pump_diag.log
meas tran vmin_b min v(vres) from=7u to=9u >> pump_diag.log
meas tran pmax_min min pmax from=3u to=9u >> pump_diag.log
meas tran qrevn_a integ irevn from=3u to=5u >> pump_diag.log
meas tran prest_max max pmax from=0 to=200n >> pump_diag.log
meas tran jp_pk max jp from=3u to=9u >> pump_diag.log
meas tran jp_start_pk max jp from=200n to=3u >> pump_diag.log
meas tran jp_rest max jp from=100n to=200n >> pump_diag.log
meas tran jn_pk max jn from=3u to=9u >> pump_diag.log
meas tran jn_start_pk max jn from=200n to=3u >> pump_diag.log
meas tran jws_start_pk max jws from=200n to=3u >> pump_diag.log
meas tran pmin_max max pmin from=3u to=9u >> pump_diag.log

* switch overdrive at the end of a phase (R5, R7): 1 ns before PA rises at 3.025 us,
* T1 ends its charge through MN1 and T2 its delivery through MP2
let vthn = @m.x1.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vthp = @m.x1.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vth]
let vgsn = v(x1.t2) - v(x1.t1)
let vsgp = v(x1.t2) - v(x1.t1)
meas tran vthn_e find vthn at=3.024u >> pump_diag.log
meas tran vgsn_e find vgsn at=3.024u >> pump_diag.log
meas tran vthp_e find vthp at=3.024u >> pump_diag.log
meas tran vsgp_e find vsgp at=3.024u >> pump_diag.log

* plate edges: first full period after ta0 (PA rises and PB falls, then the reverse)
let v10 = 0.1*vs
let v50 = 0.5*vs
let v90 = 0.9*vs
set v10 = "$&v10"
* time per edge with both plates above 90 % or both below 10 % of VDD
let ohi = pos(pmin - v90)
let olo = pos(v10 - pmax)
meas tran ohi_a integ ohi from=3u to=9u >> pump_diag.log
meas tran olo_a integ olo from=3u to=9u >> pump_diag.log
set v50 = "$&v50"
set v90 = "$&v90"
meas tran par10 when v(pa)=$v10 rise=1 td=3u >> pump_diag.log
meas tran par90 when v(pa)=$v90 rise=1 td=3u >> pump_diag.log
meas tran par50 when v(pa)=$v50 rise=1 td=3u >> pump_diag.log
meas tran pbf90 when v(pb)=$v90 fall=1 td=3u >> pump_diag.log
meas tran pbf10 when v(pb)=$v10 fall=1 td=3u >> pump_diag.log
meas tran pbf50 when v(pb)=$v50 fall=1 td=3u >> pump_diag.log
meas tran paf90 when v(pa)=$v90 fall=1 td=3u >> pump_diag.log
meas tran paf10 when v(pa)=$v10 fall=1 td=3u >> pump_diag.log
meas tran paf50 when v(pa)=$v50 fall=1 td=3u >> pump_diag.log
meas tran pbr10 when v(pb)=$v10 rise=1 td=3u >> pump_diag.log
meas tran pbr90 when v(pb)=$v90 rise=1 td=3u >> pump_diag.log
meas tran pbr50 when v(pb)=$v50 rise=1 td=3u >> pump_diag.log
meas tran tx1 when v(pa)=v(pb) rise=1 td=3u >> pump_diag.log
meas tran tx2 when v(pa)=v(pb) fall=1 td=3u >> pump_diag.log
meas tran vx1 find v(pa) at=tx1 >> pump_diag.log
meas tran vx2 find v(pa) at=tx2 >> pump_diag.log

let nper_a = (ta1 - ta0)/period
let nper_b = (tb1 - tb0)/period
let rp_kohm = (vm_b - vm_a)/(i_a - i_b)/1e3
let qrev_pc = qrev_a/nper_a*1e12
let qrev_b_pc = qrev_b/nper_b*1e12
let irev_a_ua = qrev_a/(ta1 - ta0)*1e6
let idd_ma = idd_a*1e3
let qrevn_pc = qrevn_a/nper_a*1e12
let both_high_ps = ohi_a/(2*(tb1 - ta0)/period)*1e12
let both_low_ps = olo_a/(2*(tb1 - ta0)/period)*1e12
let idd_nolclk_ma = -idn_a*1e3
* nolclk's supply also carries the charge that the plate drivers lift into the flying caps,
* about the pump's delivered current: its own current is the zero-load intercept of the line
* through the two loads
let idd_nolclk_own_ua = -(idn_a*i_b - idn_b*i_a)/(i_b - i_a)*1e6
let idd_pump_ma = -idp_a*1e3
let idd_over_ua = (idd_a - 2*i_a)*1e6
let i_a_ua = i_a*1e6
let inet_a_ua = inet_a*1e6
let jp_pk_ua = jp_pk*1e6
let jp_st_ua = jp_start_pk*1e6
let jp_rest_ua = jp_rest*1e6
let fwd_st_ns = ofw_st*1e9
let idd_rest_ua = idd_rest*1e6
let jn_pk_ua = jn_pk*1e6
let jn_st_ua = jn_start_pk*1e6
let jws_st_ua = jws_start_pk*1e6
let irev_pk_ma = irev_pk*1e3
let i_b_ua = i_b*1e6
let settle_a_mv = abs(vm_a2 - vm_a1)*1e3
let settle_b_mv = abs(vm_b2 - vm_b1)*1e3
let ovn_v = vgsn_e - vthn_e
let ovp_v = vsgp_e - abs(vthp_e)
let tr_pa_ns = (par90 - par10)*1e9
let tf_pb_ns = (pbf10 - pbf90)*1e9
let tf_pa_ns = (paf10 - paf90)*1e9
let tr_pb_ns = (pbr90 - pbr10)*1e9
let skew_r_ns = (par50 - pbf50)*1e9
let skew_f_ns = (paf50 - pbr50)*1e9
let vcross_r_v = vx1
let vcross_f_v = vx2

echo "vout_mean_a_v = $&vm_a" >> pump_diag.log
echo "vout_mean_b_v = $&vm_b" >> pump_diag.log
echo "vout_min_b_v = $&vmin_b" >> pump_diag.log
echo "i_a_ua = $&i_a_ua" >> pump_diag.log
echo "i_b_ua = $&i_b_ua" >> pump_diag.log
echo "qrev_b_pc = $&qrev_b_pc" >> pump_diag.log
echo "irev_mean_a_ua = $&irev_a_ua" >> pump_diag.log
echo "irev_peak_ma = $&irev_pk_ma" >> pump_diag.log
echo "inet_a_ua = $&inet_a_ua" >> pump_diag.log
echo "vfwd_start_v = $&vfwd_start_v" >> pump_diag.log
echo "vfwd_rest_v = $&vfwd_rest_v" >> pump_diag.log
echo "fwd_start_ns = $&fwd_st_ns" >> pump_diag.log
echo "vres_rest_v = $&vm_rest" >> pump_diag.log
echo "idd_rest_ua = $&idd_rest_ua" >> pump_diag.log
echo "jdrain_p_rest_ua = $&jp_rest_ua" >> pump_diag.log
echo "vbs_max_v = $&vbs_max_v" >> pump_diag.log
echo "jdrain_p_peak_ua = $&jp_pk_ua" >> pump_diag.log
echo "jdrain_p_start_peak_ua = $&jp_st_ua" >> pump_diag.log
echo "jsource_n_peak_ua = $&jn_pk_ua" >> pump_diag.log
echo "jsource_n_start_peak_ua = $&jn_st_ua" >> pump_diag.log
echo "jwell_sub_start_peak_ua = $&jws_st_ua" >> pump_diag.log
echo "qrev_nmos_pc = $&qrevn_pc" >> pump_diag.log
echo "both_high_ps = $&both_high_ps" >> pump_diag.log
echo "both_low_ps = $&both_low_ps" >> pump_diag.log
echo "plate_rest_max_v = $&prest_max" >> pump_diag.log
echo "idd_ma = $&idd_ma" >> pump_diag.log
echo "idd_nolclk_ma = $&idd_nolclk_ma" >> pump_diag.log
echo "idd_nolclk_own_ua = $&idd_nolclk_own_ua" >> pump_diag.log
echo "idd_pump_ma = $&idd_pump_ma" >> pump_diag.log
echo "idd_over_ua = $&idd_over_ua" >> pump_diag.log
echo "settle_a_mv = $&settle_a_mv" >> pump_diag.log
echo "settle_b_mv = $&settle_b_mv" >> pump_diag.log
echo "vgs_n_end_v = $&vgsn_e" >> pump_diag.log
echo "vth_n_end_v = $&vthn_e" >> pump_diag.log
echo "overdrive_n_v = $&ovn_v" >> pump_diag.log
echo "vth_p_end_v = $&vthp_e" >> pump_diag.log
echo "overdrive_p_v = $&ovp_v" >> pump_diag.log
echo "tr_pa_ns = $&tr_pa_ns" >> pump_diag.log
echo "tf_pb_ns = $&tf_pb_ns" >> pump_diag.log
echo "tf_pa_ns = $&tf_pa_ns" >> pump_diag.log
echo "tr_pb_ns = $&tr_pb_ns" >> pump_diag.log
echo "skew_r_ns = $&skew_r_ns" >> pump_diag.log
echo "skew_f_ns = $&skew_f_ns" >> pump_diag.log
echo "vcross_r_v = $&vcross_r_v" >> pump_diag.log
echo "vcross_f_v = $&vcross_f_v" >> pump_diag.log
echo "plate_max_min_v = $&pmax_min" >> pump_diag.log
echo "plate_min_max_v = $&pmin_max" >> pump_diag.log

set wr_singlescale
set wr_vecnames
let vres = v(vres)
wrdata pump.dat vres irev vfwd ijw vbs jn
echo "t_a0 = $&ta0" > pump.par
echo "t_a1 = $&ta1" >> pump.par
echo "i_a = $&i_a" >> pump.par
echo "t_b0 = $&tb0" >> pump.par
echo "t_b1 = $&tb1" >> pump.par
echo "i_b = $&i_b" >> pump.par
echo "period = $&period" >> pump.par
echo "settle_mv = 1" >> pump.par
.endc
.end
