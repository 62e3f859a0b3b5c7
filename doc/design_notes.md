# Design notes

The derivations behind the sizes in cells/*.spice, one section a block. The netlists keep a
short reason beside each device; the working is here. Each figure names where it comes from:
an op point or a model bench (loop_model, reg_model: the regulator on the pump's averaged
source, schematic), the pump bench (schematic), or the whole-circuit runs listed in
doc/design_review.rst. Figures from the model benches and op points were taken while the
blocks were sized, on the schematic; the sign-off figures of the extracted circuit are in the
README's results and in the datasheet.

## Top level (cells/arupump.spice)

```
CLK, EN -> ctrl -> CLKG, ENS -> nolclk -> PA, PB -> pump -> VRES
               \-> ENB -> bias -> NBIAS, 50 uA sink on VOUT
VRES, VREF, NBIAS, ENS -> regulator (with the divider) -> VOUT
```

Pins: VDD, VSS, CLK, EN, IBIAS, VREF, VOUT; VRES brought out for test; FBD and FB, the
divider's tap and the amplifier's feedback input, which the user ties together (one net). The
loop bench alone opens them to inject a test signal in series.

The top level is included by the whole-circuit decks and is not a cell; the blocks come from
their own files through the sign-off configuration. The wire loads between the blocks are
estimates: ideal capacitors to VSS, from route lengths of a floorplan with the blocks side by
side, at about 0.1 fF/um for met2 over substrate (10-50 fF a net).

## Regulator (cells/regulator.spice)

**Topology.** A two-stage Miller amplifier: NMOS pair M1 (FB) / M2 (VREF), PMOS mirror M3
(diode, on M1's drain) / M4 (on G), tail M5 from NBIAS; the second stage is the PMOS pass
device MP (VRES -> VOUT, gate G). Polarity: FB up -> more current in M1/M3 -> M4 pushes G up
-> MP less on -> VOUT down (design review R1). Compensation: Cc from G to VOUT in series with
Rz = 1/gm(MP) at the minimum load (52.5 uA: the 50 uA sink plus the 2.5 uA divider), which
cancels the right-half-plane zero gm2/Cc there and moves it into the left half-plane at
heavier load (gm2 rises, 1/gm2 - Rz < 0).

Every device on VRES, G, VOUT, the pair and its drains is g5v0d10v5 (VRES reaches ~3.9 V).
Junction areas: single-finger ad=as=0.29*W, pd=ps=2*(W+0.29); for nf>1 the same formula on the
total W (an upper bound: the extraction of layout/regulator.tcl gives the shared diffusions).
layout/regulator.tcl draws every device and the divider's; what sign-off simulates is that
extraction, with its wire capacitance (the schematic's estimated wire loads are gone). The
dummies drawn beside the input pair and the mirror are written in the schematic, so that LVS
compares like with like; each is off (gate on its source's rail) with drain and source on one
net.

**Currents** (loop_model op points, every corner, 0-100 uA, before the level shift of P1):
2.1-2.8 uA from VRES (tail 1.4 uA, mirror, replica and its limit bias), 0.9-1.1 uA from VDD
(boost comparators), no static current in the EN level shifter. The level shift MLA/MLF adds
I_MP/20 = 2.6-7.6 uA from VRES (below).

**Tail M5.** 11.5/2 against the bias diode's 16/2 at 2 uA gives 1.4 uA (1.39-1.42 uA at the
corners, op point). It sets gm1 in weak inversion: gm1 = 0.7 uA/(n U_T) = 11.8 uS (ff/85 C)
to 17.3 uS (ss/-40 C). beta gm1/(2 pi Cc) = 92.6 / 65.6 / 50.1 kHz at ss / tt / ff, which is
0.595 / 0.474 / 0.419 of p2 at 0 uA (p2 = gm_eff/(2 pi CL) = 155 / 138 / 120 kHz), inside the
0.6 p2 budget at its corner (ss/-40 C/cap low/0 uA; design review R8). Measured crossover
81.6 / 61.0 / 48.0 kHz (loop_model, with the divider's phase lead). A 2.25 uA tail gave a
phase margin of 66 deg and 94 mV steps but a crossover at 0.78 p2, so it was not taken.
V_DS = 0.25 V at ss/-40 C (>= 0.2 V).

**Input pair M1/M2.** W/L = 20/1 at 0.7 uA each, deep weak inversion (largest gm/I; V_GS near
Vth, so that the tail keeps V_DS >= 0.2 V at ss/-40 C). Area 20 um^2: sigma(dVT) =
8.2/sqrt(20) = 1.8 mV, i.e. 3.8 mV at VOUT (divided by beta). Single devices with
nf=2 (one mismatch draw each, no m=). The block's mismatch run (40 samples, loop_model op
point, schematic) gave sigma(VOUT) = 5.4-5.5 mV at every corner, worst sample 18 mV from
2.5 V. Drawn in common centroid, one diffusion of six 10/1 fingers: dummy, M1, M2, M2, M1,
dummy (ABBA), M1 and M2 sharing the source stripes S; in the extraction each M is two
fingers. The pair's dummies are the two end fingers, 10/1 each like the pair's, so that M1's
outer fingers see the same neighbours as the inner ones; gate on VSS, both stripes on D1
(shorted).

**Mirror M3/M4.** W/L = 2/10 at 0.7 uA, strong inversion (estimates: V_ov ~ 0.4 V, so
gm3/gm1 ~ 0.2; its sigma(dVT) ~ 1.8 mV on 20 um^2 refers to ~0.4 mV at the input, ~0.8 mV at
VOUT; its pole gm3/(Cgs3 + Cgs4) ~ 6 MHz, far above the crossover). Drawn as one diffusion of
four 2/10 fingers: dummy, M3, M4, dummy, M3 and M4 sharing the VRES source stripe, same
orientation. The dummies are 2/10 like M3/M4 (same neighbours for both), gate on VRES (off),
both stripes on the neighbouring drain (D1 beside M3, G beside M4).

**Pass device MP.** W/L = 1000/0.5 (40 fingers of 25 um). At 52.5 uA it is in weak inversion
(op point, V_SD = 0.5 V: gm = 0.995 mS at tt, 1.22 mS at ss/-40 C, 0.854 mS at ff/85 C;
gm/I ~ 19/V, the thick-oxide slope factor n ~ 2). At 152.5 uA, V_SG = 0.97 V (tt) and
1.15 V (ss) with V_SD = 0.1 V. loop_model at ss/100 uA: VOUT 2.503 V with VRES = 2.64 V
(V_SD 138 mV, DC loop gain 67 dB) and with VRES = 2.55 V (V_SD 47 mV, 47 dB); at
VRES = 2.50 V it is in dropout.

**Level shift MLA/MLF (supply rejection, design review P1).** Without it, above the dominant
pole Cc holds MP's gate to the quiet VOUT, so MP's V_SG takes all of VRES's tone (VRES carries
about twice VDD's below 1 MHz) and the rail passed VDD's tones on at -4 to +4 dB (runs L1, P1).
MP's gate is now G2, and between G (the Miller node, Rz + Cc to VOUT, unchanged) and G2 sit two
matched PMOS in series, VRES -> MLA -> G2 -> MLF -> VSS: MLA's gate is VB, MLF's gate G. One
current, one size, one V_SG (MLF in its own n-well on G2, so no body effect):
VRES - VB = G2 - G, hence V_SG(MP) = VRES - G2 = VB - G. With VB quiet, G alone sets the pass
current and G2 moves with VRES. VB is G2 low-passed (eight res_high_po_0p35 units, 2.97 Mohm,
into CB = 10.6 pF: 30 us, 5 kHz), so at DC V_SG(MLA) = V_SG(MP): MLA sits at MP's density
(50/0.5 against 1000/0.5: I0 = I_MP/20 = 2.6-7.6 uA from 0 to 100 uA) and stays saturated
(V_SD(MLA) = V_SG(MP) > V_ov). Below the filter's corner the level shift is a divider (G2
takes half of VRES's tone), where the loop gain is large. Limits of the tracking: G2's load to
the quiet side (MP's gate-drain capacitance) against the pair's 1/gm, and VB's residual tone.
The AC model (averaged pump) gave 22.2-27 dB over the corners and loads, the psr bench
(regulator alone, extracted, run PSX) 22.6-25.5 dB and the whole circuit (loop bench, run LP1)
23.1-24.4 dB. Side effect: with G2 following VRES, the pump's Rp no longer degenerates MP
(gm_eff was gm2/(1 + gm2 Rp)), so p2 rises from 120-155 kHz to ~0.9-1.8 MHz; Cc went from 16 to
8.8 pF (five 29.7 um units) for a crossover of 103-210 kHz with PM 83-98 deg (LP1). G now sits
one V_SG lower than before (G = VRES - 2 V_SG(MP)): 0.74 V at ss, 100 uA, against the pair's
source at 0.25 V (settle bench, run ST2).
*Start-up hold.* VB's 30 us would lag VRES's start-up ramp: MH (1/0.5, gate T) ties VB to G2
while T is low; MTR resets T while EN is low, and MTI (1/8 from PB, ~30 nA into CT = 0.55 pF,
~0.05 V/us) lets MH go once T nears G2 - |Vth|, 13-40 us after EN, when VRES is up.

**Nulling resistor Rz.** Rz = 1/gm(MP) at 52.5 uA, typical: gm = 0.995 mS (op point of MP
alone at tt, I_D = 52.5 uA, V_SD = 0.5 V), so 1/gm = 1005 ohm. res_high_po_1p41:
R = R_head + 326 ohm/sq (l + 0.247)/1.41 with R_head ~ 220 ohm; l = 3.13 um gives ~1.0 kohm at
tt. Corner spread, in the circuit at 0 uA (loop_model op points, ss / tt / ff): 1/gm = 800 /
999 / 1182 ohm against Rz = 851 / 1000 / 1144 ohm (Rz follows the res corner and
temperature), so the zero sits in the left half-plane at ss and tt and at +234 MHz (right
half-plane, far out) at ff; at 100 uA gm = 2.4-3.3 mS and the zero is at -12 to -20 MHz (left
half-plane).

**Miller capacitor Cc.** 16 pF (one 89.4 um square at 2 fF/um^2; 14.2-17.9 pF over the cap
corners), sized so that a 1.4 uA tail meets the 0.6 p2 budget at ss. The right-half-plane
zero gm2/Cc = 7.5-14 MHz at 0 uA (without Rz) is cancelled by Rz. The zero is 100 times above
the crossover, so Rz moves the phase margin by +0.35 deg only (loop_model with Rz shorted:
72.6 / 77.0 / 79.7 deg against 73.0 / 77.3 / 80.0 deg at ss / tt / ff, 0 uA). Bottom plate
(met3, the parasitic to substrate) on VOUT, the driven side. Drawn as nine kit-legal units
(the generator's largest side is 30 um) of 29.7 um: 9 x (29.7 + 0.15)^2 = 89.55^2 um^2, the
same capacitance as one 89.4 um unit (the kit model adds 0.15 um to each side); one mismatch
draw each.

**Slew boost, down** (start-up: FB << VREF pulls G down; design review R2). Offset pair MA
(VREF, 2/1) / MB (FB, 32/1, K = 16) on a 0.5 uA tail (MTA). MA's current is mirrored
(MPA/MPO) into Y against a 0.25 uA sink (MNY, half the tail): Y rises only when MA carries
more than half the tail, i.e. VREF - FB > n U_T ln(K) = 2.8 n U_T (~110 mV at FB at ss/-40 C,
~170 mV at ff/85 C, n ~ 2 for these devices; 230-360 mV at VOUT). In regulation MA carries
1/17 of the tail (8.5 times margin): Y sits at VSS and MDN is off (Y <= 13 mV through the
10 <-> 100 uA steps in reg_model, every corner). When on, MDN connects G to a 16 uA sink
(MLDN): ~1 V/us on Cc. The comparator's PMOS mirrors sit on VDD, not VRES: a g5v0d10v5 PMOS
with V_SD > 3 V shows impact-ionisation current as large as its channel current at ff/85 C,
which turned both boosts on in regulation when MPO/MPZ were on VRES. The mirror's 8/2 keeps
V_SG near |Vth|, so MA keeps V_DS = 0.28 V at ss/1.62 V/-40 C and 0.39 V at ff/1.62 V/85 C
(op points, in regulation).

**Slew boost, up** (overshoot: FB >> VREF pulls G up). The mirror image: MC (FB, 2/1) / MD
(VREF, 32/1) on 0.5 uA; MC's current (mirror on VDD) into Z against 0.25 uA (MNZ). Z high
switches MZI on, which draws 16 times the pass replica's current (MLUP, mirrored from MNRD)
through the PMOS mirror MPW/MPUP into G; the current fades as MP turns off, so the boost stops
itself before G reaches VRES (no wind-up of Cc the other way). Off in regulation (Z <= 24 mV
through the steps, every corner; no current in MPW). MPW/MPUP sit on VRES with V_SD ~ 1 V,
where impact ionisation is no trouble.

**Pass replica** (anti-wind-up for both boosts). MREP (1.25/0.5, gate on G) senses the pass
drive. Its V_SD (2.2-3.2 V) and width make it no exact replica: 0.50 uA at 52 uA of pass
current and 0.94-1.06 uA at 155 uA (op points, ss and ff), ~1/100-1/160 of MP. MNRD mirrors
it 2/12 into Y's sink: the down boost fades as the pass approaches ~200 uA (reg_model, 100 uA
load: 600-700 uA while the pump ramps, 170-190 uA in the final approach), so G is not driven
far past its final level while VRES still holds VOUT down; without it G fell to 0.63 V (ss)
and VOUT overshot to 2.82 V at the end of the pump's ramp. MNRD also sets the up boost's
current (MLUP, 16 times). Static cost 0.5-1.1 uA.

**Replica limit.** MPL (32 times the 0.25 uA diode MPPB) caps the replica at ~8 uA (by
ratio, not simulated alone). Without it, with VRES at 2.55 V (100 uA, ss) the regulator fell
into dropout and drew 62 uA from VRES (down boost 16 uA, the rest the unlimited replica with
G at 0.27 V), which held it there. In regulation MPL is in triode (0.5-1.1 uA against its
~8 uA). With the limit, VOUT holds 2.503 V at VRES = 2.55 V, 100 uA, ss (loop_model,
vloss = 0.45).

**Enable.** ENI (for the level shifter) is a 1.8 V inverter on VDD. The level shifter EN
(1.8 V) -> ENH (VRES domain) is a cross-coupled PMOS pair 1/1 against NMOS 4/0.5 (W/L 8
against 1), driven from VDD, with no static current. The G clamp MEN is on while EN is low
(ENH = 0) and holds G at VRES, so MP is off. With EN low, G sits at VRES in reg_model
(0-2 us), and V_SG of MP stayed <= 16 mV at every corner in an EN high/low/high run with the
same averaged pump (not one of the project's benches).

**Start-up slew limit and start pull-down** (design review P2; the section "start-up" of
cells/regulator.spice, drawn at the right end of the row). With EN low the pump is stopped
and VRES sits at 0 V, so at EN the pass device is fully on behind the ramping reservoir. Before
this section, at ss_1v62_m40 the pump lifted VRES at only ~0.35-0.4 V/us under 100 uA, VOUT
followed it in dropout while the down boost and the pair wound G to 0.05 V, and VOUT overshot
to 2.685 V once VRES overtook it; at tt the faster ramp (0.9 V/us) made FB read ~0.28 V high
through CFF's lead, the up boost lifted G early and VOUT sagged from 2.46 to 2.33 V (startup
bench and a diagnostic copy of it, extracted core; notes/failures.md).

- The limit: after EN the rail rises at most s* = I_b/(a b C_s). C_s (PMOS 50/13.6 in
  accumulation, gate on VOUT, well and stripes on SR: ~2 pF for every VOUT above SR - 0.2 V)
  carries C_s dVOUT/dt into the low-Vt diode MSD; MX copies it twice (a = 2) into the PMOS
  mirror MPD/MPO2 (b = 2), whose output meets the threshold sink MNS (2 uA, 16/2 from NBIAS)
  at KN: s* = 2 uA/(4 x 2 pF) ~ 0.25 V/us. The excess goes into the diode MKN and, 40 times
  through MKM, into the up boost's PMOS mirror MPW/MPUP, which lifts G: 320 uA of G current
  per V/us above s*, far above what the pair (1.4 uA) pulls, so the rail's slope stays near
  s*. MYS (20 times the excess) holds the down boost's output Y low meanwhile. 0.25 V/us is
  under what the pump can lift VRES at ss with 100 uA (so the pass device stays out of dropout
  and G is not wound down), and CFF's lead at that slope (~77 mV at FB) stays under the up
  boost's 110-170 mV trip. Margin: 20/2 (0.31 V/us) still starts clean at ss, 24/2
  (0.38 V/us) lets the pump fall behind and overshoots 171 mV (runs SA11, SA8).
- Low-Vt MSD and MX: SR must rise to the diode's conduction before the limit acts, pulling
  C_s's charge from the rail's rise; with g5v0d10v5 devices that took ~1 V of VOUT unlimited
  (run SA3). SR stays under 1 V, so 1.8 V devices. MSR (ENI) holds SR at VSS while EN is low
  (VOUT falls then, and would pull SR below VSS); presetting SR to VDD instead cost ~50 uA
  while disabled (run SA4).
- The pull-down: holding the rail at s* while VRES is steady takes Cc s* out of G (~4 uA with the
  former 16 pF, ~2.2 uA with 8.8 pF since the level shift), and
  the down boost fades through its replica above ~200 uA of pass current, at 100 uA of load
  already while ramping (before this section, the last ~0.4 V at ff closed at the pair's
  0.09 V/us: 13.9 us in run C4). MPO3 copies the down comparator's MA current (DA: ~0.03 uA at
  balance, 0.5 uA while VREF - FB is well over 2.8 n U_T) into DN against MNT (0.0625 uA, 1/4
  from NBIAS, twice MA's current at balance, so DN is at VSS in regulation), and MNG pulls 20
  times the excess out of G, up to 8.8 uA, fading as FB nears VREF. 40 times overshot 112 mV
  at ss (run SA7).
- In regulation, load steps and ripple nothing of it acts: SR sits below MSD's conduction (a
  step's ~0.1 V edge moves it ~0.09 V), KN and DN at VSS; it draws only MPO3's ~0.03 uA.
- Figures (startup bench, extracted core, runs SS): see the review table, P2. The start is
  slower at tt and ff than before (11.5 and 14.3 us at 100 uA against 9.6 and 13.9 us in run
  C4): the limit holds the ramp to ~0.25 V/us, and at ff the loop's own 3.3 us time constant
  closes the last ~0.3 V once CFF's lead has ended the pull-down.

**Power-up re-arm** (cells/regulator.spice, drawn at the right end of the row). A power-up
with EN tied to VDD is a start, also when VDD has been absent for only a few microseconds and
CT, CB, VRES and VOUT still hold charge; ENI never rises then, so the hold timer T and the
slew limit's SR need a reset of their own.

- The detector: MPR (0.5/20, gate on VDD, source on VRES) against MNR (1/1, gate on VDD) makes
  RST, which follows VRES while VDD is absent and sits at VSS once VDD is up. Its trip is at
  VDD = 0.53-1.08 V over the three corners and VRES = 1.5-3.9 V; in operation MPR's V_SG is
  VRES - VDD = 1.3-1.9 V and it passes 0.06-0.4 uA from VRES (dc sweep of the devices alone,
  run DET). MTP and MSP (1/0.5, gates on RST) put T and SR at VSS beside MTR and MSR.
- RST acts at the start of a dropout: the doubler's plates follow VDD down and VRES falls with
  them within VDD's 1 us fall (3.84 to 1.91 V at ff_1v98_85, 0 uA; run G1, schematic), so RST
  crosses MTP's threshold while VRES is still near 2 V or above. T then stays at VSS (MTI's
  bias PB has no current without NBIAS), VB follows G2 through MH, and the hold lasts its
  20-35 us after VDD's return. After a long dropout VRES and T are both near VSS, as at a start
  from rest.
- The enable clamp stays with EN: clamping G to VRES on RST as well raised the overshoot after
  the return (notes/failures.md, the dropout).
- Open: the return overshoots by 209-211 mV at ff_1v98_85, 0 uA (run C12, extracted), a
  restart's overshoot (design review P10); the mechanism is in notes/failures.md, the item in
  signoff/pending (dropout_overshoot).

## Divider (cells/divider.spice)

VOUT -> FB = 12/25 of VOUT (1.2 V at 2.5 V). 25 equal res_high_po_0p69 units, 13 on top and 12
below, so the ratio is set by unit count; drawn interleaved, top and bottom units
alternating, with one dummy at each end (layout/regulator.tcl). Unit l = 86 um: 125 squares,
~41 kohm at tt (33.5 kohm at ss/res low/-40 C, 49 kohm at ff/res high/85 C, from an op point
of one unit), so ~1.03 Mohm in all and ~2.4 uA at 2.5 V. Unit area 0.69 x 86 um (59 um^2)
for the 0.15 % ratio budget; not run alone: the block's mismatch run (40 samples, all
devices) gives sigma(VOUT) = 5.5 mV. Thevenin resistance at FB = 13 x 12/25 units ~ 256 kohm
(tt). Unit bodies (the p-substrate under the poly) on VSS.

**Feed-forward CFF** = 3.0 pF (MIM, as one 38.7 um square) across the top half. The FB node
carries ~0.75 pF (estimate: 0.6 pF wire plus the pair and boost gates and the units'
parasitics); CFF = 12/13 of that (0.7 pF) would only cancel its pole (~0.8 MHz). At 3 pF it
is a phase lead: zero 1/(2 pi R_top CFF) = 122 kHz (ss, res low) to 83 kHz (ff, res high),
pole ~1.7 times higher, next to the 48-85 kHz crossover. loop_model, averaged pump, 0 uA,
ss / tt / ff: phase margin 59.5 / 63.6 / 65.9 deg without CFF, 63.4 / 67.6 / 70.1 with
0.7 pF, 73.0 / 77.3 / 80.0 with 3 pF; no -180 deg phase crossing up to 100 MHz with 3 pF (gain
margin 17 dB without, 23-25 dB with 0.7 pF). The 10 -> 100 uA undershoot falls from 120 to
108 mV (reg_model, ss). Above the pole beta rises from 0.48 to ~0.8; the loop gain above
3 f_u stays below -10 dB at every corner and load. Cost: at start-up VOUT's fast rise couples
into FB through CFF and ends the down boost earlier (reg_model start-up 7.1-12.6 us with it,
8.6 us at ss without). Bottom plate (met3) on VOUT, the driven side. Drawn as two kit-legal
units (the generator's largest side is 30 um) of 27.32 um: 2 x (27.32 + 0.15)^2 = 38.85^2
um^2, the same capacitance as one 38.7 um unit (the kit model adds 0.15 um to each side).

## Pump (cells/pump.spice)

A cross-coupled voltage doubler (Favrat, Deval and Declercq, "A high-efficiency CMOS voltage
doubler", IEEE JSSC 1998). The flying caps C1 (top T1, bottom PA) and C2 (top T2, bottom PB)
are driven in antiphase by nolclk. While PA is low, MN1 (gate on T2, which is then boosted)
charges T1 to VDD and MP1 (gate on T2) is off; while PA is high, T1 sits near 2 VDD, MP1 (gate
on T2, now near VDD) delivers into CRES and MN1 is off. T1, T2 and VRES reach 2 VDD (up to
4 V): all switches are g5v0d10v5, L = 0.5 um. Junction areas: single finger per copy,
ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

**Switch sizes** (from a DC probe of the kit models at ss/-40 C, W = 100 um, L = 0.5 um,
|V_DS| = 50 mV): NMOS with body at source 76 ohm at V_GS = 1.3 V (771 ohm with body 1.62 V
below the source); PMOS 614 ohm at V_SG = 1.3 V. At the end of each phase the gate drive is
only VRES - VDD (about 1.3-1.4 V at ss) for both kinds, so the PMOS sets the size. Settling:
the charge path is C1 (36 pF at cap low) through the NMOS and the plate driver's NMOS; the
delivery path is C1 in series with CRES (26 pF) through the PMOS and the plate driver's PMOS.
Time constants below about 8 ns keep the pump in its slow-switching limit within 1-2 %: at
cap low 1/(2 f C) = 1.40 kohm for the minimum of VRES, 1/(2 f C) - 1/(4 f (C + CRES)) =
1.20 kohm for its mean.

- Charge switches MN1/MN2: 80/1 um (8 x 10/1 um), body at source (p-well on VDD). The first
  version was 60/0.5 um (~130 ohm at V_GS = 1.3 V, ss/-40 C; tau ~5 ns on 36 pF against the
  50 ns half period), which left 0.378 V of overdrive at the end of charge at ss against the
  0.4 V of R5. This device's threshold falls as L grows (reverse short-channel effect):
  0.958 / 0.950 / 0.936 / 0.921 / 0.897 V at L = 0.5 / 0.6 / 0.8 / 1 / 2 um (ss_1v62_m40,
  V_GS 1.38 V, V_SB 0; run V1, an operating-point deck through signoff sim, 2026-12-25). At
  L = 1 um, 80 um of width gives 0.407 V of overdrive at ss and Rp 1.283 / 1.079 / 0.958 kohm
  at ss / tt / ff (run P3, pump bench, 175 uA, schematic); 120 and 100 um (runs P1, P2) only
  added gate charge on the opposite top plate (nolclk's own current 122.6 and 117.5 uA at
  ff). Gate charge on the opposite top plate ~0.25 pF.
- Delivery switches MP1/MP2: 240 um (24 x 10 um), ~250 ohm at V_SG = 1.3 V, ss/-40 C;
  tau = 250 ohm x 26 pF ~ 6.5 ns. Gate charge ~0.45 pF on the opposite top plate (about
  1.3 % of the flying cap: the top-plate parasitic that costs boost).
- Flying caps: 40 pF each, 20 units of 31.5 x 31.5 um (2.0 pF each at 2 fF/um^2); top plate
  (c0) on T1/T2, bottom plate (met3, c1) on the driven plate PA/PB. 40 pF sets
  Rp = 1/(2 f C) = 1.25 kohm nominal, 1.40 kohm at cap low, 10 MHz.
- Reservoir CRES: 100 pF, 50 units, bottom plate on VSS. Each half period a flying cap
  connects at about 2 VDD: ripple ~ I/(2 f (C + CRES)) ~ 70 mV p-p at 175 uA, cap low; it is
  the regulator's input.

**NMOS body (design review R5).** The NMOS pair sits in an isolated p-well (deep n-well) tied
to VDD. At the end of charge its source (the top plate) is at VDD, so V_SB = 0 and the
threshold has no body-effect term. When a top plate drops below VDD at the start of its
charge phase (by 2 VDD - VRES: 0.16-0.20 V in the pump bench), the p-well/n+ junction is
forward biased in the charging direction (VDD into the top plate): the MOS model's junction
(ad/as) carries it, at most 1 nA in the pump bench. The deep n-well is tied to VDD too, so
that the parasitic NPN (n+ top plate / p-well / deep n-well) collects from VDD, the charging
direction, and not from VRES. The p-well/deep-n-well junction is at zero bias (both at VDD)
and is not modelled; the deep-n-well/substrate junction is the kit diode XDDNW (about
30 x 25 um).

**PMOS n-wells (design review R6).** Each delivery PMOS sits in its own n-well, W1 or W2,
held at the higher of its top plate and VRES by two cross-coupled auxiliary PMOS in the same
well: MAk (top plate to well, gate on VRES) conducts when Tk is a threshold above VRES, which
happens only at start-up, while VRES is still low; MBk (VRES to well, gate on Tk) conducts
while Tk is a threshold below VRES, its charge phase. Between the two the well floats near
VRES on its capacitance. With the well on VRES instead, the first plate edges after enable
lifted a top plate up to 2 VDD above the low VRES and forward biased the drain-to-well
junction by 1.09-1.17 V (15-39 mA in the model; notes/failures.md). The pump bench prints the
highest forward voltage of any p+ to n-well junction (drain, source and the auxiliaries',
into W1 and W2) at start-up and in operation.

- MA1/MA2, plate side: 200 um (20 x 10 um), gate on VRES. In operation Tk never rises a
  threshold above VRES and MAk is off; at start-up, while VRES is low, it ties the well to the
  top plate, which jumps by VDD in ~0.1 ns at each plate edge with V_SG up to 2.8 V. The well
  (~0.35-0.45 pF: the junctions on VRES, and the n-well to substrate, 57-66 fF at 3 V of
  reverse bias in the kit's model) must follow within 0.5 V, and MAk's source junctions on Tk
  (~0.2 pF, about 0.5 % of the flying cap's boost) couple it up with the plate. It still lags
  the plate at start-up by 0.53-0.71 V, over 0.5 V for 0.03-0.15 ns in all (run PJ2, with the
  kit's well junction; 0.55-0.74 V for 0.1-0.3 ns with the estimated linear capacitors, P3;
  signoff/pending pump_start_junctions). Sizes tried (R6, notes/failures.md):
  40 um lagged the plate by 0.93-0.99 V; a series pair (gate on VRES and on the opposite
  plate) that held the well's peak left the well floating low at rest and was pulled down by
  MBk each cycle (1.11 V at ss).
- MB1/MB2, VRES side: 20 um (2 x 10 um); they return the well to VRES within each charge
  phase (V_SG = VRES - VDD, 1.3-1.8 V) and carry only the well's charge.

**Well junctions (design review P3).** Each n-well's junction to the substrate is the kit's
sky130_fd_pr__model__parasitic__diode_ps2nw (XDW1/XDW2): a diode .model of the kit's ngspice
library, whose multipliers only that library's corner files set (0.98286 / 0.98954 at tt,
1.1178 / 1.0401 at ss, 0.84794 / 0.93896 at ff, typed in from
libs.tech/ngspice/corners/*/nonfet.spice). models/ps2nw.spice picks them from the combined
library's own corner value of the same junction (sw_nw_pw_cj), and calls the model through a
subcircuit of its name (signoff writes every kit device of a cell as a subcircuit call);
signoff/arupump.toml includes that file and the kit's model ([spice] include). Area and
perimeter: MP (24 fingers of 10/0.5), MA (20) and MB (2), each drawn by the kit's Magic
generator in its guard ring, are 21.25, 18.09 and 3.87 um wide and 12.97 um tall to the
n-well's edge; side by side in one well 43.2 x 13.0 um, 560 um^2 and 112 um: 115 fF at 0 V
and 62 fF at 3 V of reverse bias at tt (66 fF at ss, 57 fF at ff; a deck through signoff sim,
run DT), against the 150 fF estimate that it replaces. The combined library's pd2nw (the
"nwdiode" converted) holds the same junction parameters with its own corner multipliers
and gives within 5 % of it (0.6 % at tt). In
the pump bench the well-to-substrate junction stays 1.2-3.3 V reverse biased at ss (run PJD);
the isolated p-well to deep n-well junction is at zero bias (both on VDD) and is not
instanced. The pump bench prints the wells' peak forward junction current: ijfwd_start_ua
and ijfwd_run_ua (the n-wells: every p+ to n-well junction of MP, MA and MB, and the
well-to-substrate diode) beside vfwd_start_v and vfwd_run_v, and vpwfwd_start_v and
ipwfwd_start_ua for the isolated p-well (the NMOS sources on the top plates).

