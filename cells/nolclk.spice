* nolclk: plate drivers for the doubler's flying caps; complementary PA/PB crossing at or above VDD/2
* 1.8 V devices, L = 0.15 um; m = copies of one finger, ad=as=0.29*W, pd=ps=2*(W+0.29)
.subckt nolclk VDD VSS CLKG ENS PA PB

* stage 0: split. PB side an inverter (N 1, P 2.5 um: P/N 2.5 for equal edges)
XM0BN cb CLKG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0BP cb CLKG VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* PA side an always-on pass gate at twice the inverter's size (at equal size PA was ~40 ps late at ss)
XM0AN ca VDD CLKG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0AP ca VSS CLKG VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* stage 1: NAND with ENS (ENS low -> both plates low); series NMOS 2 um for the inverters' pull-down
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

* stage 4: plate drivers, N 40 um (~60 ohm at ss/1.62 V/-40 C: <= 5 ns edges on 40 pF), P 200 um:
* P/N 5 makes the rising plate edge faster, so the plates cross above VDD/2 (R6)
XM4AN PA a3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
XM4AP PA a3 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40
XM4BN PB b3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
XM4BP PB b3 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40

* crossing lock (R6): keepers at a quarter of the driving stage cross-couple a2/b2 and a3/b3, gated
* by ENS so that they agree with the rest state (no static current with ENS low)
* ENSB for the stage-2 keepers: minimum inverter, drives four 1 um gates
XMEN ensb ENS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEP ensb ENS VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* stage 2 keepers: b2 = NOR(a2, ENSB), a2 = NOR(b2, ENSB); series P 5 um each (2.5 um quarter-size
* pull-up, doubled for the series pair), parallel N 1 um
XK2AP1 k2a ENSB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XK2AP2 b2 a2 k2a VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XK2AN1 b2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2AN2 b2 ENSB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2BP1 k2b ENSB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XK2BP2 a2 b2 k2b VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XK2BN1 a2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2BN2 a2 ENSB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3 keepers: b3 = NAND(a3, ENS), a3 = NAND(b3, ENS); series N 8 um each (4 um quarter-size
* pull-down, doubled for the series pair), parallel P 10 um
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
