* pump: cross-coupled voltage doubler (Favrat, Deval and Declercq, IEEE JSSC 1998), VDD -> VRES ~ 2*VDD
* Switches g5v0d10v5, L = 0.5 um (T1, T2, VRES reach 4 V); one finger a copy, ad=as=0.29*W, pd=ps=2*(W+0.29)
.subckt pump VDD VSS PA PB VRES

* charge switches: 80/1 um (8 x 10/1 um): L = 1 um for a threshold 37 mV under L = 0.5 um's, so
* 0.407 V of overdrive at the end of charge at ss (R5); body on VDD (isolated p-well): V_SB = 0
XMN1 VDD T2 T1 VDD sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
XMN2 VDD T1 T2 VDD sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8

* delivery switches: 240 um (24 x 10 um), ~250 ohm at V_SG = 1.3 V, ss/-40 C: tau ~6.5 ns on C1 in
* series with CRES; the PMOS sets the size. Each in its own n-well W1/W2 (R6)
XMP1 T1 T2 VRES W1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24
XMP2 T2 T1 VRES W2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24

* well switches, plate side: 200 um (20 x 10 um), gate on VRES; on only at start-up, ties the well to
* a plate that jumps by VDD in ~0.1 ns (40 um lagged it by 0.93-0.99 V)
XMA1 W1 VRES T1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20
XMA2 W2 VRES T2 W2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20
* well switches, VRES side: 20 um (2 x 10 um), return the well to VRES each charge phase; carry only
* the well's charge
XMB1 W1 T1 VRES W1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
XMB2 W2 T2 VRES W2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
* n-well to substrate of each well: the kit's junction sky130_fd_pr__model__parasitic__diode_ps2nw,
* a diode .model of the kit's ngspice library, called through the subcircuit of models/ps2nw.spice,
* which also sets its corner multipliers (signoff/arupump.toml includes both). Area and perimeter
* from the kit's Magic generator: MP (24), MA (20) and MB (2 fingers of 10/0.5), each drawn in its
* guard ring, are 21.25, 18.09 and 3.87 um wide and 12.97 um tall, n-well to the ring's edge; side
* by side in one well 43.2 x 13.0 um: 560 um^2, 112 um (115 fF at 0 V and 62 fF at 3 V reverse
* at tt in the model, against the 150 fF estimate it replaces)
XDW1 VSS W1 sky130_fd_pr__model__parasitic__diode_ps2nw area=560 perim=112
* as XDW1
XDW2 VSS W2 sky130_fd_pr__model__parasitic__diode_ps2nw area=560 perim=112

* flying caps: 40 pF each, 20 units of 31.5 um (2.0 pF): Rp = 1/(2 f C) = 1.25 kohm at 10 MHz
* (1.40 kohm at cap low); top plate (c0) on T1/T2, bottom plate (met3) on the driven PA/PB
XC1 T1 PA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=20
XC2 T2 PB sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=20
* reservoir: 100 pF, 50 units: ripple ~ I/(2 f (C + CRES)) ~ 70 mV p-p at 175 uA, cap low; bottom on VSS
XCRES VRES VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=50

* deep n-well of the NMOS pair to substrate, reverse biased by VDD: about 30 x 25 um (the 16
* fingers of 10/1 in the generator's guard ring are 22.6 x 12.6 um, with the n-well ring and
* the kit's spacings around the isolated p-well, rounded up). The isolated p-well to deep n-well
* junction (the kit's pw2dn) sits at zero bias, both on VDD, and is not instanced; the n+ to
* p-well junctions are the NMOS's own (ad, as)
XDDNW VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=750 perim=110

* estimate: met3 bottom plate to substrate, 20000 um^2 at ~0.013 fF/um^2 plus fringe
* and the plate-driver wire, rounded up
CPA PA VSS 0.5p
* estimate: as CPA
CPB PB VSS 0.5p
* estimate: top-plate wiring to the four switches
CT1 T1 VSS 50f
* estimate: as CT1
CT2 T2 VSS 50f
.ends pump