**Estimated parasitics.** CPA/CPB: the met3 bottom plate to substrate, 20000 um^2 at ~0.013 fF/um^2 plus
fringe and the plate-driver wire, rounded up to 0.5 pF. CT1/CT2: the top-plate wiring to the
four switches, 50 fF.

## Plate drivers (cells/nolclk.spice)

ENS low: PA = PB = low (rest). ENS high: PA = CLKG, PB = not CLKG, driven as complementary
edges that cross at or a little above VDD/2. Both low turns the waiting PMOS switch on
backwards; both high the delivering NMOS, which is 4 times narrower: the crossing leans high
(design review R6). Both paths have the same five stages:

```
PA: CLKG -> pass gate -> NAND(.,ENS) -> INV -> INV -> INV (plate driver)
PB: CLKG -> INV       -> NAND(.,ENS) -> INV -> INV -> INV (plate driver)
```

The always-on pass gate stands in for the inverter of the other path, so that each plate
edge passes through one stage of each kind. Tapered by about 4 a stage from the kit clock-gate
output to the plate driver. 1.8 V devices, L = 0.15 um throughout; single finger per
instance, ad = as = 0.29 W, pd = ps = 2 (W + 0.29); m = copies of one finger (no matching
needed: the paths are matched by design, not by device pairs).

