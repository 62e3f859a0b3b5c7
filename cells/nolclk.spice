* nolclk: plate drivers for the doubler's flying caps (bottom plates PA, PB).
* ENS low: PA = PB = low (rest). ENS high: PA = CLKG, PB = not CLKG, driven as
* complementary edges that cross at or a little above VDD/2 (both low turns the waiting
* PMOS switch on backwards, both high the delivering NMOS, which is 4 times narrower: the
* crossing leans high, R6). Both paths have the same five stages:
*   PA: CLKG -> pass gate -> NAND(.,ENS) -> INV -> INV -> INV (plate driver)
*   PB: CLKG -> INV       -> NAND(.,ENS) -> INV -> INV -> INV (plate driver)
* The always-on pass gate stands in for the inverter of the other path, so that each
* plate edge passes through one stage of each kind. Tapered by about 4 per stage from
* the kit clock-gate output to the plate driver. 1.8 V devices, L = 0.15 um throughout.
* Crossing lock: keepers cross-couple the two paths at stages 2 and 3 (see below).
* Junction areas: single finger per instance, ad = as = W*0.29, pd = ps = 2*(W+0.29);
* m = copies of one finger (no matching needed: the paths are matched by design, not
* by device pairs).
.subckt nolclk VDD VSS CLKG ENS PA PB

* stage 0: split. Inverter on the PB side; always-on pass gate on the PA side, twice
* the inverter's size: at equal size the PA path was ~40 ps late at ss/-40 C (the pass
* gate adds its resistance to the clock gate's), though matched at ff (R6).
XM0BN cb CLKG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0BP cb CLKG VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM0AN ca VDD CLKG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0AP ca VSS CLKG VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* stage 1: gating with ENS (ENS low -> both NAND outputs high -> both plates low).
* Series NMOS 2x width for the same pull-down as the inverters.
XM1AN1 na ca n1a VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1AN2 n1a ENS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1AP1 na ca VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM1AP2 na ENS VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM1BN1 nb cb n1b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1BN2 n1b ENS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1BP1 nb cb VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM1BP2 nb ENS VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* stage 2: x4 taper (N 4 um, P 10 um: P/N 2.5 for equal rise and fall)
XM2AN a2 na VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2AP a2 na VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XM2BN b2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2BP b2 nb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2

* stage 3: x4 taper (N 16 um, P 40 um)
XM3AN a3 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XM3AP a3 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
XM3BN b3 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XM3BP b3 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8

* stage 4: plate drivers (N 40 um, P 200 um). The plate carries 40 pF whose top plate
* is clamped by a switch near the end of each edge: about 60 ohm at ss/1.62 V/-40 C
* gives a 10-90 % edge of a few ns (<= 5 ns) and settles the charge transfer well
* within the 50 ns half period. P/N = 5, against 2.5 in the inner stages: the rising
* plate edge is made faster than the falling one, so that the plates cross above VDD/2
* at every corner (R6). Below VDD/2 (both plates low) the waiting PMOS switch conducts
* backwards from VRES: with P/N = 2.5 the plates crossed at 0.04 V on one edge at ss and
* the PMOS reverse current peaked at 5 mA; a crossing above VDD/2 turns the delivering
* NMOS on backwards instead, which is 4 times narrower.
XM4AN PA a3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
XM4AP PA a3 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40
XM4BN PB b3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
XM4BP PB b3 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40

* crossing lock (R6): the complementary nodes of stage 2 (a2, b2) and of stage 3 (a3, b3)
* are cross-coupled by keepers at a quarter of the driving stage's strength. The split at
* stage 0 (pass gate against inverter) and the NAND left the two paths' delays unequal by
* up to 0.15 ns at ss (the plates crossed at 0.04 V on one edge and 0.99 V on the other);
* each keeper pair holds its two nodes complementary, so that neither switches alone and
* the plate edges start together. At rest (ENS low) a2 = b2 = low and a3 = b3 = high, so
* the keepers are gates with ENS as their second input, not plain inverters, and agree
* with the rest state: NOR(., ENSB) on stage 2 and NAND(., ENS) on stage 3, so that no
* static current flows at rest.
* ENSB for the stage-2 keepers (minimum inverter; drives four 1 um gates)
XMEN ensb ENS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEP ensb ENS VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* stage 2 keepers: b2 = NOR(a2, ENSB), a2 = NOR(b2, ENSB); series P 5 um each (the
* 2.5 um of a quarter-size pull-up), parallel N 1 um
XK2AP1 k2a ENSB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XK2AP2 b2 a2 k2a VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XK2AN1 b2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2AN2 b2 ENSB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2BP1 k2b ENSB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XK2BP2 a2 b2 k2b VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XK2BN1 a2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2BN2 a2 ENSB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3 keepers: b3 = NAND(a3, ENS), a3 = NAND(b3, ENS); series N 8 um each (the 4 um
* of a quarter-size pull-down), parallel P 10 um
XK3AN1 b3 a3 k3a VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XK3AN2 k3a ENS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XK3AP1 b3 a3 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XK3AP2 b3 ENS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XK3BN1 a3 b3 k3b VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XK3BN2 k3b ENS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XK3BP1 a3 b3 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XK3BP2 a3 ENS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2

* wire loads on internal nets (equal on both paths)
* estimate: short local wire
CWA2 a2 VSS 5f
* estimate: short local wire
CWB2 b2 VSS 5f
* estimate: wire fanning out to the 40 + 200 um plate driver and the keepers
CWA3 a3 VSS 20f
* estimate: wire fanning out to the 40 + 200 um plate driver and the keepers
CWB3 b3 VSS 20f
* estimate: ENSB's wire to the four stage-2 keepers (static while pumping)
CWENSB ensb VSS 5f
.ends nolclk
