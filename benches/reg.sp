arupump reg: the regulator alone at {iload}, VRES from a stand-in for the pump
* The drawn block alone (signoff/regulator.toml simulates its extraction): the regulator with its
* divider, the bias block for NBIAS and the 50 uA minimum-load sink, and the bench around them.
* Everything below but XREG and XBIAS belongs to the bench.
*
* Pump stand-in: a DC source V0 and a 20 MHz square wave in series, through the pump's
* resistance Rp, into the 100 pF reservoir (kit MIM). Rp per corner from the pump bench
* (schematic, after the R5 and R6 repairs): 1.28 / 1.08 / 0.96 kohm at ss / tt / ff (signoff
* sim run P3 of 2026-12-25). V0 and the ripple per corner from the same runs at 175 uA:
* vres_mean_v and the peak-to-peak of VRES over the pump bench's window
* A): V0 = mean + Rp x 175 uA; the square wave's amplitude is set so that the reservoir's
* ripple, through Rp, is the pump's, scaled to this bench's pump load (the pass current
* 52.5 uA + {iload} and ~3 uA of amplifier current) as the pump's ripple scales with the
* charge it delivers each half period. The corner is told by its supply (1.62 / 1.80 / 1.98 V).
*
* Rest state: EN high from the start, so the operating point is the closed loop's settled
* state (G, NZ and VOUT follow from it). The operating point sees the square wave at its low
* level, 2*asq below its mean, so .ic holds VRES at its mean (V0 less Rp times the pump load)
* while it is found: the reservoir then starts where the ripple is centred. The measure takes
* whole ripple periods of [t0, t1] and refuses them unless settled: from this start VOUT is
* within 0.5 mV of its final mean by 4 us at every corner (runs of 12 us, extracted regulator,
* 0 and 100 uA, 2026-12-25), so the window is 4-7 us (60 ripple periods).
.param iload=100u
.param corner_ss={vdd < 1.7}
.param corner_ff={vdd > 1.9}
.param rp={corner_ss ? 1283 : (corner_ff ? 958 : 1079)}
* pump bench at 175 uA: mean VRES (V) and its ripple peak to peak (V) at ss / tt / ff
.param vres175={corner_ss ? 2.9707 : (corner_ff ? 3.7359 : 3.3583)}
.param vpp175={corner_ss ? 0.0543 : (corner_ff ? 0.0445 : 0.0493)}
.param ipump={52.5u + iload + 3u}
.param v0={vres175 + rp*175u}
* square wave through Rp into CRES: peak-to-peak at VRES = A*T/(2*Rp*C) for a half period
* T/2 = 25 ns (A = half the square's swing), with C = 100 pF
.param asq={vpp175*ipump/175u*2*rp*100p/50n}

VDD vdd 0 {vdd}

* --- pump stand-in (bench) ---
V0 v0 0 {v0}
VRIP v1 v0 pulse({-asq} {asq} 0 1n 1n 24n 50n)
RP v1 vres {rp}
XCRES vres 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
.ic v(vres)={v0 - rp*ipump}

* --- reference: 1.2 V through 10 kohm ---
VREF vref_src 0 1.2
RREF vref_src vref 10k

* --- bias: 2 uA from the bench into IBIAS; ENB low (enabled), a 1.8 V signal through 1 kohm ---
IIB 0 ibias 2u
VENB enb_src 0 0
RENB enb_src enb 1k
XBIAS 0 ibias enb nbias vout bias
.include cells/bias.spice

* --- enable: EN high, a 1.8 V signal ({vdd}) through 1 kohm ---
VEN en_src 0 {vdd}
REN en_src en 1k

* --- the regulator, loop closed (FBD tied to FB as at the top level) ---
XREG vres vout vref nbias en vdd 0 fb fb regulator

* --- decoupling on the rail: 500 pF of kit MIM (500 um x 500 um), bottom plate to ground ---
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500

* --- load: the next stage, a kit-transistor sink fed from the bench (as benches/fixture.spice) ---
ILD 0 ldref {iload}
XLD1 ldref ldref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XLD2 vout ldref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
RLD ldref 0 100meg

.save v(vout) v(vres) i(vdd) v(xreg.g) v(xreg.nz)
* sparse solver
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 7u 0 0.5n
let vout = v(vout)
let idd = -i(vdd)
wrdata reg.dat vout idd
echo "t0 = 4e-6" > reg.par
echo "t1 = 7e-6" >> reg.par
echo "period = 50e-9" >> reg.par
echo "vnom = 2.5" >> reg.par
echo "band_mv = 50" >> reg.par
echo "settle_mv = 2" >> reg.par
* the stand-in's figures, for the record: VRES mean and peak to peak over the window
meas tran vres_mean avg v(vres) from=4u to=7u
meas tran vres_max max v(vres) from=4u to=7u
meas tran vres_min min v(vres) from=4u to=7u
let vres_pp_mv = (vres_max - vres_min)*1e3
echo "vres_pp_mv = $&vres_pp_mv"
.endc
.end