- Stage 0, split: an inverter on the PB side; an always-on pass gate on the PA side, twice the
  inverter's size: at equal size the PA path was ~40 ps late at ss/-40 C (the pass gate adds
  its resistance to the clock gate's), though matched at ff (R6).
- Stage 1, gating with ENS (ENS low -> both NAND outputs high -> both plates low). Series
  NMOS at twice the width for the same pull-down as the inverters.
- Stages 2 and 3: a taper of 4 a stage (N 4 um, P 10 um; N 16 um, P 40 um), P/N 2.5 for
  equal rise and fall.
- Stage 4, plate drivers (N 40 um, P 200 um). The plate carries 40 pF whose top plate is
  clamped by a switch near the end of each edge: about 60 ohm at ss/1.62 V/-40 C gives a
  10-90 % edge of a few ns (<= 5 ns) and settles the charge transfer well within the 50 ns
  half period. P/N = 5, against 2.5 in the inner stages: the rising plate edge is made faster
  than the falling one, so that the plates cross above VDD/2 at every corner (R6). Below
  VDD/2 (both plates low) the waiting PMOS switch conducts backwards from VRES: with P/N = 2.5
  the plates crossed at 0.04 V on one edge at ss and the PMOS reverse current peaked at 5 mA;
  a crossing above VDD/2 turns the delivering NMOS on backwards instead, which is 4 times
  narrower.

