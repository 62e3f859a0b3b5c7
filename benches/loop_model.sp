* loop_model -- MODEL bench: regulator loop gain with the pump's AVERAGED output (ideal V0 + Rp + CRES)
* The pump is stood in for by a bench-only averaged source: V0 = 2*VDD - vloss behind Rp with the
* 100 pF reservoir. This is a model figure for the datasheet's Bode plot; it gates no row (the
* phase-margin rows come from the whole transistor circuit). Loop broken at FB by a series AC
* source between the divider tap FBD and the pair input FB: T = -v(fbd)/v(fb).
* Rp per corner (pump's averaged resistance, to be replaced by the pump bench's figures):
* 1.5 kohm at ss (VDD 1.62), 1.3 kohm at tt (1.80), 1.2 kohm at ff (1.98).
.param iload=0
.param rp={vdd<1.7 ? 1500 : (vdd<1.9 ? 1300 : 1200)}
.param vloss=0.05
* vloss: the pump's switch and reverse-charge losses (budget 20 + 30 mV), kept in the model

Vdd vdd 0 {vdd}
* Rp as a node voltage, for the .control arithmetic
Vrp rpn 0 {rp}
* --- averaged pump (model) ---
V0 v0 0 {2*vdd-vloss}
Rp v0 vres {rp}
XCRES vres 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6

* --- reference: 1.2 V through 10 kohm ---
Vref vref_s 0 1.2
Rref vref_s vref 10k

* --- bias: 2 uA into IBIAS ---
Ibias vdd ibias 2u
XBIAS 0 ibias enb nbias vout bias

* --- enable: bench source through 1 kohm and a kit inverter pair (held high here) ---
Ven en_s 0 {vdd}
Ren en_s en_a 1k
XI1 en_a 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
XI2 enb 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* --- regulator, loop opened at FB ---
* VDD pin of the regulator through a 0 V probe (level-shifter inverter, boost comparators)
Vireg vdd vdd_reg 0
XREG vres vout vref nbias en vdd_reg 0 fbd fb regulator
Vinj fb fbd dc 0 ac 1

* --- load: kit-transistor sink (next stage), 1:1 nfet_g5v0d10v5 mirror fed with {iload} ---
* (its output at V_DS = 2.5 V against the diode's ~0.9 V sinks ~3 % more: 103-104 uA at 100u)
Iload vdd ld {iload}
XLD ld ld 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLO vout ld 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* --- 500 pF decoupling, kit MIM (w = l = 500 um), current probe in series ---
Vcl vout vcl 0
XCL vcl 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500

.control
set num_threads=1
op
let vout_v = v(vout)
let vres_v = v(vres)
let g_v = v(xreg.g)
let ivres = -i(V0)
let ipass = @m.xreg.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
let gm2 = @m.xreg.xmp.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm1 = @m.xreg.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let itail = @m.xreg.xm5.msky130_fd_pr__nfet_g5v0d10v5[id]
let vs_tail = v(xreg.s)
let iamp_ua = (ivres - abs(ipass))*1e6
echo "vout_v = $&vout_v"
echo "vres_v = $&vres_v"
echo "g_v = $&g_v"
echo "tail_vds_v = $&vs_tail"
let ipass_ua = abs(ipass)*1e6
echo "ipass_ua = $&ipass_ua"
echo "iamp_ua = $&iamp_ua"
let itail_ua = itail*1e6
echo "itail_ua = $&itail_ua"
let irep_ua = @m.xreg.xmrep.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
echo "irep_ua = $&irep_ua"
let ivdd_reg_ua = i(Vireg)*1e6
echo "ivdd_reg_ua = $&ivdd_reg_ua"
let vibias = v(ibias)
echo "vibias_v = $&vibias"
let isink_ua = @m.xbias.xmsk.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "isink_ua = $&isink_ua"
let vdrop = v(vres) - v(vout)
echo "pass_vsd_v = $&vdrop"
let gm2_ms = gm2*1e3
echo "gm2_ms = $&gm2_ms"
let gm1_us = gm1*1e6
echo "gm1_us = $&gm1_us"
let rp_ohm = v(rpn)
* Cc: five MIM units XCC1-XCC5 in parallel
let cc = @c.xreg.xcc1.c1[capacitance] + @c.xreg.xcc2.c1[capacitance] + @c.xreg.xcc3.c1[capacitance] + @c.xreg.xcc4.c1[capacitance] + @c.xreg.xcc5.c1[capacitance]
let rz = @r.xreg.xrz.x0.rbody[resistance] + @r.xreg.xrz.x0.rhead[resistance]
let cc_pf = cc*1e12
echo "cc_pf = $&cc_pf"
echo "rz_ohm = $&rz"
let inv_gm2 = 1/gm2
echo "inv_gm2_ohm = $&inv_gm2"
* zero of Rz-Cc: 1/(2 pi Cc (1/gm2 - Rz)); positive = right half-plane
let zero_mhz = 1/(2*PI*cc*(1/gm2 - rz))/1e6
echo "zero_mhz = $&zero_mhz"
let rhp_mhz = gm2/(2*PI*cc)/1e6
echo "rhp_zero_without_rz_mhz = $&rhp_mhz"
let gmeff = gm2/(1+gm2*rp_ohm)
set gmeff_s = "$&gmeff"
ac dec 40 1 100meg
let T = -v(fbd)/v(fb)
let tm = mag(T)
let tp = 180/PI*cph(T)
let tdb = db(T)
meas ac dc_gain_db find tdb at=1
meas ac ugf when tm=1 fall=1
meas ac ph_u find tp at=$&ugf
let pm = 180 + ph_u
echo "pm_deg = $&pm"
let ugf_khz = ugf/1e3
echo "ugf_khz = $&ugf_khz"
echo "dc_gain_db = $&dc_gain_db"
* CL and Cc as simulated at this corner (cap corner): CL from its probe at 10 kHz
let iclm = mag(i(Vcl))
let vom = mag(v(vout))
meas ac icl find iclm at=1e4
meas ac vcl find vom at=1e4
let cl = icl/(2*PI*1e4*vcl)
let cl_pf = cl*1e12
echo "cl_pf = $&cl_pf"
* p2 estimate from the op point: gm_eff/(2 pi CL), gm_eff = gm2/(1+gm2*Rp)
let p2_khz = $gmeff_s/(2*PI*cl)/1e3
let gmeff_ms = $gmeff_s*1e3
echo "gm_eff_ms = $&gmeff_ms"
echo "p2_khz = $&p2_khz"
* gain margin: the largest loop gain where the phase is at or below -180 deg (none in the
* band: printed as 400 dB); and the largest loop gain above 3 f_u (a second crossing if > 0 dB)
let below = tp le -180
let gcand = tdb*below - 400*(1-below)
meas ac gmax max gcand
let gain_margin_db = -gmax
echo "gain_margin_db = $&gain_margin_db"
let f3u = 3*ugf
meas ac hfpeak max tdb from=$&f3u to=100e6
echo "hf_gain_peak_db = $&hfpeak"
let fu_over_p2 = ugf/(p2_khz*1e3)
echo "fu_over_p2 = $&fu_over_p2"
.endc
.end
