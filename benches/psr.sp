arupump psr: supply rejection of the regulator alone at {iload}, tones on VDD and on a stand-in for the pump
* The drawn block alone (signoff/regulator.toml simulates its extraction), as benches/reg.sp:
* the regulator with its divider, the bias block for NBIAS and the 50 uA minimum-load sink,
* and the bench around them. Everything below but XREG and XBIAS belongs to the bench.
*
* Supply tones: harmonics 1,5,7,10,14,20,28,40,56,80,100,140 of f0 = 20 kHz (20 kHz to
* 2.8 MHz), avdd = 3 mV each, the phases of benches/loop.sp (a peak of 20 mV, 33 uV at t = 0),
* in series with the ideal supply on the regulator's VDD pin (node vdd). Measured over the
* whole period of f0 from 10 to 60 us by the Fourier integral of the record
* (arupump.measure.psr, the loop bench's measure): VDD -> VOUT rejection and VDD -> VRES gain
* per tone.
*
* Pump stand-in: a controlled source VRES0 = V0 + 2 (V(vdd) - {vdd}) through the pump's
* resistance Rp into the 100 pF reservoir (kit MIM): the doubler's low-frequency transfer,
* VRES ~ 2 VDD - I Rp, so the reservoir carries twice the supply tones, filtered by Rp and
* CRES as in the pump. Rp and V0 per corner as in benches/reg.sp (pump bench, schematic, run
* P3 of 2026-12-25: Rp 1.28 / 1.08 / 0.96 kohm at ss / tt / ff, V0 = mean VRES at 175 uA +
* Rp x 175 uA); the corner is told by its supply (1.62 / 1.80 / 1.98 V). It holds the
* low-frequency transfer at every tone; the pump's own transfer near its 10 MHz clock is in
* the loop bench of the whole circuit. No 20 MHz square wave here, unlike benches/reg.sp: its
* edges would force a 0.5 ns step over the 60 us that the 20 kHz tone needs, and its
* harmonics (multiples of 1000 f0) drop out of the measure anyway.
*
* Rest state: EN high and the tones at 33 uV of their sum from the start, so the operating
* point is the closed loop's settled state (no .ic needed without the square wave); the
* window starts once the tones' onset has died away (the measure refuses a drift over it,
* with the tones fitted).
*
* Maximum step tmax = 15 ns, the largest tried whose figures stay within 0.1 dB of a 2 ns
* run: every psr_* and vres_* figure within 0.074 dB of the 2 ns run at tt_1v80_27 0 and
* 100 uA, ss_1v62_m40 and ff_1v98_85 100 uA (worst at 2.8 MHz); at tt_1v80_27, 100 uA, 5 / 10
* / 20 / 40 ns gave 0.006 / 0.025 / 0.105 / 0.434 dB (signoff sim --at tmax=..., extracted
* regulator, 2026-12-26). Both loads at tt_1v80_27 take 7.7 CPU-seconds in one signoff sim.
.param iload=100u avdd=3m tmax=15n
.param corner_ss={vdd < 1.7}
.param corner_ff={vdd > 1.9}
.param rp={corner_ss ? 1283 : (corner_ff ? 958 : 1079)}
* pump bench at 175 uA: mean VRES (V) at ss / tt / ff
.param vres175={corner_ss ? 2.9707 : (corner_ff ? 3.7359 : 3.3583)}
.param v0={vres175 + rp*175u}

* --- supply: the corner's VDD with the tones in series (node vdd, the regulator's pin) ---
VDD vdd0 0 {vdd}
BVDDT vdd vdd0 v = {avdd}*(sin(2*pi*20k*time+3.1) + sin(2*pi*100k*time+0.1)
+ + sin(2*pi*140k*time+1.2) + sin(2*pi*200k*time+4.9) + sin(2*pi*280k*time+5.9)
+ + sin(2*pi*400k*time+0.6) + sin(2*pi*560k*time+3.0) + sin(2*pi*800k*time+2.8)
+ + sin(2*pi*1.12e6*time+0.1) + sin(2*pi*1.6e6*time+5.3) + sin(2*pi*2e6*time+3.7)
+ + sin(2*pi*2.8e6*time+2.6))

* --- pump stand-in (bench): twice the supply's tones on V0, behind Rp, into CRES ---
BV0 v0 0 v = {v0} + 2*(v(vdd) - {vdd})
RP v0 vres {rp}
XCRES vres 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6

* --- reference: 1.2 V through 10 kohm ---
VREF vref_src 0 1.2
RREF vref_src vref 10k

* --- bias: 2 uA from the bench into IBIAS; ENB low (enabled), a 1.8 V signal through 1 kohm ---
IIB 0 ibias 2u
VENB enb_src 0 0
RENB enb_src enb 1k
XBIAS 0 ibias enb nbias vout bias
.include cells/bias.spice

* --- enable: EN high, a clean {vdd} signal through 1 kohm (the tones are on the supply pin only) ---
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

.csparam tmax={tmax}
.save v(vdd) v(vout) v(vres)
* sparse solver
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 60u 0 $&tmax
let vdd = v(vdd)
let vout = v(vout)
let vres = v(vres)
wrdata psr.dat vdd vout vres
echo "t0 = 10e-6" > psr.par
echo "t1 = 60e-6" >> psr.par
echo "f0 = 20e3" >> psr.par
echo "tones = 1,5,7,10,14,20,28,40,56,80,100,140" >> psr.par
echo "settle_mv = 1" >> psr.par
.endc
.end
