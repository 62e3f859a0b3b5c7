* bias: 2 uA reference diode, NBIAS for the regulator's tails, 50 uA minimum-load sink on VOUT.
* ENB (1.8 V logic, high = disabled) opens the NBIAS switch and grounds NBIAS; the 2 uA keeps
* flowing in the diode, so IBIAS stays at its operating voltage (no bench source in compliance).
* No device on EN: an enable NMOS in series with the diode would starve NBIAS in operation.
* All NMOS are nfet_g5v0d10v5 (the sink's drain is VOUT = 2.5 V); the switch is a 1.8 V low-Vt
* PMOS (it sees only IBIAS <= 1.1 V and ENB <= 1.98 V).
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29) on the total W (for nf>1 an upper bound until
* the layout's shared diffusions are extracted).
.subckt bias VSS IBIAS ENB NBIAS VOUT
* Reference diode: W/L = 16/2 at 2 uA sits in weak/moderate inversion (V_GS = 0.72/0.82/0.93 V
* at ff/tt/ss, op point), so the tails get V_DSsat ~ 0.1 V; L = 2 um keeps the sink's ratio against the
* V_DS difference (diode ~0.9 V, sink 2.5 V). 16 um x 2 um = 32 um^2 for matching to the sink.
XM0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NBIAS switch: low-Vt 1.8 V PMOS, on while ENB = 0 (V_SG = V_IBIAS ~ 0.93 V at ss/-40 C). A
* standard pfet_01v8 (1/0.5) passes only 15 nA there at V_DS = 0.1 V, an lvt 1/0.35 5.3 uA (op
* points at ss/-40 C); the lvt 2/0.35 is ~10 kohm. It carries only the gate charge of NBIAS. Well on IBIAS.
* It sees IBIAS <= 1.1 V and ENB <= 1.98 V: a 1.8 V device is in its range.
XMS IBIAS ENB NBIAS IBIAS sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NBIAS clamp: ENB high grounds NBIAS, so every tail and the 50 uA sink turn off.
XMC NBIAS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Minimum-load sink: 25 x the diode (400/2 against 16/2) = 50 uA; 20 fingers of 20 um.
* Op points with VOUT = 2.5 V: 51.0/50.5/50.1 uA at ss/tt/ff; 40 mismatch samples at ss:
* 46.4-54.1 uA (sigma 1.8 uA), inside +-15 %.
XMSK VOUT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=400 L=2 nf=20 ad=116 as=116 pd=800.58 ps=800.58
* NBIAS needs no added capacitor: the sink's gate (~1.8 pF) already holds it against VOUT's
* steps, and it sets the enable time (estimate: 1.8 pF x 0.9 V / 2 uA ~ 1 us).
* estimate: NBIAS wire to the regulator, ~100 um of met1/met2
CWNB NBIAS VSS 20f
.ends bias
