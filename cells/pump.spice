* pump: cross-coupled voltage doubler (Favrat, Deval and Declercq, "A high-efficiency
* CMOS voltage doubler", IEEE JSSC 1998). Flying caps C1 (top T1, bottom PA) and C2 (top
* T2, bottom PB) are driven in antiphase by nolclk. While PA is low, MN1 (gate on T2, which
* is then boosted) charges T1 to VDD and MP1 (gate on T2) is off; while PA is high, T1
* sits near 2*VDD, MP1 (gate on T2, now near VDD) delivers into CRES and MN1 is off.
* T1, T2 and VRES reach 2*VDD (up to 4 V): all switches are g5v0d10v5, L = 0.5 um.
*
* Switch sizes (from a DC probe of the kit models at ss/-40 C, W = 100 um, L = 0.5 um,
* |VDS| = 50 mV): NMOS with body at source 76 ohm at VGS = 1.3 V (771 ohm with body
* 1.62 V below the source); PMOS 614 ohm at VSG = 1.3 V. At the end of each phase the
* gate drive is only VRES - VDD (about 1.3-1.4 V at ss) for both kinds, so the PMOS sets
* the size. Settling: the charge path is C1 (36 pF at cap low) through the NMOS and the
* plate driver's NMOS; the delivery path is C1 in series with CRES (26 pF) through the
* PMOS and the plate driver's PMOS. Time constants below about 8 ns keep the pump in its
* slow-switching limit within 1-2 %: at cap low 1/(2 f C) = 1.40 kohm for the minimum
* of VRES, 1/(2 f C) - 1/(4 f (C + CRES)) = 1.20 kohm for its mean.
*
* NMOS body (R5): the NMOS pair sits in an isolated p-well (deep n-well) tied to VDD.
* At the end of charge its source (the top plate) is at VDD, so VSB = 0 and the
* threshold has no body-effect term. When a top plate drops below VDD at the start of
* its charge phase (by 2*VDD - VRES: 0.16-0.20 V in the pump bench), the p-well/n+
* junction is forward biased in the charging direction (VDD into the top plate): the
* MOS model's junction (ad/as) carries it, at most 1 nA in the pump bench. The deep
* n-well is tied to VDD too, so that the parasitic NPN (n+ top plate / p-well / deep
* n-well) collects from VDD, the charging direction, and not from VRES. The p-well/deep-n-well junction is at zero bias (both at VDD) and
* is not modelled; the deep-n-well/substrate junction is the kit diode XDDNW.
* PMOS n-wells (R6): each delivery PMOS sits in its own n-well, W1 or W2, held at the
* higher of its top plate and VRES by two cross-coupled auxiliary PMOS in the same well:
* MAk (top plate to well, gate on VRES) conducts when Tk is a threshold above VRES,
* which happens only at start-up, while VRES is still low; MBk (VRES to well, gate on Tk)
* conducts while Tk is a threshold below VRES, its charge phase. Between the two the well
* floats near VRES on its capacitance. With the well on VRES instead, the first plate
* edges after enable lifted a top plate up to 2*VDD above the low VRES and forward biased
* the drain-to-well junction by 1.09-1.17 V (15-39 mA in the model; notes/failures.md).
* The pump bench prints the highest forward voltage of any p+ to n-well junction (drain,
* source and the auxiliaries', into W1 and W2) at start-up and in operation.
* Junction areas: single finger per copy, ad = as = W*0.29, pd = ps = 2*(W+0.29).
.subckt pump VDD VSS PA PB VRES

* charge switches: 80/1 um (8 x 10/1 um). L = 1 um, not the 0.5 um minimum: this device's
* threshold falls with L (0.958 / 0.921 / 0.897 V at L = 0.5 / 1 / 2 um, ss/-40 C, VSB = 0,
* run V1), which lifts the end-of-charge overdrive at ss from 0.378 to 0.407 V (R5, pump
* bench run P3). 80 um keeps Rp at ss at 1.28 kohm; 100 and 120 um only add gate charge on
* the opposite top plate (runs P1, P2, notes/failures.md).
XMN1 VDD T2 T1 VDD sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
XMN2 VDD T1 T2 VDD sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8

* delivery switches: 240 um (24 x 10 um); ~250 ohm at VSG = 1.3 V, ss/-40 C;
* tau = 250 ohm x 26 pF ~ 6.5 ns. Gate charge ~0.45 pF on the opposite top plate
* (about 1.3 % of the flying cap: the top-plate parasitic that costs boost).
XMP1 T1 T2 VRES W1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24
XMP2 T2 T1 VRES W2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24

* well switches, top plate side: 200 um (20 x 10 um), gate on VRES. In operation Tk
* never rises a threshold above VRES and MAk is off; at start-up, while VRES is low, it
* ties the well to the top plate, which jumps by VDD in ~0.1 ns at each plate edge with
* VSG up to 2.8 V. The well (estimated ~0.45 pF: the junctions on VRES and the n-well to
* substrate) must follow within 0.5 V, and MAk's source junctions on Tk (~0.2 pF, about
* 0.5 % of the flying cap's boost) couple it up with the plate. It still lags the plate
* by 0.55-0.74 V for 0.1-0.3 ns in all at start-up (signoff/pending pump_start_junctions). Sizes tried (R6, notes/failures.md): 40 um lagged the plate by 0.93-0.99 V;
* a series pair (gate on VRES and on the opposite plate) that held the well's peak left
* the well floating low at rest and was pulled down by MBk each cycle (1.11 V at ss).
XMA1 W1 VRES T1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20
XMA2 W2 VRES T2 W2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20
* well switches, VRES side: 20 um (2 x 10 um); they return the well to VRES within each
* charge phase (VSG = VRES - VDD, 1.3-1.8 V) and carry only the well's charge.
XMB1 W1 T1 VRES W1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
XMB2 W2 T2 VRES W2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
* estimate: n-well to substrate of each well (~60 x 14 um for the 46 fingers, ~0.1 fF/um^2
* and ~0.3 fF/um of edge, rounded up; the kit has no n-well/substrate diode model)
CW1 W1 VSS 150f
* estimate: as CW1
CW2 W2 VSS 150f

* flying caps: 40 pF each, 20 units of 31.5 x 31.5 um (2.0 pF each at 2 fF/um^2);
* top plate (c0) on T1/T2, bottom plate (met3, c1) on the driven plate PA/PB.
* 40 pF sets Rp = 1/(2 f C) = 1.25 kohm nominal, 1.40 kohm at cap low, 10 MHz.
XC1 T1 PA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=20
XC2 T2 PB sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=20
* reservoir: 100 pF, 50 units; bottom plate on VSS. Each half period a flying cap
* connects at about 2*VDD: ripple ~ I/(2 f (C + CRES)) ~ 70 mV p-p at 175 uA, cap low;
* it is the regulator's input.
XCRES VRES VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=50

* deep n-well of the NMOS pair (about 30 x 25 um) to substrate, reverse biased by VDD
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
