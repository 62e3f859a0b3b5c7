* regulator: 2.5 V post-regulator on the pump's reservoir VRES.
* Two-stage Miller amplifier: NMOS pair M1 (FB) / M2 (VREF), PMOS mirror M3 (diode, on M1's
* drain) / M4 (on G), tail M5 from NBIAS; second stage = PMOS pass MP (VRES -> VOUT, gate G).
* Polarity: FB up -> more current in M1/M3 -> M4 pushes G up -> MP less on -> VOUT down.
* Compensation: Cc from G to VOUT in series with Rz = 1/gm(MP) at the minimum load (52.5 uA:
* 50 uA sink + 2.5 uA divider), which cancels the right-half-plane zero gm2/Cc there and moves
* it into the left half-plane at heavier load (gm2 rises, 1/gm2 - Rz < 0).
* Every device on VRES, G, VOUT, the pair and its drains is g5v0d10v5 (VRES reaches ~3.9 V).
* Junction areas: single-finger ad=as=0.29*W, pd=ps=2*(W+0.29); for nf>1 the same formula on
* the total W (an upper bound: the extraction of layout/regulator.tcl gives the shared diffusions).
* Drawn: layout/regulator.tcl draws every device below and the divider's; what sign-off simulates
* is that extraction, with its wire capacitance (the schematic's estimated wire loads are gone).
* Dummies drawn beside the input pair and the mirror are written in below, so that LVS compares
* like with like; each is off (gate on its source's rail) with drain and source on one net.
* The top level ties FBD (divider tap) to FB (pair input); the loop bench opens it.
* Currents (loop_model op points, every corner, 0-100 uA): 2.1-2.8 uA from VRES (tail 1.4 uA,
* mirror, replica and its limit bias), 0.9-1.1 uA from VDD (boost comparators), 0 static in the
* level shifter. Slew boost and EN path described at their devices.
.subckt regulator VRES VOUT VREF NBIAS EN VDD VSS FBD FB

* ---- divider: VOUT -> FBD = 12/25 VOUT ---------------------------------------------------
XDIV VOUT FBD VSS divider

* ---- first stage ------------------------------------------------------------------------
* Tail: 11.5/2 against the bias diode's 16/2 at 2 uA -> 1.4 uA (1.39-1.42 uA at the corners,
* op point). Sets gm1 in weak inversion: gm1 = 0.7 uA/(n*U_T) = 11.8 uS (ff/85 C) to 17.3 uS
* (ss/-40 C). beta*gm1/(2 pi Cc) = 92.6/65.6/50.1 kHz at ss/tt/ff = 0.595/0.474/0.419 of p2 at
* 0 uA (p2 = gm_eff/(2 pi CL) = 155/138/120 kHz), inside the 0.6*p2 budget at its corner
* (ss/-40 C/cap low/0 uA). Measured crossover 81.6/61.0/48.0 kHz (loop_model, with the
* divider's phase lead). A 2.25 uA tail gave PM 66 deg and 94 mV steps but a crossover at
* 0.78*p2, so it was not taken. V_DS = 0.25 V at ss/-40 C (>= 0.2 V).
XM5 S NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=11.5 L=2 ad=3.335 as=3.335 pd=23.58 ps=23.58
* Pair: W/L = 20/1 at 0.7 uA each, deep weak inversion (largest gm/I, V_GS ~ Vth so the tail
* keeps V_DS >= 0.2 V at ss/-40 C). Area 20 um^2: sigma(dVT) = 8.2/sqrt(20) = 1.8 mV, i.e.
* 3.8 mV at VOUT (/beta). Single devices with nf=2 (one mismatch draw each, no m=). The block's
* mismatch run (40 samples, loop_model op point, schematic) gives sigma(VOUT) = 5.4-5.5 mV at
* every corner, worst sample 18 mV from 2.5 V.
* Drawn in common centroid, one diffusion of six 10/1 fingers: dummy, M1, M2, M2, M1, dummy
* (ABBA), M1 and M2 sharing the source stripes S; in the extraction each M is two fingers.
XM1 D1 FB S VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 G VREF S VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Pair dummies: the two end fingers (10/1 each, the pair's size so that M1's outer fingers see
* the same neighbours as the inner ones), gate on VSS, both stripes on D1 (shorted).
XMDP D1 VSS D1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Mirror: W/L = 2/10 at 0.7 uA, strong inversion (estimates: V_ov ~ 0.4 V, so gm3/gm1 ~ 0.2;
* its sigma(dVT) ~ 1.8 mV on 20 um^2 refers to ~0.4 mV at the input, ~0.8 mV at VOUT; its pole
* gm3/(Cgs3+Cgs4) ~ 6 MHz, far above the crossover).
* Drawn as one diffusion of four 2/10 fingers: dummy, M3, M4, dummy, M3 and M4 sharing the
* VRES source stripe, same orientation.
XM3 D1 D1 VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 G D1 VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mirror dummies: 2/10 like M3/M4 (same neighbours for both), gate on VRES (off), both stripes
* on the neighbouring drain (D1 beside M3, G beside M4).
XMDM1 D1 VRES D1 VRES sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDM2 G VRES G VRES sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- second stage: pass device ----------------------------------------------------------
* MP: W/L = 1000/0.5 (40 fingers of 25 um). At 52.5 uA it is in weak inversion (op point,
* V_SD = 0.5 V: gm = 0.995 mS tt, 1.22 mS ss/-40 C, 0.854 mS ff/85 C; gm/I ~ 19/V, the
* thick-oxide slope factor n ~ 2). At 152.5 uA, V_SG = 0.97 V (tt) and 1.15 V (ss) with
* V_SD = 0.1 V. loop_model at ss/100 uA: VOUT 2.503 V with VRES = 2.64 V (V_SD 138 mV, DC loop
* gain 67 dB) and with VRES = 2.55 V (V_SD 47 mV, 47 dB); at VRES = 2.50 V it is in dropout.
XMP VOUT G VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=0.5 nf=40 ad=290 as=290 pd=2000.58 ps=2000.58

* ---- compensation: Rz in series with Cc, G -> VOUT ------------------------------------
* Rz = 1/gm(MP) at 52.5 uA, typical: gm = 0.995 mS (op point of MP alone at tt, I_D = 52.5 uA,
* V_SD = 0.5 V) -> 1/gm = 1005 ohm. res_high_po_1p41: R = R_head + 326 ohm/sq * (l + 0.247)/1.41
* with R_head ~ 220 ohm -> l = 3.13 um gives ~1.0 kohm at tt.
* Corner spread, in the circuit at 0 uA (loop_model op points, ss/tt/ff): 1/gm = 800/999/1182
* ohm against Rz = 851/1000/1144 ohm (Rz follows the res corner and temperature), so the zero
* sits in the left half-plane at ss and tt and at +234 MHz (right half-plane, far out) at ff;
* at 100 uA gm = 2.4-3.3 mS and the zero is at -12 to -20 MHz (left half-plane).
XRZ G NZ VSS sky130_fd_pr__res_high_po_1p41 l=3.13
* Cc = 16 pF (one 89.4 um square at 2 fF/um^2; 14.2-17.9 pF over the cap corners). Sized so that
* a 1.4 uA tail meets the 0.6*p2 budget at ss; the RHP zero gm2/Cc = 7.5-14 MHz at 0 uA
* (without Rz) is cancelled by Rz. The zero is 100x above the crossover, so Rz moves PM by
* +0.35 deg only (loop_model with Rz shorted: 72.6/77.0/79.7 deg against 73.0/77.3/80.0 deg at
* ss/tt/ff, 0 uA).
* Bottom plate (met3, the parasitic to substrate) on VOUT, the driven side.
* Drawn as nine kit-legal units (the generator's largest side is 30 um) of 29.7 um:
* 9 x (29.7 + 0.15)^2 = 89.55^2 um^2, the same capacitance as one 89.4 um unit (the kit model
* adds 0.15 um to each side); one mismatch draw each.
XCC1 NZ VOUT sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCC2 NZ VOUT sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCC3 NZ VOUT sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCC4 NZ VOUT sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCC5 NZ VOUT sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCC6 NZ VOUT sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCC7 NZ VOUT sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCC8 NZ VOUT sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCC9 NZ VOUT sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7

* ---- slew boost, down (start-up: FB << VREF pulls G down) --------------------------------
* Offset pair MA (VREF, 2/1) / MB (FB, 32/1, K = 16) on a 0.5 uA tail. MA's current is
* mirrored (MPA/MPO) into Y against a 0.25 uA sink (MNY, half the tail): Y rises only when MA
* carries more than half the tail, i.e. VREF - FB > n*U_T*ln(K) = 2.8 n*U_T (~110 mV at FB at
* ss/-40 C, ~170 mV at ff/85 C, n ~ 2 for these devices; 230-360 mV at VOUT). In regulation MA
* carries 1/17 of the tail (8.5x margin): Y sits at VSS and MDN is off (Y <= 13 mV through the
* 10 <-> 100 uA steps in reg_model, every corner). When on, MDN connects G to a 16 uA sink
* (MLDN): ~1 V/us on Cc. The comparator's PMOS mirrors sit on VDD, not VRES: a g5v0d10v5 PMOS
* with V_SD > 3 V shows impact-ionisation current as large as its channel current at ff/85 C,
* which turned both boosts on in regulation when MPO/MPZ were on VRES.
XMTA SA NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA DA VREF SA VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB VDD FB SA VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* PMOS mirror on VDD: 8/2 keeps V_SG near |Vth|, so MA keeps V_DS = 0.28 V at ss/1.62 V/-40 C
* and 0.39 V at ff/1.62 V/85 C (op points, in regulation)
XMPA DA DA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPO Y DA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNY Y NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN G Y NL VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLDN NL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=128 L=2 nf=8 ad=37.1 as=37.1 pd=256.6 ps=256.6

* ---- slew boost, up (overshoot: FB >> VREF pulls G up) ----------------------------------
* Mirror image: MC (FB, 2/1) / MD (VREF, 32/1) on 0.5 uA; MC's current (mirror on VDD) into Z
* against 0.25 uA (MNZ). Z high switches MZI on, which draws 16 x the pass replica's current
* (MLUP, mirrored from MNRD) through the PMOS mirror MPW/MPUP into G; the current fades as MP
* turns off, so the boost stops itself before G reaches VRES (no wind-up of Cc the other way).
* Off in regulation (Z <= 24 mV through the steps, every corner; no current in MPW).
XMTC SC NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC DC FB SC VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD VDD VREF SC VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMPC DC DC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPZ Z DC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNZ Z NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZI NU Z NL2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLUP NL2 RP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=192 L=2 nf=12 ad=55.7 as=55.7 pd=384.6 ps=384.6
* PMOS mirror on VRES into G (V_SD ~ 1 V, no impact-ionisation trouble)
XMPW NU NU VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPUP G NU VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- pass replica: anti-wind-up for both boosts -----------------------------------------
* MREP (1.25/0.5, gate on G) senses the pass drive. Its V_SD (2.2-3.2 V) and width make it no
* exact replica: 0.50 uA at 52 uA of pass current and 0.94-1.06 uA at 155 uA (op points, ss
* and ff), ~1/100-1/160 of MP. MNRD mirrors it 2/12 into Y's sink: the down boost fades as the
* pass approaches ~200 uA (reg_model, 100 uA load: 600-700 uA while the pump ramps, 170-190 uA
* in the final approach), so G is not driven far past its final level while VRES still holds
* VOUT down; without it G fell to 0.63 V (ss) and VOUT overshot to 2.82 V at the end of the
* pump's ramp. MNRD also sets the up boost's current (MLUP, 16x). Static cost 0.5-1.1 uA.
XMREP RP G RS VRES sky130_fd_pr__pfet_g5v0d10v5 W=1.25 L=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* Replica limit: MPL (32 x the 0.25 uA diode MPPB) caps the replica at ~8 uA (by ratio, not
* simulated alone). Without it, with VRES at 2.55 V (100 uA, ss) the regulator fell into
* dropout and drew 62 uA from VRES (down boost 16 uA, the rest the unlimited replica with G at
* 0.27 V), which held it there. In
* regulation MPL is in triode (0.5-1.1 uA against its ~8 uA). With the limit, VOUT holds
* 2.503 V at VRES = 2.55 V, 100 uA, ss (loop_model, vloss = 0.45).
XMNPB PB NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPPB PB PB VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPL RS PB VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=64 L=2 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMNRD RP RP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNRY Y RP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- enable: EN low ties G to VRES (pass off) --------------------------------------------
* ENB for the level shifter, a 1.8 V inverter on VDD.
XMIP ENI EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENI EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Level shifter EN (1.8 V) -> ENH (VRES domain): cross-coupled PMOS 1/1 against NMOS 4/0.5
* (W/L 8 against 1) driven with VDD. No static current. With EN low, G sits at VRES in
* reg_model (0-2 us), and V_SG of MP stayed <= 16 mV at every corner in an EN high/low/high run
* with the same averaged pump (not one of the project's benches).
XMN1 X1 EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 ENH ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 X1 ENH VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 ENH X1 VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* G clamp: on while EN is low (ENH = 0), holds G at VRES so MP is off.
XMEN G ENH VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends regulator
