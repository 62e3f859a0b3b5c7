* regulator: 2.5 V two-stage Miller post-regulator on VRES, PMOS pass as second stage
* g5v0d10v5 wherever VRES (to ~3.9 V) reaches; ad=as=0.29*W, pd=ps=2*(W+0.29) on the total W
.subckt regulator VRES VOUT VREF NBIAS EN VDD VSS FBD FB

* ---- divider: VOUT -> FBD = 12/25 VOUT ---------------------------------------------------
XDIV VOUT FBD VSS divider

* ---- first stage ------------------------------------------------------------------------
* tail: 11.5/2 against the bias diode's 16/2 at 2 uA -> 1.4 uA; sets gm1, so f_u <= 0.6 p2 at ss/0 uA
XM5 S NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=11.5 L=2 ad=3.335 as=3.335 pd=23.58 ps=23.58
* pair: 20/1 in deep weak inversion (largest gm/I, tail keeps V_DS >= 0.2 V); 20 um^2 for sigma(dVT) ~ 1.8 mV
* FB on M1 (mirror's diode side), VREF on M2 (G side): negative feedback; nf=2, drawn ABBA
XM1 D1 FB S VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 G VREF S VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pair dummies: the two 10/1 end fingers, gate on VSS, both stripes on D1 (in the schematic for LVS)
XMDP D1 VSS D1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror: 2/10, strong inversion (gm3/gm1 ~ 0.2 keeps its offset small at the input); pole ~6 MHz
XM3 D1 D1 VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 G D1 VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror dummies: 2/10 like M3/M4, gate on VRES (off), stripes on the neighbouring drain
XMDM1 D1 VRES D1 VRES sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDM2 G VRES G VRES sky130_fd_pr__pfet_g5v0d10v5 W=2 L=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- second stage: pass device ----------------------------------------------------------
* pass: 1000/0.5 (40 x 25 um) for dropout: V_SD ~ 0.1 V at 152.5 uA; holds VOUT down to VRES = 2.55 V (ss).
* Its gate is G2, G moved up by the level shift below: V_SG(MP) = VB - G, which VRES does not enter.
XMP VOUT G2 VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=0.5 nf=40 ad=290 as=290 pd=2000.58 ps=2000.58

* ---- VRES-referenced level shift, G -> G2 (supply rejection) ------------------------------
* MLA and MLF are one matched pair in series, VRES -> MLA -> G2 -> MLF -> VSS, so one current I0 and one
* V_SG: VRES - VB = G2 - G, i.e. V_SG(MP) = VRES - G2 = VB - G. With VB quiet (filtered below), the
* pass device's V_SG follows G alone and G2 moves with VRES: a tone on VRES no longer reaches the pass
* current, while G (the Miller node, Rz + Cc to VOUT) is unchanged. At DC VB = G2, so V_SG(MLA) = V_SG(MP).
* MLA: 50/0.5 (2 x 25 um, two of MP's fingers): I0 = I_MP/20 = 2.6-7.6 uA; gm keeps G2's pole > 3 MHz
XMLA G2 VB VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 nf=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
* MLF: the follower, matched to MLA; in its own n-well on G2 (no body effect: equal V_SG with MLA)
XMLF VSS G G2 G2 sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 nf=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
* VB = G2 low-passed: 8 res_high_po_0p35 units of 400 um (2.97 Mohm) into CB, 30 us (5 kHz): VB holds
* G2's DC (VRES's DC less V_SG(MP)) and none of its tones above ~10 kHz
XRLP1 G2 vb1 VSS sky130_fd_pr__res_high_po_0p35 l=400
XRLP2 vb1 vb2 VSS sky130_fd_pr__res_high_po_0p35 l=400
XRLP3 vb2 vb3 VSS sky130_fd_pr__res_high_po_0p35 l=400
XRLP4 vb3 vb4 VSS sky130_fd_pr__res_high_po_0p35 l=400
XRLP5 vb4 vb5 VSS sky130_fd_pr__res_high_po_0p35 l=400
XRLP6 vb5 vb6 VSS sky130_fd_pr__res_high_po_0p35 l=400
XRLP7 vb6 vb7 VSS sky130_fd_pr__res_high_po_0p35 l=400
XRLP8 vb7 VB VSS sky130_fd_pr__res_high_po_0p35 l=400
* CB: six 29.7 um MIM units, 10.6 pF (9.4-11.8 pF over the cap corners); bottom plate on VSS
XCB1 VB VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCB2 VB VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCB3 VB VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCB4 VB VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCB5 VB VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCB6 VB VSS sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
* hold: while H is low (EN low, and 20-35 us after EN) VB is tied to G2, so VB follows the start-up
* ramp of VRES instead of lagging it by 30 us (a lag of VB below G2 would turn MLA hard on and load
* VRES). MH 1/0.5: carries only CB's charge; body on G2. H is T through two inverters on VRES, so MH
* is fully on (gate at VSS) until T crosses about VRES/2 and then fully off, whatever G2 is
XMH VB H G2 G2 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* T's ramp: MTI 1/8 from PB (an eighth of MPPB's 2/2: ~30 nA) into CT (one 16 um MIM unit, 0.55 pF):
* ~0.05 V/us, so the hold ends 20-35 us after EN (or after power-up with EN high), VRES and VOUT settled
XMTI T PB VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT T VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* the two inverters T -> HB -> H on VRES: 1/4 devices, so the first passes at most ~1 uA while T
* ramps through its threshold
XMHP1 HB T VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN1 HB T VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP2 H HB VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN2 H HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MTR 1/0.5: ENI high (EN low) resets T to VSS
XMTR T ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- compensation: Rz in series with Cc, G -> VOUT ------------------------------------
* Rz: l = 3.13 um gives ~1.0 kohm = 1/gm(MP) at the 52.5 uA minimum load, tt (cancels the RHP zero)
XRZ G NZ VSS sky130_fd_pr__res_high_po_1p41 l=3.13
* Cc = 8.8 pF (7.9-9.8 pF over the cap corners): with the 1.4 uA tail, f_u ~ 120-230 kHz. The level
* shift keeps VRES's movement out of the pass device, so the pump's Rp no longer degenerates it and p2
* rises to ~1 MHz; the crossover can move up for loop gain where the supply is noisy (PM ~80 deg).
* Five 29.7 um units (generator's 30 um limit); bottom plate on VOUT, the driven side.
XCC1 NZ VOUT sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCC2 NZ VOUT sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCC3 NZ VOUT sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCC4 NZ VOUT sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7
XCC5 NZ VOUT sky130_fd_pr__cap_mim_m3_1 w=29.7 l=29.7

* ---- slew boost, down (start-up: FB << VREF pulls G down) --------------------------------
* comparator tail: 4/2 from NBIAS, 0.5 uA
XMTA SA NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* offset pair 2/1 against 32/1 (K = 16): trips at VREF - FB ~ 2.8 n*U_T (110-170 mV), off in regulation
XMA DA VREF SA VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB VDD FB SA VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* mirror on VDD, not VRES (impact ionisation at V_SD > 3 V); 8/2 keeps V_SG near |Vth|, MA's V_DS >= 0.28 V
XMPA DA DA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPO Y DA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Y's sink: 2/2, half the tail (0.25 uA): Y rises only when MA carries more than half
XMNY Y NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch 4/0.5: connects G to the boost sink
XMDN G Y NL VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* boost sink: 128/2 = 8 x the bias diode, 16 uA (~1 V/us on Cc)
XMLDN NL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=128 L=2 nf=8 ad=37.1 as=37.1 pd=256.6 ps=256.6

* ---- slew boost, up (overshoot: FB >> VREF pulls G up) ----------------------------------
* mirror image of the down boost: tail 4/2, offset pair 2/1 (FB) against 32/1 (VREF)
XMTC SC NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC DC FB SC VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD VDD VREF SC VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* mirror on VDD as MPA/MPO
XMPC DC DC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPZ Z DC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Z's sink: 2/2, half the tail
XMNZ Z NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch 4/0.5 into the replica-scaled source
XMZI NU Z NL2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 192/2 = 16 x MNRD: 16 x the pass replica's current, which fades as MP turns off (no wind-up)
XMLUP NL2 RP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=192 L=2 nf=12 ad=55.7 as=55.7 pd=384.6 ps=384.6
* PMOS mirror 20/1 on VRES into G (V_SD ~ 1 V here, no impact-ionisation trouble)
XMPW NU NU VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPUP G NU VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- pass replica: anti-wind-up for both boosts -----------------------------------------
* replica 1.25/0.5 on G2 (MP's gate): ~1/100-1/160 of MP's current (0.5 uA at 52 uA of pass current)
XMREP RP G2 RS VRES sky130_fd_pr__pfet_g5v0d10v5 W=1.25 L=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* limit bias: 0.25 uA diode MPPB (2/2), fed by MNPB (2/2 from NBIAS)
XMNPB PB NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPPB PB PB VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica limit: 64/2 = 32 x MPPB caps the replica at ~8 uA (keeps the regulator out of dropout lock)
XMPL RS PB VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=64 L=2 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* replica diode 12/2; MNRY 2/12 of it into Y's sink fades the down boost near ~200 uA of pass current
XMNRD RP RP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNRY Y RP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- enable: EN low ties G to VRES (pass off) --------------------------------------------
* ENI = not EN: minimum 1.8 V inverter on VDD
XMIP ENI EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENI EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* level shifter EN -> ENH (VRES): NMOS 4/0.5 against cross-coupled PMOS 1/1 (W/L 8:1); no static current
XMN1 X1 EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 ENH ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 X1 ENH VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 ENH X1 VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* G clamp 4/0.5: on while EN is low (ENH = 0), holds G at VRES so MP is off
XMEN G ENH VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* power-up re-arm: RST (on VRES) high while VDD is absent resets T and SR, as ENI does
* hazard: with EN tied to VDD, ENI never rises across a supply dropout
* MPR 0.5/20: weak pull-up, trip at VDD 0.53-1.08 V; 0.06-0.4 uA in operation
XMPR RST VDD VRES VRES sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MNR 1/1: holds RST at VSS while VDD is up
XMNR RST VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MTP, MSP 1/0.5: T and SR resets beside MTR and MSR
XMTP T RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP SR RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- start-up: output slew limit and start pull-down (a clean start, design review P2) -----
* After EN rises the rail may rise at most s* = I_b/(a b C_s) = 2 uA/(2 x 2 x 2 pF) ~ 0.25 V/us:
* slower than the pump lifts VRES under 100 uA at ss (the pass device stays out of dropout, so G
* is not wound down behind the ramping pump), and slow enough that CFF's lead on FB stays under
* the up boost's trip. C_s carries C_s dVOUT/dt into SR; the diode MSD and MX (x a) copy it into
* the PMOS mirror MPD/MPO2 (x b), which faces the threshold sink MNS at KN; only the excess goes
* into the diode MKN and, 40 times, through MKM into the up boost's PMOS mirror (MPW/MPUP), which
* lifts G. While the limit acts, MYS holds the down boost's comparator output Y low.
* Holding the rail at s* takes Cc s* ~ 2.2 uA out of G (Cc 8.8 pF, VRES steady): the start pull-down MNG
* gives up to 8.8 uA while FB is far under VREF and fades near it (the down boost fades above
* ~200 uA of pass current through its replica, at the 100 uA load already while ramping).
* In regulation, load steps and ripple SR sits below MSD's conduction and KN and DN at VSS; the
* only current is MPO3's copy of MA's ~0.03 uA into MNT.
* C_s: PMOS 50/13.6 (two 25 um fingers, the pass device's height) in accumulation: gate on VOUT,
* well and both stripes on SR (0.3-0.6 V); ~2 pF (680 um^2 at ~2.9 fF/um^2) for every VOUT above
* SR - 0.2 V. An NMOS gate cap is in depletion up to VOUT ~ SR + Vt, where the rail rose unlimited
XMCS SR VOUT SR SR sky130_fd_pr__pfet_g5v0d10v5 W=50 L=13.6 nf=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
* reset 1/0.5 on ENI: SR at VSS while EN is low (VOUT falling would pull SR below VSS)
XMSR SR ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode 2/1, low Vt: SR rises only 0.3-0.6 V before it conducts (a g5v0d10v5 diode let the rail
* rise ~1 V unlimited); SR stays under 1 V, so a 1.8 V device; MX 4/1 copies it twice (a = 2)
XMSD SR SR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX PD SR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS mirror on VDD 4/2 -> 8/2 (b = 2) into KN
XMPD PD PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO2 KN PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* threshold 16/2 from NBIAS = 2 uA (as the bias diode): s* ~ 0.25 V/us; 20/2 (0.31 V/us) still
* starts clean at ss, 24/2 (0.38 V/us) let the pump fall behind there (notes/failures.md)
XMNS KN NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* excess diode 1/1; MKM 40/1 = 40 x the excess into NU (lifts G by 320 uA per V/us above s*)
XMKN KN KN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKM NU KN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 20/1 on Y: 20 x the excess beats the 0.25 uA that MPO can set against MNY at most
XMYS Y KN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* start pull-down: MPO3 8/2 copies MA's current (DA: 0.03 uA at balance, 0.5 uA while VREF - FB
* is well over 2.8 n U_T) into DN against MNT, 1/4 from NBIAS = 0.0625 uA (twice MA's current at
* balance, so DN is at VSS in regulation)
XMPO3 DN DA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNT DN NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode 1/1; MNG 20/1 pulls 20 x (I_MA - 0.0625 uA), up to 8.8 uA, out of G (MNG 40/1 overshot at ss)
XMND DN DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG G DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends regulator