**Crossing lock (R6).** The complementary nodes of stage 2 (a2, b2) and of stage 3 (a3, b3)
are cross-coupled by keepers at a quarter of the driving stage's strength. The split at stage
0 (pass gate against inverter) and the NAND left the two paths' delays unequal by up to
0.15 ns at ss (the plates crossed at 0.04 V on one edge and 0.99 V on the other); each keeper
pair holds its two nodes complementary, so that neither switches alone and the plate edges
start together. At rest (ENS low) a2 = b2 = low and a3 = b3 = high, so the keepers are gates
with ENS as their second input, not plain inverters, and agree with the rest state:
NOR(., ENSB) on stage 2 and NAND(., ENS) on stage 3, so that no static current flows at rest.
Stage 2 keepers: series P 5 um each (the 2.5 um of a quarter-size pull-up), parallel N 1 um.
Stage 3 keepers: series N 8 um each (the 4 um of a quarter-size pull-down), parallel P 10 um.
ENSB is a minimum inverter driving the four 1 um stage-2 keeper gates.

Wire loads (estimates, equal on both paths): 5 fF of short local wire on a2 and b2, 20 fF on
a3 and b3 (fanning out to the 40 + 200 um plate driver and the keepers), 5 fF on ENSB.

## Bias (cells/bias.spice)

