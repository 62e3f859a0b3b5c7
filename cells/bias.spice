* bias: 2 uA reference diode, NBIAS for the regulator's tails, 50 uA minimum-load sink on VOUT
* ENB high (disabled) grounds NBIAS; ad=as=0.29*W, pd=ps=2*(W+0.29) on the total W
.subckt bias VSS IBIAS ENB NBIAS VOUT
* reference diode: 16/2 at 2 uA, weak/moderate inversion (tails' V_DSsat ~0.1 V); L = 2 for the sink's
* ratio across its larger V_DS; 32 um^2 for matching to the sink
XM0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NBIAS switch: low-Vt 2/0.35 (~10 kohm at V_SG ~0.93 V, ss/-40 C, where a standard pfet passes 15 nA);
* carries only NBIAS's gate charge; sees <= 1.98 V, so a 1.8 V device; well on IBIAS
XMS IBIAS ENB NBIAS IBIAS sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NBIAS clamp: 1/0.5, ENB high grounds NBIAS (every tail and the sink off)
XMC NBIAS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum-load sink: 400/2 = 25 x the diode = 50 uA (20 fingers of 20 um); its ~1.8 pF gate holds NBIAS
XMSK VOUT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=400 L=2 nf=20 ad=116 as=116 pd=800.58 ps=800.58
* estimate: NBIAS wire to the regulator, ~100 um of met1/met2
CWNB NBIAS VSS 20f
.ends bias
