* benches/model_fixture.spice: the bench around the regulator for the error model's block
* runs (arupump/modelbench.py). Everything here but XREG and XBIAS belongs to the bench.
* The deck that includes it closes or opens the loop between FBD (divider tap) and FB (pair
* input) and sets the parameters below, all from earlier block runs at the same corner:
*   v0, rp   the pump's averaged output: open-circuit level and resistance (pump block run)
*   iload    the load on VOUT
*   asq      half the swing of the ripple run's square wave (0 in the DC, AC and noise runs)
* The pump stand-in is a DC source behind Rp into the 100 pF reservoir (kit MIM); Rp and the
* reference's 10 kohm are bench elements and are made noiseless (noisy=0), so that .noise
* holds the IP's devices and the load's (the reference's own noise is the reference's).

VDD vdd 0 {vdd}

* --- pump stand-in (bench): V0 behind Rp; AC 1 on V0 for the regulator's rejection; VRIP a
* square wave of +-asq at twice the 10 MHz clock for the ripple run (asq = 0 in the others) ---
V0 v0 0 dc {v0} ac 1
VRIP v1 v0 dc 0 pulse({-asq} {asq} 0 1n 1n 24n 50n)
RP v1 vres {rp} noisy=0
XCRES vres 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6

* --- reference: 1.2 V through 10 kohm ---
VREF vref_src 0 1.2
RREF vref_src vref 10k noisy=0

* --- bias: 2 uA into IBIAS; ENB low (enabled) through 1 kohm ---
IIB 0 ibias 2u
VENB enb_src 0 0
RENB enb_src enb 1k
XBIAS 0 ibias enb nbias vout bias

* --- enable: EN high ({vdd}) through 1 kohm ---
VEN en_src 0 {vdd}
REN en_src en 1k

* --- the regulator (extracted, with its divider); FBD and FB are joined or driven by the deck ---
XREG vres vout vref nbias en vdd 0 fbd fb regulator

* --- decoupling: 500 pF of kit MIM, bottom plate to ground ---
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500

* --- load: the next stage, a kit-transistor sink as in benches/fixture.spice ---
ILD 0 ldref {iload}
XLD1 ldref ldref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XLD2 vout ldref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
RLD ldref 0 100meg