A 2 uA reference diode, NBIAS for the regulator's tails, and the 50 uA minimum-load sink on
VOUT. ENB (1.8 V logic, high = disabled) opens the NBIAS switch and grounds NBIAS; the 2 uA
keeps flowing in the diode, so IBIAS stays at its operating voltage (no bench source in
compliance). No device sits on EN: an enable NMOS in series with the diode would starve NBIAS
in operation. All NMOS are nfet_g5v0d10v5 (the sink's drain is VOUT = 2.5 V); the switch is a
1.8 V low-Vt PMOS (it sees only IBIAS <= 1.1 V and ENB <= 1.98 V). Junction areas:
ad = as = 0.29 W, pd = ps = 2 (W + 0.29) on the total W (for nf > 1 an upper bound).

- Reference diode M0: W/L = 16/2 at 2 uA sits in weak/moderate inversion (V_GS = 0.72 / 0.82 /
  0.93 V at ff / tt / ss, op point), so the tails get V_DSsat ~ 0.1 V; L = 2 um keeps the
  sink's ratio against the V_DS difference (diode ~0.9 V, sink 2.5 V). 16 um x 2 um = 32 um^2
  for matching to the sink.
- NBIAS switch MS: low-Vt 1.8 V PMOS, on while ENB = 0 (V_SG = V_IBIAS ~ 0.93 V at
  ss/-40 C). A standard pfet_01v8 (1/0.5) passes only 15 nA there at V_DS = 0.1 V, an lvt
  1/0.35 5.3 uA (op points at ss/-40 C); the lvt 2/0.35 is ~10 kohm. It carries only the gate
  charge of NBIAS. Well on IBIAS.
- NBIAS clamp MC: ENB high grounds NBIAS, so every tail and the 50 uA sink turn off.
- Minimum-load sink MSK: 25 times the diode (400/2 against 16/2) = 50 uA; 20 fingers of
  20 um. Op points with VOUT = 2.5 V: 51.0 / 50.5 / 50.1 uA at ss / tt / ff; 40 mismatch
  samples at ss: 46.4-54.1 uA (sigma 1.8 uA), inside +-15 %.
- NBIAS needs no added capacitor: the sink's gate (~1.8 pF) already holds it against VOUT's
  steps, and it sets the enable time (estimate: 1.8 pF x 0.9 V / 2 uA ~ 1 us). CWNB is an
  estimate of the NBIAS wire to the regulator, ~100 um of met1/met2 (20 fF).

## Benches (benches/)

The whole-circuit decks (rail, step, startup, dropout, loop, settle) share
benches/fixture.spice; the runs named here are listed in doc/design_review.rst. Every figure
here is from the whole circuit with the regulator extracted and the other blocks schematic,
unless it says otherwise. The rail bench's maximum step is 2 ns: error within 0.002 mV, ripple
within 0.01 mV and supply current within 1.2 % of a 1 ns run at tt and ss, 100 uA, in 15-35 %
less time (run REF2; 1 ns had agreed with 0.5 ns within 0.02 mV, run REF).

**Integration and solver.** Gear integration with chgtol = 1e-16 C: ctrl's kit latches hold
internal nodes of a few fF whose charge the default 1e-14 C leaves outside step control, and
mismatch samples lost a capture or a latched level without it (notes/failures.md). About 200
of the 250 time points of a clock period fall in the 5 ns after each clock edge, with steps
down to 2 ps (rail bench, tt_1v80_27, 100 uA, run OPT). Looser step control (chgtol 1e-15 C,
trtol 14) took 0.60 of the Newton iterations and read every rail and step figure within
0.01 mV, but lost three pump deliveries in one loop run (run E1): it is not used. The sparse
solver is KLU (`.option klu`) in every deck without .noise, whose ngspice KLU path breaks:
the same Newton iterations to within one in 98610 and the same rail figures to every printed
digit as Sparse 1.3, 0.75 of its analysis time in a run alone (56.6 against 75.2 s, run SOLO),
but 0.96 of it with eight runs sharing the machine (77.7 against 80.8 s, run PAR): the runs
are then bound by memory, not by the solver.

**Settled start** (benches/start.spice, benches/settled.spice from `make settled`). EN high
from t = 0, the synchroniser and clock-gate latch preset, and every node that holds charge
(VOUT, VRES, G, the Rz-Cc node, the flying-capacitor plates, G2, VB, the hold timer T) at its
value at a rising clock edge after 60 us of the settle bench (benches/settle.sp). At 50 us
VRES still moved 1.1-1.3 mV in the last 5 us at ff_1v98_85, 10 and 100 uA, which the settle
measure refuses (run ST3): hence 60 us. The start check refuses a run whose .ic nodes sit more
than 1 mV off in all at t = 0.

**Per-sample start** (the rail deck with benches/dcpass.spice). A mismatch sample has its own
level: from the nominal state it first moved the wrong way and then settled with the loop's
time constant, R(t) = A*exp(-t/tau), tau 1.9-2.1 us, A 1.9-3.4 at ss_1v62_m40, 100 uA (run
MB3), so a 2 us window had to start at 7.5 us to hold 0.95 of every offset (runs MB3, W2).
The rail deck now runs one op first, with VRES held at its settled value and ctrl's ENS and
ENB held at their enabled levels through 1 ohm (open, 1e15 ohm, in the transient: op
ignores .ic, and under dynamic gmin stepping the latches lost their nodesets and the op
solved the regulator disabled); it adds this op's VOUT, G, the Rz-Cc node, G2 and VB less the
nominal circuit's own op at the same corner and load (op_NODE in benches/settled.spice, from
the same pass at the end of the settle bench) to the settled start, and runs the transient
from there. The dc pass moves VOUT by -1.38 / -5.82 / -6.60 / -7.78 mV in four samples whose
offsets at 15-17 us are -1.44 / -5.82 / -6.60 / -7.80 mV, and a window from t = 0 holds
1.016 / 1.001 / 1.000 / 1.003 of them (run W3, `make window`); the nominal run's dc pass
moves it by 0.003 mV. The window therefore starts at t_win = 1 us (ten clock periods after
t = 0) and ends at 3 us: the measure needs whole clock periods and its settled check (halves'
means within 0.8 mV), and a window wholly inside the band that has not settled is refused.
What the early window keeps of the start: the nodes that hold no .ic start at their op values
and settle over a few us, so at ss_1v62_m40, 100 uA the nominal run's 1-3 us window reads
error 6.752 mV and ripple 0.689 mV against 6.629 / 0.606 mV from 3 us, 6.574 / 0.570 mV from
7.5 us and 6.569 / 0.567 mV from 15 us (run W3; a sample alike, 8.240 / 0.738 against 8.031 /
0.605 mV). Both figures read high, on the side of their rows (at most 50 and 15 mV), by at
most 0.2 mV; a start at 3 us would halve that for 2 us more of each of the 46 runs.
Away from the corners that benches/settled.spice holds (make crossings) VRES is held at the
locked corner's value at the same supply, and those runs keep t_win = 35 us.

**Dropout** (benches/dropout.sp). Two runs from the settled start (the hold released): VDD
falls to 0 V in 1 us from t = 1 us, stays off for 9 us (run 1) or 30 us (run 2) and returns in
1 us. EN is tied to VDD through 100 ohm, so only VDD's absence can signal a new start. The
bench's sources follow VDD as a sensor's would: CLK's high level is VDD (100 ohm, 1 ns edges),
VREF is 1.2 V or 0.8 VDD, whichever is lower (10 kohm), IBIAS is 2 uA in proportion to VDD
below 1.2 V; the load sink and the 500 pF stay on VOUT. The post script prints each run's
recovery (VDD's return to VOUT's last entry into 2.5 V +-2 %, held 5 us), its overshoot after
the return, VOUT's minimum and VRES at the return, and recover_us, the worse run. Each run
ends t_after = 20 us after VDD's return, so it times a recovery of up to 15 us and refuses a
longer one as not settled (the row's limit is 20 us; the slowest recovery is 12.8 us at
ff_1v98_85, 100 uA, run C12, extracted). While VDD is off nothing switches: the 52 us run took
less analysis time than the 31 us one (208 against 234 s, ss_1v62_m40, 100 uA, schematic, run
F1). Its maximum step is 2 ns (tmax): against 1 ns the recovery moved by 0.001 us at
ff_1v98_85 and 0.08 us at ss_1v62_m40, 100 uA, the overshoot after the return by up to 6 mV
(round-off, as in the startup bench), in 0.84 of the time (runs M2 and F4, extracted).

**Start-up windows** (benches/startup.sp). VOUT last enters 2.5 V +-2 % at most 15.6 us after
t = 0 in run 1 (EN at 3 us) and 13.2 us in run 2 (ff_1v98_85, 100 uA, run C8); run 1 ends at
22 us and run 2's EN-high part at 20 us, each 5 us (three times the loop's slowest settling
time constant, 1/(2 pi 103 kHz) = 1.5 us) after that entry. Its overshoot at ss_1v62_m40,
100 uA moves within about +-1.6 mV with the solver's round-off (runs OPTS, KLU;
notes/failures.md).
