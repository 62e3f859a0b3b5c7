# Design failures

## pump bench: reverse charge read as exactly zero (pump bench, first version with kit buffers in place of ctrl, schematic)
- Symptom: qrev_pc = 0 and the peak reverse current 0 at every corner, while the
  sum of the two PMOS currents averaged exactly to the load current.
- Cause: ngspice reports a BSIM4 device's [id] as the channel current's magnitude in
  both directions. A DC probe (pfet_g5v0d10v5, 240 um, tt) gave [id] = +1.869 mA
  with the current leaving the drain (reverse) and +1.286 mA with it entering
  (forward). Taking the reverse part as max(0, -[id]) never finds any.
- Fix: the direction comes from the terminals (a channel carries current from its
  higher terminal to its lower one): reverse current = |[id]| while V(Tk) < V(VRES).
  The bench prints the net delivered current (forward minus reverse) beside the load
  current as a check (176.33 against 176.32 uA at ss).

## pump bench: edge figures wrong at a 0.2 ns step (pump bench, first version with kit buffers in place of ctrl, schematic)
- Symptom: with tran 0.2n (max step 0.2 ns) the plates seemed to cross at 1.23 and
  1.47 V at tt (VDD/2 = 0.90 V), the NMOS reverse charge read 1.2 pC a cycle and the
  PMOS reverse charge 0.0046 pC. With 0.05 ns: 1.14/0.90 V, 0.38 and 0.083 pC.
- Cause: the plate edges take 0.1-0.2 ns (the top plate floats for most of each
  edge, so the driver sees about 1 pF), shorter than the step; the error control at
  reltol 1e-3 does not shorten the step enough across them.
- Fix: max step 0.05 ns and reltol 1e-4. At tt this agrees with a 0.02 ns run within
  10 % on the reverse charges and within 4 mV on the crossings (qrev 0.072 against
  0.079 pC, NMOS 0.30 against 0.31 pC, crossings 1.053/0.983 against 1.049/0.986 V).
  VRES minimum and Rp moved by less than 0.3 % between 0.2 and 0.02 ns. A run takes
  about 45 s instead of 14 s.

## Pump: drain-to-well forward bias at rest and at start-up (pump bench, first version with kit buffers in place of ctrl, schematic)
- Symptom: with ENS low and the 175 uA sink on, VRES rests at 0.01-0.69 V and the
  sink's current (7 uA ss, 115 uA tt, 163 uA ff) flows from VDD through the NMOS
  source/p-well junctions and the PMOS drain/n-well junctions (0.73-0.90 V forward).
  After ENS rises, the first plate edges forward bias the PMOS drain-to-n-well
  junctions by 1.05-1.17 V, with model junction peaks of 15 mA (ss), 27 mA (tt),
  39 mA (ff) and 25 mA (ff at 1.62 V, 85 C); above 0.5 V for 89-354 ns in all during
  the start. In steady operation the same junction sees at most 0.14-0.17 V.
- Cause: the n-well sits on VRES while a top plate jumps VDD above it; the 0.1-0.2 ns
  plate edges are faster than the PMOS channel and CRES can follow.
- Fix tried (not adopted; 0.2 ns step): each delivery PMOS in its own n-well biased
  to the higher of its top plate and VRES by two cross-coupled auxiliary PMOS. With
  10 um ones at tt: rest junction current 115 uA -> 0, start-up peak 33 -> 4.6 mA,
  time above 0.5 V 186 -> 4.9 ns, but each start-up edge still reaches 0.6-1.0 V for
  0.2-0.9 ns while the well lags. Open: a faster well switch, or a start-up that
  limits the plate swing until VRES is up. The substrate current of the parasitic
  PNP is not in the models.

## Pump R6: start-up forward bias and unequal plate crossings (pump bench, schematic; three attempts)
- Symptom: before the repair (runs base_ss, base_ff of the same command), the first plate edges after
  enable forward biased the PMOS drain-to-n-well junctions by 1.17 V (ss) and 1.09 V (ff)
  with model peaks of 15 and 39 mA, above 0.5 V for 588 and 290 ns in all; in operation
  the PMOS reverse current peaked at 4.99 mA on one clock edge at ss and 0.81 mA on the
  other (2.48 and 1.88 mA at ff). The plates crossed at 0.04 V on one edge at ss and at
  0.99 V on the other (VDD/2 = 0.81 V): 0.15 ns of skew between the PA and PB paths.
- Cause: the n-well sat on VRES, which is near 0 V at enable, while the 0.1 ns plate
  edges lift a top plate by VDD; and the two plate paths of nolclk (pass gate against
  inverter at stage 0, then the NAND) differ in delay at ss/-40 C, with rising plate edges
  30 % slower than falling ones, so the plates were both low for part of one edge.
- Runs: `signoff sim signoff/arupump.toml pump --corner C --out build/pumptry/N` of
  2026-12-25, schematic, 175 uA then 87.5 uA; ff_1v98_85 at 1.62 V is `--at vdd=1.62`.
  Figures: vfwd_start_v (highest p+ to n-well forward voltage from rest to 3 us),
  irev_peak_ma (PMOS reverse current peak, 3-9 us), vout_min_v, rp_kohm; from the
  diagnostics: time above 0.5 V at start-up, NMOS reverse charge (qrev_nmos_pc).
- Attempt 1 (commit 7fd20e8; runs a1_ss, a1_ff): each delivery PMOS in its own n-well
  (W1, W2) held at the higher of its top plate and VRES by two cross-coupled PMOS, the
  top-plate one 40 um with its gate on VRES, the VRES one 20 um with its gate on the top
  plate; nolclk: keepers (NOR with ENSB on stage 2, NAND with ENS on stage 3) that cross-
  couple the two paths, plate pull-up 160 -> 200 um. ss: vfwd_start 0.99 V, irev peak
  1.53 mA, VRES min 2.949 V, Rp 1.275 kohm; ff: 0.93 V, 1.54 mA, 3.721 V, 0.961 kohm.
  Start-up junction peak 69 uA (ss), 4.2 mA (ff). The well followed the top plate down
  every cycle (the gate on VRES is low at start-up) and lagged it by ~1 V on each 0.1 ns
  rising edge; crossings 0.56/1.01 V at ss (PA path still ~35 ps late), 1.21/1.29 V at ff.
  tt and ff at 1.62 V not run (the 0.5 V start-up bound was already missed at ss and ff).
- Attempt 2 (commit 7e1b15b; runs a2_ss, a2_ff): the top-plate well switch as a series
  pair of 120 um (gate on VRES, gate on the opposite plate), to hold the well at its peak;
  VRES-side switch 10 um; plate pull-down 64 -> 40 um (P/N 5), so that the plates cross
  above VDD/2. ss: vfwd_start 1.11 V, irev 1.16 mA, 2.943 V, 1.249 kohm; ff: 0.93 V,
  0.39 mA, 3.708 V, 0.948 kohm. Worse at start-up: at rest the well floated ~0.3 V below
  the plates (the pair is off while T1 = T2), and the VRES-side switch, whose source is
  the well while the well is the highest node, pulled the well down to a threshold above
  the low plate every cycle. Crossings 0.84/1.17 V (ss), 1.47/1.51 V (ff); NMOS reverse
  charge at ff 0.64 -> 1.39 pC a period. tt and ff at 1.62 V not run.
- Attempt 3 (commit 2b06016; runs a3_ss, a3_tt, a3_ff, a3_ff162): attempt 1's well
  switch with the top-plate PMOS 200 um (5 times wider, its source junctions on the top
  plate coupling the well up with it), VRES-side 20 um; attempt 2's P/N 5 plate drivers;
  the stage-0 pass gate twice the inverter's size (PA path ~40 ps late at ss).
  | corner | vfwd_start_v | > 0.5 V | irev_peak_ma | VRES min | Rp | NMOS qrev |
  |---|---|---|---|---|---|---|
  | ss_1v62_m40 | 0.547 V | 0.09 ns | 0.957 mA | 2.945 V | 1.287 kohm | 0.26 pC |
  | tt_1v80_27 | 0.611 V | 0.13 ns | 0.320 mA | 3.336 V | 1.081 kohm | 0.80 pC |
  | ff_1v98_85 | 0.740 V | 0.30 ns | 0.316 mA | 3.717 V | 0.958 kohm | 1.25 pC |
  | ff_1v98_85, 1.62 V | 0.595 V | 0.08 ns | 0.160 mA | 3.006 V | 0.979 kohm | 0.75 pC |
  Start-up junction peaks in the model 0.0001 uA (ss) to 64 uA (ff), against 15-39 mA
  before; rest current with the sink on 7-175 uA -> 0.0003 uA (ss), 13.7 uA (ff, leakage);
  in operation the p+ to n-well forward voltage is at most 0.037 V. Crossings 0.82/1.15 V
  (ss), 1.26/1.34 V (tt), 1.47/1.48 V (ff), 1.17/1.22 V (ff, 1.62 V). The same four runs
  repeated on the final netlist (ENSB's wire estimate added; runs f_ss, f_tt, f_ff,
  f_ff162) print the same figures to the printed digits. Whole circuit with this pump:
  `signoff sim signoff/arupump.toml settle --corner tt_1v80_27 --at iload=100u` regulates,
  VOUT 2.5029 V and VRES 3.364 V at 40 us; and `signoff sim signoff/arupump.toml rail
  --corner tt_1v80_27 --at iload=100u` (run f_rail_tt, starting from benches/settled.spice
  as made before this repair: VRES there 3.368 V against 3.364 V now) gives error 3.81 mV,
  ripple 3.27 mV, VDD current 0.389 mA. The same command also ran the 40 mismatch
  samples at tt: 37 within 11.0 mV, 3 refused as not settled (half-window means 2.3 mV
  apart against 2 mV), which is not a yield figure (the row is judged at ss).
- Fix (adopted): attempt 3. The R6 bound on reverse current (under 1 mA) is met at every corner,
  at ss by 4 %; the start-up bound (at most 0.5 V) is not: each start-up edge of the first
  ~0.5 us still leads the well by 0.55-0.74 V for 0.1-0.3 ns in all. The cost is a larger
  NMOS reverse charge at the edges (the plates now cross above VDD/2). Left open, in
  signoff/pending pump_start_junctions: plate edges slowed while VRES is below its working
  level (nolclk would need VRES or a start-up timer), or PMOS gates driven apart from the
  top plates.

## Pump: NMOS overdrive at the end of charge below 0.4 V at ss (pump bench, first version with kit buffers in place of ctrl, schematic)
- Symptom: at ss_1v62_m40, 1 ns before the plate edge, MN1 has VGS = 1.346 V and
  Vth = 0.964 V: 0.38 V of overdrive against the 0.4 V asked of a body-effect fix.
- Cause: with the p-well on VDD the body term is gone (VSB = 0); what remains is the
  ss/-40 C threshold of nfet_g5v0d10v5 against a gate drive of VRES - VDD.
- Fix (first version): none; L was taken to be at its best at the 0.5 um minimum. After the
  R6 repair the figure was 0.378 V (run f_ss), listed as pump_nmos_overdrive.
- Cause found later: nfet_g5v0d10v5's threshold rises as L shrinks (reverse short-channel
  effect): 0.958 / 0.950 / 0.936 / 0.921 / 0.897 V at L = 0.5 / 0.6 / 0.8 / 1 / 2 um
  (ss_1v62_m40, VGS 1.38 V, VSB 0; run V1: signoff sim of an operating-point deck, 2026-12-25).
- Attempts at L = 1 um (pump bench at the three corners, 175 uA, schematic, 2026-12-25):
  P1, W = 120 um: overdrive 0.3996 V at ss (short by 0.4 mV), VRES minimum 2.931 V, and
  nolclk's own current 122.6 uA at ff (over its 120 uA) from the larger gate charge on the
  top plates; P2, W = 100 um: 0.403 V, 117.5 uA at ff; P3, W = 80 um: 0.407 V at ss, nolclk's
  own current 75 / 88 / 112 uA, VRES minimum 2.939 V (2.945 V before), Rp 1.283 / 1.079 /
  0.958 kohm, peak reverse current 0.92 / 0.25 / 0.20 mA (0.96 / 0.32 / 0.32 before).
- Fix: P3 (80/1 um) is kept.

## bias: NBIAS switch too weak at ss/-40 C (reg_model bench, schematic, averaged pump)
- Symptom: after EN rose, VOUT stayed at 0.32 V at ss_1v62_m40 with 100 uA load; NBIAS
  crept up at ~10 mV/us (0.09 V at 8 us after EN) and the tails carried almost nothing.
- Cause: the NBIAS switch was a pfet_01v8 1/0.5 with V_SG = V_IBIAS = 0.93 V; at ss/-40 C
  its |Vth| is ~1 V and it passed 15 nA at V_DS = 0.1 V (op point).
- Fix: pfet_01v8_lvt 2/0.35 (an lvt 1/0.35 passes 5.3 uA there); start-up then 12.5 us
  with the first regulator cut.

## regulator: slew boost winds up while the pump ramps (reg_model bench, schematic, averaged pump)
- Symptom: at start-up (ss) the down boost pulled G to 0.63 V while VRES still held VOUT
  down; when the averaged pump finished its ramp VOUT followed VRES to 2.82 V, then dipped
  to 2.33 V after the up boost; 2 % band reached 12.5 us after EN.
- Cause: the boost acts on FB - VREF alone; while the pass is in dropout behind the
  ramping reservoir, the error never closes and G keeps falling (integrator wind-up on Cc).
- Fix: a pass replica (MREP on G) adds a sink to the comparator's output node, so the down
  boost fades once the pass drive reaches ~200 uA; the replica also scales the up boost.
  Start-up monotonic (peak 2.503 V at ss), 7.1-12.6 us after EN over the corners.

## regulator: both slew boosts on in regulation at ff/85 C (reg_model bench, schematic; model effect)
- Symptom: at ff_1v98_85 VOUT sat 27-46 mV low and the amplifier drew 10 uA; the down and
  up boost switches each carried ~3.5 uA against each other, with the comparator outputs Y
  and Z at 0.65 V instead of VSS.
- Cause: the comparators' PMOS mirror outputs (pfet_g5v0d10v5 2/2 on VRES) had V_SD of
  3.2 V; the model's impact-ionisation current there ([isub] = 196 nA) equalled the channel
  current (206 nA), so each output sourced twice its mirrored current and beat its 0.3 uA sink.
- Fix: the comparator mirrors moved to VDD (V_SD <= 2 V); Y and Z now sit at 3-24 mV in
  regulation and through the steps at every corner. The one PMOS on VRES still at high V_SD,
  the pass replica MREP (2.2-3.2 V), shows [isub] < 0.01 nA at ss and ff (op points, 0 uA).

## regulator: replica holds the block in dropout (loop_model bench, schematic, averaged pump)
- Symptom: with V0 = 2*VDD - 0.45 V (VRES 2.55 V at 100 uA, ss) the op point fell into
  dropout: VOUT 2.460 V, G 0.27 V, 62 uA drawn from VRES by the regulator itself.
- Cause: with G near VSS the unlimited pass replica drew tens of uA (and the down boost
  16 uA); the extra load pulled VRES further down, which holds the state.
- Fix: MPL (PMOS current limit, ~8 uA) in series with the replica. Same case now: VOUT
  2.503 V, VRES 2.551 V, 2.8 uA from VRES; at VRES 2.50 V it is in dropout with 4.9 uA.

## regulator: a capacitor from VRES to G as the fast path (loop_model and reg_model, schematic, averaged pump)
- Symptom: meant to let G follow VRES's droop; with 3.2/8/16 pF (MIM) the 10 -> 100 uA
  undershoot at ss rose from 114 to 119/125/136 mV and PM at ss/0 uA fell from 62.6 to
  61.4/59.8/57.4 deg.
- Cause: the capacitor loads G (non-Miller); the drop in the output pole outweighs the
  degeneration it removes.
- Fix: not adopted. The divider's feed-forward capacitor raised to 3 pF as a phase lead instead
  (final: PM 73.0 deg at ss/0 uA and 108 mV undershoot at ss).

## loop_model bench: a failed measure voided the run (loop_model bench)
- Symptom: with the 3 pF phase lead the run at 100 uA returned no figures: "measure f135 ...
  out of interval".
- Cause: the bench estimated p2 from the frequency where the loop phase reaches -135 deg;
  with the phase lead the phase never gets there, and a failed measure voids the figures.
- Fix: the bench prints p2 from the op point (gm_eff/(2 pi CL)) and a gain margin that
  reads 400 dB when the phase never reaches -180 deg in the band, instead of a measure
  that can fail.

## ctrl: a mismatch sample's synchroniser never released ENS (rail bench, schematic, tt)
- Symptom: in one of 40 mismatch samples at tt (seed 39), ENS stayed low for 11 us after
  EN rose: no plate clock, the pass held off, VOUT fell to 0 V and came back only at 12 us;
  the rail measure refused the window as not settled.
- Cause: numerical, not the cell: the same sample captures at the second clock edge with a
  0.1 ns maximum step, with reltol 1e-4, or with Gear integration; with the trapezoidal
  rule, a 0.5 ns maximum step and 30 us of run, the flop's master latch (0.36 um
  transmission gates) lost its capture. A shorter run of the same deck, whose step
  sequence differs, did not show it.
- Fix, first: `.option method=gear` in the whole-circuit bench fixture (benches/fixture.spice).
  The first whole signoff run with it still gave mismatch_yield 0.925: at ss_1v62_m40 three
  samples (8, 12, 14) lost a latched level (ENS or the gated clock) part-way through the run.
- Fix, final: `.option method=gear chgtol=1e-16` in the fixture. The latches' internal nodes
  (a few fF) hold charges below the default 1e-14 C tolerance, so the step control did not
  watch them; with 1e-16 C it does. The same three samples then regulate at 2.4963,
  2.4991 and 2.4896 V (rail bench, schematic, ss_1v62_m40, mismatch samples 8/12/14).

## step bench: baseline before the falling edge not settled (step bench, schematic, tt and ff)
- Symptom: the measure refused the 2 us baseline before the 100 -> 10 uA edge: its halves
  differed by 4.6 mV (tt, 8 us after the rising edge) and 3.7 mV (ff, 10 us after).
- Cause: after the undershoot VOUT recovers with the loop's time constant, 1/(2 pi f_u) =
  2.5 us at tt and 3.3 us at ff (f_u = 65 and 48 kHz), so 10 us is too short for a
  2 mV-settled baseline.
- Fix: 15 us at 100 uA before the falling edge (the deck runs 45 us). The settle limit
  (2 mV) is unchanged.

## ctrl netlist: kit cells missing from the included netlist (make rtl)
- Symptom: ngspice stopped on `unknown subckt ... sky130_fd_sc_hd__and2_0` when the
  configuration included the generated ctrl netlist as it is; earlier, conb_1's unused LO
  output was refused as an unconnected pin.
- Cause: a netlist given to signoff by path is included as it is, so the kit cells it
  instantiates are not supplied; the Liberty view of conb_1 lists only HI.
- Fix: tools/netlist_spice.py copies the kit's .subckt text of each cell it uses after the
  module, and gives an unused output a net of its own (inputs must still be connected).

## layout: a planted fault's layout shorted VREF to FB (signoff run signoff/regulator.toml, faults, 2026-12-25)
- Symptom: the R1 fault (pair gates FB and VREF traded in layout/regulator.tcl) could not be
  extracted: "the ports VREF and FB are shorted"; the layout fault shorted VSS to FB. A
  hierarchical extraction of the same patched GDS by hand showed no short.
- Cause: signoff rebuilds a fault with `make layout` in a copy of the project that holds the
  earlier build/layout/*.mag; Magic's `load regulator` read the old top cell from disk and the
  script drew the patched wiring over the old one, so both gate wirings were there.
- Fix: `make layout` empties build/layout first and the script deletes any .mag before it
  draws. Both faults then extract; the layout fault fails LVS on the extra gate on FB.

## reg bench: the R1 fault was refused, not caught (signoff run signoff/regulator.toml, faults, 2026-12-25)
- Symptom: with FB and VREF swapped the rail latched low (2.12 V and falling at tt), and the
  rail measure refused the window as not settled: no figure, so the fault was not counted
  as caught.
- Cause: the measure asked for a settled window whatever the level; a rail latched far out
  of its band fails the band wherever it ends.
- Fix: measure.rail measures a window that lies outside vnom +- band all through without
  the settling check (its worst deviation is printed); a window that touches the band must
  still settle (tests/cases rail_drift_low, rail_drift_high, rail_ramp).

## reg bench: bias listed as a cell failed the row (signoff run signoff/regulator.toml, 2026-12-25)
- Symptom: "output_accuracy: bias has no layout yet; met on the schematic" although the
  regulator was extracted.
- Cause: signoff/regulator.toml listed bias among its cells; a listed cell without a
  layout holds the row to the schematic.
- Fix: bias is the bench's (benches/reg.sp includes cells/bias.spice), as the 500 pF and
  the load are; the cells are the regulator and its divider, both in the drawn core.

## rail bench at the crossings: window refused or out of band from the start (make crossings, regulator extracted, other blocks schematic)
- Symptom: at X1, X2 and X3 (crossings/arupump.toml) the rail run at 100 uA was refused:
  the 3-8 us window's half means differ by 6.5 / 74.5 / 86.4 mV (limit 2 mV). At X4 the
  window is out of the +-50 mV band all through, so it was measured: error 208 mV, ripple
  142 mV (make crossings of 2026-12-25, before and after the pump's R6 repair alike).
- Cause: the settled start (benches/settled.spice) is interpolated by supply alone between
  the three locked corners, so a crossing starts from the state of the locked corner at its
  supply, with another process: at X2 and X4 (ff / tt, 85 C, 1.62 V) the pass gate starts at
  ss_1v62_m40's 1.870 V and VOUT jumps to 2.744 V; at X3 (ss, -40 C, 1.98 V) at ff_1v98_85's
  2.997 V and VOUT falls to 2.240 V; X1 differs from ss_1v62_m40 in its passives alone (a
  30 mV bump). The loop then recovers over 6.5-18.5 us.
- Not a failure to regulate (runs before the R6 repair, which left the regulator as it was):
  the settle bench at X1-X4 (40 us from an EN-low start) settles
  at 2.5013-2.5043 V, and the rail deck started from those states (a diagnostic copy) has
  its 3-8 us window accepted at all four, error 3.3-5.6 mV (crossings/notes.md).
- Fix: the rail bench's window start is a deck parameter, t_win (3 us in CI); make crossings
  runs the rail with t_win = 35 us, after the recovery, with the same settle limit: all four
  crossings then met every row they feed (make crossings of 2026-12-25, README). Not built:
  a settled start for each crossing (the settle bench at X1-X4, its state picked by a corner
  parameter), which would let the 3 us window serve there too.

## pump: peak reverse current above 1 mA at X1 (make crossings, pump bench, schematic)
- Symptom: at X1 (ss, 1.62 V, -40 C, passives high) the pump's peak PMOS reverse current in
  operation is 1.10 mA (irev_peak_ma, make crossings of 2026-12-25 after the R6 repair)
  against the R6 aim of under 1 mA; ss_1v62_m40 (passives low) gives 0.957 mA (signoff/pending,
  pump_start_junctions). X2-X4 give
  0.13 / 0.51 / 0.20 mA. No locked row reads it; the VRES minimum at X1 is 3.006 V.
- Cause: not traced. The crossing differs from ss_1v62_m40 in its passives alone (res and cap
  high); a guess, not checked by a run: larger flying capacitors put more charge behind the
  plate edge while the PMOS switch still conducts backwards.
- Fix: none here (the cell is not changed in this step); listed in crossings/notes.md.

## make sim: stopped after three of nine runs (make sim CORNER=ss_1v62_m40, empty HOME, before this step)
- Symptom: exit 2 after three runs; signoff called the rail's 0.381 mV ripple at 0 uA "not
  measured", and the loop's `pipefail` ended the loop over the benches.
- Cause: `signoff sim --at iload=0` judges every row of the bench at that load, the ripple
  row (set at 100 uA) among them, and a figure 40 times under its limit reads as a missing
  unit prefix; one signoff call per bench also emptied the previous call's run folder.
- Fix: the rail bench lists ripple_mv and error_mv in its as_printed (true figures); make
  sim is one signoff sim call over every bench (each row at its own loads, -j, its own
  --out) and one table, build/sim/CORNER/figures.txt (arupump/simtable.py).

## make sim: two corners at once rebuilt the layout under each other (make sim at tt and ff, 2026-12-25)
- Symptom: the second make emptied build/layout while the first one's Magic was writing it.
- Cause: `layout` was a phony target, rebuilt by every make that depends on it.
- Fix: build/layout/regulator.gds is a file target rebuilt only when layout/regulator.tcl
  changes (a planted layout fault patches it, so faults still rebuild), with
  .DELETE_ON_ERROR; the interrupted run was discarded and rerun alone.

## model bench: open-loop sweep of 4000 points took 2.5 minutes (model bench, extracted regulator, tt, 2026-12-25)
- Symptom: the first open-loop deck (FB swept over +-40 mV in 20 uV steps) ran 160 s of the
  bench's ~5 CPU-minute share, and 1 uV steps would have taken far longer; the same deck ran
  in about 3 s when started from a shell outside signoff.
- Cause: with the loop open the amplifier's gain is ~1.1e4 (T0 74.8 dB at tt), and under
  signoff's ngspice set-up (compatibility mode "hs a" in the log) each point of the sweep
  needed dynamic gmin stepping, tens of ms a point.
- Fix: the sweep narrows in steps (benches/model_ol.sp): 1 mV over +-40 mV, 20 uV over
  +-1.5 mV and 1 uV over +-40 uV around VOUT = 2.5 V, 10 uV over +-0.3 mV around the first
  stage's balance: ~370 points.

## model bench: the ripple's harmonics above 10 held 22 % of it (model bench, tt, 2026-12-25)
- Symptom: the first predicted-ripple step refused the pump's ripple: "harmonics above 10
  hold 22% of the ripple".
- Cause: the reservoir's waveform in the pump block run carries sharp steps at the plate
  edges, so its spectrum falls slowly; the rejection was taken at 10-100 MHz only, and the
  check weighed the unlisted harmonics at the input, not at VOUT.
- Fix: the rejection at the first 40 harmonics (10-400 MHz, model_cl.sp), and the check
  bounds the unlisted harmonics through the largest gain of the upper half of the list, at
  VOUT, against 5 % of the predicted ripple.

## model bench: the whole circuit's window mean remembers where VOUT started (model bench, tt, 2026-12-25, before the 80/1 um pump switches)
- Symptom: the whole-circuit run of the model bench (benches/rail.sp, window 3-8 us) gave a
  signed mean error of +3.571 mV from the settled start of benches/settled.spice (VOUT
  2.502879 V at tt, 100 uA) and +3.741 mV with VOUT started at the model's 2.503719 V.
- Cause: the loop's slowest settling (crossover ~60-85 kHz) still carries ~20 % of the start's
  offset into the window's mean: both runs fit a settled mean of +3.745 mV with that share.
  The settled state's VOUT is taken at one clock edge, 0.87 mV below the mean at tt.
- Fix, first: the model bench started the whole circuit with VOUT at the model's prediction.
  That leans the measured figure toward the model (a model off by x printed ~0.8 x), so it
  was dropped.
- Fix, kept: the model bench runs benches/rail.sp from its own settled start (the slip-free
  circuit's state, independent of the model) with the window at 15-20 us (t_win = 15u),
  where less than 1 % of a start's offset remains. Run M3 (model bench at the three corners,
  100 uA, extracted regulator, 2026-12-25): agreement 0.137 / 0.067 / 0.011 mV at ss / tt /
  ff; under the divider slip (run MF, patched copy, ss) the whole circuit reached +102.87 mV
  from the slip-free start against +103.10 mV predicted: 0.233 mV.

## model: predicted sigma 1.4-1.6 times the measured one (model bench at ss_1v62_m40 against make mc, 2026-12-25)
- Symptom: the model's sigma of VOUT at ss_1v62_m40, 100 uA is 6.96 mV (40-sample block set
  of the extracted regulator, closed-loop operating points; divider 1.46 mV, amplifier 6.37
  mV; make budget CORNER=ss_1v62_m40), against 4.37 mV measured by make mc (run MC, 40
  whole-circuit samples, rail bench; arupump.mc on a copy of that run's post logs).
- Cause (in part): the rail bench starts each sample from the slip-free settled state, and its
  3-8 us window's mean keeps ~20 % of a start's offset (entry above). Run MB (2026-12-25:
  `signoff sim ... rail --samples 4` at ss_1v62_m40, 100 uA, with t_win = 3 us and 15 us):
  samples 1-4 read -4.34 / -1.15 / -0.32 / -3.30 mV from the nominal run at 3 us and -5.47 /
  -1.35 / -0.43 / -4.32 mV at 15 us, ratios 0.74-0.85. The two sets also draw different
  devices from the same seeds (the whole circuit holds the pump and logic too), and a 40-sample
  sigma carries ~11 % of sampling error.
- Tried: an operating-point start (no .ic on VOUT, G and NZ, so each sample's regulator finds
  its own DC level; run OPS, nominal and 2 samples at ss): the nominal run drifted 2.6 mV
  between the window's halves and was refused; the DC point is not the clocked circuit's.
- Fix: make mc takes its window at 10-15 us (t_win = 10u), where the offsets have settled.
  The mismatch_yield row in CI kept the rail bench's 3-8 us window, a bias toward 2.5 V of
  about 20 % of each sample's offset that its margin covers. Run MC2 (make mc N=40 at 10 us,
  extracted regulator): mean +2.88 mV, sigma 4.82 mV, worst +13.56 mV (sample 34), 40 of 40
  within +-50 mV (4.37 mV sigma and +12.45 mV worst at the 3-8 us window, run MC). Later the
  rail bench's window moved to 7.5-9.5 us, which holds 0.95 of each offset (entry "rail bench:
  the mismatch row's window held 0.8 of each offset" below), and make mc to 12-14 us.
- Still open: the model's 6.96 mV is 1.44 times MC2's 4.82 mV, more than the 11 % sampling
  error of two 40-sample sets explains; the cause is not traced (signoff/pending
  model_sigma). The model's sigma is the larger, so its 3-sigma term in model_error and
  make budget is on the safe side.
E).

## nolclk: supply current twice its budget (pump bench, schematic, runs f_ss, f_tt, f_ff)
- Symptom: nolclk's supply drew 0.240 / 0.253 / 0.278 mA at ss / tt / ff with 175 uA on VRES
  (idd_nolclk_ma), against its 120 uA share of the supply budget.
- Cause: a reading, not the circuit. The plate drivers lift the flying caps' bottom plates,
  so nolclk's supply carries the half of the pump's charge that the doubler adds on top of
  VDD: its current rises 0.96-0.97 uA per uA delivered (the pump bench with a second measure
  at its half load, 2026-12-25). The architecture counts that half in the pump's 2 x I line.
- Fix: the pump bench prints idd_nolclk_own_ua, the zero-load intercept of the line through
  its two loads: 70.1 / 82.7 / 107.3 uA at ss / tt / ff (run N1: signoff sim of the pump bench
  at the three corners, 175 uA, schematic, 2026-12-25), inside 120 uA. Every other figure of
  the bench was unchanged.

## ctrl flow: the clock gate's check was not timed (flow/run.sh, first runs of 2026-12-25)
- Symptom: the final timing's worst paths were the latch's D and sync1 -> ENS; the AND gate
  of the clock gate (gate_en meets CLK) was no endpoint, and gate_en -> CLKG was reported
  as an unconstrained path to the output.
- Cause: OpenSTA in this OpenROAD build (26Q2) does not infer the clock-gating check at that
  gate, although sta::gated_clk_checks_enabled is 1. Without it nothing times the property
  that keeps CLKG free of runt pulses: gate_en must settle before CLK rises at the gate and
  must not change until CLK has fallen there. The flow builds separate clock branches for
  the gate and for the flops and latch, so the margin is a real skew.
- Fix: flow/ctrl/constraint.sdc states the check as two data checks on the gate (setup to
  the next CLK rise, hold to the same CLK fall, by multicycle 1 and -1); flow/ctrl/sta.tcl
  fails unless CLK is on the gate's A pin and both checks are timed (gate_checks = 2). It is
  now the worst path at every corner: hold slack 0.19 ns at ff 1.95 V -40 C, setup slack
  48.4 ns at ss 1.60 V -40 C (signoff sim ctrl_flow of 2026-12-25).

## ctrl_tb: the bench's clock was half a period off its own rule (first run)
- Symptom: only 27 of about 200 planned EN falls landed inside a CLKG pulse (coverage line).
- Cause: the clock loop waited half a period before its first rise, so CLK rose at odd
  multiples of 50 ns while the EN driver placed its falls from multiples of 100 ns.
- Fix: CLK rises at every multiple of 100 ns from t = 0; 228 falls inside a CLKG pulse now.

## ctrl_reset_tb: first cut blind to the clear on the wrong edge of EN
- Symptom: with the synchroniser cleared on posedge EN (tests/faults/ctrl_sync_clear_edge.patch)
  the reset test still printed unknown_outputs = 0.
- Cause: every copy saw CLK running while EN was still unknown; Icarus takes the else branch
  of `if (!EN)` for an unknown EN, so the flops were loaded with 1 before EN fell, and
  nothing was left unknown (ENS was wrong, high, which the reset test does not judge).
- Fix: eight more copies hold CLK (high or low) until 200 ns after EN falls, so EN low must
  clear ctrl without a clock edge; under that fault 16 outputs are unknown.

## model_error under the divider slip: the row misses, the model follows (fault divider_extra_top_unit, ss_1v62_m40, 2026-12-25)
- Symptom (wanted): with tests/faults/divider_extra_top_unit.patch applied to a copy of the
  tree (make rtl layout; LVS of the drawn core still matches, signoff extract, checked before
  the merge of the 80/1 um pump switches), `signoff sim signoff/arupump.toml model --corner
  ss_1v62_m40` printed predicted_error_mv = 124.67 mV against the model_error row's 50 mV:
  missed, so the fault is caught (run after that merge; 124.66 mV before it).
- The model follows the slip: term_divider_mv = +100.00 (beta = 12/26), systematic
  +103.10 mV against the whole circuit's signed mean +102.87 mV (extracted regulator, rail
  window 15-20 us from the slip-free settled start; run MF): agreement_mv = 0.233 mV (0.137 mV
  without the slip, same corner, run M3). With the earlier start at the model's VOUT and a
  3-8 us window it read +102.61 mV and 0.488 mV.
- Not run: the fault through `signoff run --only faults` (it reruns the row's corner only, ss).

## rail bench: the mismatch row's window held 0.8 of each offset (rail bench at ss_1v62_m40, 100 uA, 4 samples, extracted regulator, 2026-12-26)
- Symptom: the mismatch_yield row read each sample at the rail bench's 3-8 us window, which
  holds 0.73-0.85 of its settled offset (run MB; again in run W0 on the same deck: -4.34 /
  -1.15 / -0.32 / -3.30 mV against -5.47 / -1.35 / -0.44 / -4.32 mV at 15-20 us, run MB2).
- Cause: each sample starts from the nominal circuit's settled state; it first moves the
  wrong way, then settles on its own level with tau = 1.9-2.1 us (R(t) = A*exp(-t/tau),
  A = 1.9-3.4; arupump.window on run MB3). A 5 us window from 3 us averages over that tail.
- Fix: the window is 2 us (20 clock periods) from t_win = 7.5 us: read from the records of
  four samples run to 17 us (run MB3), a 2 us window holds 0.95 of every offset from 7.3 us on;
  the run at 7.5 us reads 0.960 / 0.973 / 0.956 / 0.960 of the offsets at 15 us (run MB3). The
  settled check's limit went from 2 mV over 5 us to 0.8 mV over 2 us (the same 0.8 mV/us);
  the six corner runs' halves differ by at most 0.009 mV and the samples' by 0.10 mV (runs
  W1, MB3). Keeping 5 us would have needed a start at 6.2 us, a run to 11.2 us (MB2's
  records). Cost, ngspice's analysis time in the run logs: 54.4-63.1 s a corner run and
  60.7-62.6 s a sample before (runs to 8 us, run W0), 54.2-73.5 s and 74.9-80.6 s after (runs
  to 9.5 us, runs W1, MB3). `make window` checks the start again after a change of the loop.

## make budget: 3 sigma from 6.53 mV while the model bench printed 6.96 mV (make budget CORNER=ss_1v62_m40, 2026-12-25)
- Symptom: the budget's 3-sigma total was 19.60 mV = 3 x 6.53 mV; the model bench and make mc
  printed the model's sigma of VOUT as 6.96 mV, over the same 40-sample block set.
- Cause: two estimates of one sigma. The budget took the root sum of squares of the divider
  and amplifier parts' sigmas (1.46 and 6.37 mV), which assumes the parts uncorrelated; the
  printed figure was VOUT's own sample standard deviation. Each sample's error is exactly the
  sum of its parts, so the two differ by the parts' correlation over the set alone: r = +0.31
  (p about 0.05 for uncorrelated parts in 40 samples; the parts come from different devices,
  and no coupling between them is known: not traced).
- Fix: one sigma, VOUT's over the set, in sigma3_mv, make budget and model_error (the same
  estimate make mc takes of the whole circuit); the budget prints the parts' root sum of
  squares and r beside it and refuses a record whose figures do not fit together. Run BU
  (make budget CORNER=ss_1v62_m40 after the fix): 3 sigma 20.892 mV (root sum of squares
  19.603 mV), predicted worst 25.043 mV (23.755 mV before), agreement 0.137 mV.

## Supply rejection: the rail passed VDD's tones on, amplified (design review P1; attempts PS0-PS4, 2026-12-26)
- Symptom: 3 mV tones on VDD reached VOUT at -4 to +4 dB from 20 kHz to 560 kHz (loop bench,
  whole circuit, extracted regulator, tt, 100 uA: psr_db = -3.88 dB at 140 kHz, run L1; the
  regulator alone on its pump stand-in -4.14 dB, run P1). VRES carries about 2 x VDD's tone
  (+6 dB) below 1 MHz.
- Cause: above the dominant pole Cc holds G (the pass gate) to the quiet VOUT, so the pass
  device's V_SG takes all of VRES's tone, and the crossover (48-84 kHz) leaves little loop gain
  there. An AC model of the regulator alone on an averaged pump (VRES = 2 VDD behind Rp into
  CRES; scratch decks, schematic) gave -4.4 / +2.2 / +3.5 / -3.8 dB at 20 / 60 / 200 / 600 kHz
  at tt, 100 uA, within 0.5 dB of the whole circuit, and served to weigh the fixes (run PS0).
- Attempts (AC model PS0 unless said otherwise; attenuation VDD -> VOUT):
  - PS1, more loop gain alone: the crossover is capped near 0.6 p2, and p2 (135-325 kHz) by
    the pump's Rp degenerating the pass device; |T| < 1 above ~100-200 kHz whatever the tail.
    Not enough for 20 dB at 60-600 kHz; not built.
  - PS2, a current injection into G of jw Cc x (VRES's tone) (the current Cc draws when G
    follows VRES): with an ideal injector and Cf = 16-17 pF, 20-29 dB; but the injector's DC
    current lands on G, and an injector fast enough for 600 kHz needs ~15-30 uA, whose 1 %
    mismatch is 5-10 mV at FB (offset); a cascode of M2 fed by Cf from VRES (no extra DC)
    gave +21 dB at 20 kHz and -5.4 dB at 200 kHz: its 0.7 uA has too little gm. Dropped.
  - PS3, a VRES-referenced level shift between G and the pass gate, its bias VB taken from
    VREF with degenerated devices: the upper device went into triode at tt and ff (its drop
    grew with VRES - VREF, 1.8-2.7 V over the corners): -3 to -5 dB at tt and ff. Dropped.
  - PS4 (kept): the same level shift self-biased: MLA (VRES -> G2, gate VB) and MLF (G2 -> VSS,
    gate G, own n-well) matched in series, VB = G2 low-passed (2.97 Mohm, 10.6 pF, 30 us), so
    V_SG(MP) = VB - G with no VRES in it above ~10 kHz; MLA sits at MP's V_SG, so it never
    leaves saturation; a hold (MH, timer T) ties VB to G2 during start-up. The pass device is
    no longer degenerated by Rp, p2 rises to ~0.9-1.8 MHz, and Cc went from 16 to 8.8 pF for
    more loop gain in the band (PM 84-98 deg in the AC model). AC model: worst 22.2 dB (ff,
    0 uA, 200 kHz); regulator alone extracted (psr bench, run PSX): 22.6-25.5 dB over the
    three corners and 0 / 10 / 100 uA; whole circuit extracted (loop bench, run LP1, ss and ff
    at 0 and 100 uA): psr_db 23.1-24.4 dB, PM 83.4-98.2 deg, crossover 103-210 kHz.
- Found on the way: the hold at first released VB 5 us after EN at ss, before VRES had
  recovered from the rail's charging current; VB then lagged VRES's recovery by 30 us and the
  settle bench's VRES crept by 3.5 mV over its last 5 us (refused). MTI was halved (1/8), so
  T releases VB 13-40 us after EN.

## Start-up overshoot and sag (P2; startup bench and a diagnostic copy of it, 2026-12-26)
- Symptom (runs SB and SD, the design before this change): at ss_1v62_m40, 100 uA (extracted
  regulator) VOUT peaked at 2.685 V (184.7 mV) after EN, and with EN high at power-up stayed
  above 2.55 V for 1.62 us; at tt_1v80_27 it reached 2.46 V 2.5 us after EN, sagged to 2.33 V
  and crept into the band; at tt, 0 uA (never run before) the power-up run stayed above 2.55 V
  for 0.40 us (settle 8.91 us).
- Cause, from a diagnostic copy of the startup deck that also writes VRES, G, FB, Y, Z and the
  replica node (runs SD): with EN low the pump is stopped and VRES sits at 0 V, so at EN
  the pass device is fully on behind the ramping reservoir. At ss the pump lifts VRES at only
  ~0.35-0.4 V/us under the load and VOUT follows it in dropout while the down boost and the
  pair wind G to 0.05 V; when VRES overtakes, VOUT follows it past 2.5 V until the up boost
  trips. At tt the ramp is faster (0.9 V/us) and CFF's lead on FB (about 0.31 us x the slope)
  makes FB read 1.47 V at VOUT = 2.46 V: the up boost lifts G early and VOUT sags. At ff/100 uA
  the down boost fades (its replica: above ~200 uA of pass current) while the rail still has
  ~0.4 V to go, which the pair's 1.4 uA closes at 0.09 V/us: the 13.9 us of run C4.
- Attempt 1 (runs SX; ideal ramp, not product): a reference node ramping from 0 to VREF at
  0.12 and 0.2 V/us on M2, MA and MD (a behavioural source in a scratch copy of the cell). VOUT
  ran ahead of the ramp to 1.75 V at ss and stalled there until the ramp passed ~1 V: the NMOS
  pair has no gain while both inputs are under ~1 V (the tail leaves saturation), so a soft
  start of the reference from 0 cannot steer the rail. Dropped.
- Attempt 2 (run SA1, schematic core): an output slew limit, C_s = 1 pF NMOS gate capacitor from
  VOUT into a node SR, a 0.25 uA threshold sink, a 1/2 diode mirrored 20 times into the up
  boost's mirror: ss overshoot 134.7 mV, unchanged in kind. The NMOS capacitor is in depletion
  until VOUT - SR exceeds its threshold (~1 V) and SR had to charge to the diode's ~1 V through
  C_s before anything conducted; the limit never held the rail.
- Attempt 3 (run SA2): C_s a PMOS in accumulation (gate VOUT, well on SR), 40 times: ss 31 mV
  over 2.5 V, but ff never entered the band in 14 us: after the ramp SR kept its charge on
  C_s and fell only through the 0.25 uA sink, over ~5 us, while the mirror kept lifting G
  (the rail crawled at 0.05 V/us).
- Attempt 4 (run SA3): the threshold moved to a small node after a mirror (SR -> 2x -> PMOS 2x ->
  KN against the sink, excess 12 times into NU): 137.1 mV at ss. Too little gain (48 uA of G
  current per V/us above the limit) to take the pass device out of dropout against the down
  boost's 16 uA.
- Attempt 5 (run SA4): 2 pF, excess 40 times (320 uA per V/us), SR preset to VDD while EN is
  low: ss clean (peak 2.4987 V), but ff never entered the band in 14 us, and with SR on VDD
  the mirrors drew ~50 uA while disabled. The ff crawl is the faded down boost (above).
- Attempt 6 (run SA5): low-Vt diode and mirror (SR conducts at 0.3-0.6 V), SR reset to VSS by
  ENI (no current while disabled), and a start pull-down on G from the down comparator's
  current (MA's, through DA) above a 0.125 uA threshold, 10 times: ss peak 2.4997 V, band at
  9.0 us; tt 12.6 us; ff 2.42 V at 14 us.
- Attempt 7 (run SA6, kept): the pull-down's threshold 0.0625 uA and 20 times: ss peak 2.5051 V,
  band 7.0 us after EN; tt 11.2 us; ff 13.9 us (peak 2.4513 V); at 0 uA ss 8.1 us, ff 13.4 us;
  EN high at power-up, ss: 7.8 us, peak 2.5071 V; no band exit in any.
- Variants tried on attempt 7 (runs SA7-SA11; SA9, SA10 and SF1 with a kill): pull-down 40 times: ss
  112.5 mV over (a fast one-sided loop near the band). Limit threshold 24/2 (0.38 V/us): ss
  170.8 mV over, the pump fell behind again; 20/2 (0.31 V/us): ss clean, peak 2.5031 V, so the
  16/2 kept leaves ~25-50 % of slope margin at ss. A device that holds the pull-down off while
  the limit acts (MDK 10/1, 40/1): at ff the limit and the pull-down took turns (a staircase,
  no band entry in 14 us), and it did not rescue 24/2 at ss: removed.
- Fix: attempt 7 (cells/regulator.spice, its own start-up section; layout/regulator.tcl, 14
  devices at the end of the row, nets SR PD KN DN at the end of the tracks). Startup bench on
  the extracted core (runs SS): see doc/design_review.rst, P2.
- Not met: the start is slower at tt and ff than before (limited to ~0.25 V/us, and at ff the
  loop's own 3.3 us time constant closes the last ~0.3 V): 14.3 us at ff, 100 uA against 13.9 us
  in run C4, inside the 20 us row. A faster landing needs a start path that sees VOUT without
  CFF's lead; not built.

## Startup bench: the band exit read the ripple at the band's edge (runs SF1, SF2)
- Symptom: a clean start that approaches 2.45 V from below at 100 uA gave 0.01-0.04 us
  "outside the band after its first entry".
- Cause: the pump's ~2 mV ripple crosses the band edge several times while the level passes it.
- Fix: the exit is measured on VOUT's mean over each clock period (arupump.measure.band_exit;
  tests/test_measure.py test_band_exit_leaves_out_the_ripple); a sag or overshoot longer than a
  period is counted in full, and the peaks, ripple included, are the overshoot figures.

## Pump bench: the wells' junction current read ~1 mA in operation (pump bench, schematic, run PJ1)
- Symptom: with the n-wells on the kit's ps2nw diode the first junction-current figure read
  1.0-1.6 mA at start-up and 0.26-0.44 mA in operation, while the wells' p+ junctions were
  forward by at most 0.04 V in operation and the well-to-substrate junction was 1.2-3.3 V
  reverse biased throughout (diagnostic copy of the bench at ss, run PJD).
- Cause: in a transient a diode's [id] in ngspice holds its capacitance current ([capcur]): the
  wells follow the plate edges and the ~0.1 pF junction carries up to 0.8 mA of displacement
  current. The MOS model's [ibd]/[ibs] hold the conduction current only.
- Fix: the ps2nw term is [id] - [capcur] (benches/pump.sp). The signoff netlister writes every
  kit device of a cell as a subcircuit call, so the diode is called through a subcircuit of its
  own name in models/ps2nw.spice (a bare D element failed: "unknown subckt ... xdw1").

## R1 fault blind at ff: the swapped rail hunted through the band (signoff/regulator.toml faults, run C6, 2026-12-26)
- Symptom: with tests/faults/r1_pair_swap.patch the reg bench gave out-of-band figures at five
  of six points (136-389 mV) but at ff_1v98_85, 100 uA its post refused the window ("not
  settled: half-window means 2.718 and 2.538 V"), so the output_accuracy row errored instead of
  failing and the faults check read 2 of 3.
- Cause: with the loop turned positive, the boosts (which compare FB and VREF the right way)
  and the start-up section now make VOUT hunt between ~2.5 and 2.9 V instead of latching; the
  window caught it on the way down into the band. The rail measure refused any unsettled
  window that touched the band.
- Fix: the rail measure refuses an unsettled window only when VOUT stays inside the band over
  all of it (such a window could read a false pass, R9); a window that leaves the band
  anywhere fails its band whatever VOUT does later, so it is measured (383.1 mV at that point
  from C6's record). Tests: rail_ramp (through the band) is now measured with a known answer,
  and rail_ramp_in (an unsettled ramp inside the band) must be refused. Every rail run of C6
  reads the same as before.

## CI over its CPU budget (runs OPT, E1, SOLO, PAR, C9, W3, 2026-12-26)
- Symptom: `.ci/run` took 194.0 CPU-minutes (run C6) against the 150 set for it; the
  whole-circuit decks spend about 200 of every 250 time points of a clock period in the 5 ns
  after each clock edge, with steps down to 2 ps (rail bench, tt_1v80_27, 100 uA, run OPT).
- Tried: looser step control in the settled-start decks (rail, step, loop): chgtol 1e-15 C and
  trtol 14 in place of the fixture's 1e-16 C and the default 7. At tt, 100 uA the rail run took
  0.60 of the Newton iterations with the same error (3.3377 against 3.3380 mV) and ripple
  (run OPT), and a whole `signoff run signoff/arupump.toml` (run E1) gave every rail run,
  the 40 mismatch samples among them, within 0.004 mV of its error and every step figure
  within 0.01 mV. But in the loop bench at ff_1v98_85, 100 uA VRES's clock-period mean fell 68,
  71 and 63 mV below run C8's in single periods at 19.8, 20.9 and 25.1 us and recovered over
  ten periods: the pump skipped whole deliveries, the numerical loss of a latched level that chgtol 1e-16 C
  was set against (entry "ctrl: a mismatch sample's synchroniser never released ENS"). The
  measure refused the window (VRES drift 4.08 mV), so phase_margin and supply_rejection had
  no value there. Dropped: the step control stays as the fixture sets it.
- Tried next: the sparse solver, not the step control. `.option klu` in benches/fixture.spice
  and in every block deck without .noise (ngspice's KLU breaks .noise): at tt_1v80_27,
  100 uA the rail run took 98611 Newton iterations against 98610 with Sparse 1.3 and gave the
  same error, ripple and supply current to every printed digit; alone on the machine it took
  56.6 s of analysis against 75.2 s (run SOLO), but with eight runs sharing the eight cores
  77.7 s against 80.8 s (four of each, run PAR; four runs at once: 68-82 s, run PAR4). CI
  runs eight at once, and there the runs are bound by memory, not by the solver: `.ci/run`
  took 201.1 CPU-minutes with KLU and the startup bench's runs 2 us shorter each (run C9),
  against 194.0 in C6. Kept (it is faster wherever fewer runs share the machine).
- Tried third: the rail bench's 46 runs, 40 of them mismatch samples, each 9.5 us long because
  a sample starting from the nominal state needs 7.5 us to hold 0.95 of its offset. A dc pass
  before the transient (benches/dcpass.spice, doc/design_notes.md, Benches) starts each
  sample near its own level. First cut: a plain op with VRES held; ngspice fell back to
  dynamic gmin stepping, ctrl's latches lost their nodesets and the op solved the regulator
  disabled (ENS 0 V, VOUT 0.5 uV, settle bench scratch copy, tt_1v80_27, 100 uA). Fix: ENS and
  ENB held at their enabled levels through 1 ohm for the op as well; the op then gives VOUT
  2.49695 V against the settled 2.49676 V there (settle bench, run ST3). With the pass, four samples hold 1.000-1.016
  of their offsets from t = 0 (run W3), and the rail bench's window moved from 7.5-9.5 us to
  1-3 us.
- Result: `.ci/run` took 158.4 CPU-minutes with all three (run C10; 30.2 minutes of wall
  time), against 150: still over, listed in signoff/pending (ci_cpu_budget). What is left is
  the loop bench (nine 60 us runs, 68.8 run-minutes in C10: its 10 us start waits for VB's
  30 us filter at the 20 kHz tone), the startup bench (32.9) and the model bench (11.7).

## Start-up overshoot moves by up to 3 mV with the solver's round-off (startup bench at ss_1v62_m40, 100 uA, runs OPTS and KLU, 2026-12-26)
- Symptom: the same deck at the same corner gave overshoot1_mv / overshoot2_mv of
  36.37 / 38.55 mV (fixture as it was, run C8), 36.31 / 39.04 mV with tighter step control
  (chgtol 1e-17 C, trtol 3.5), 35.86 / 37.42 (chgtol 1e-15 C), 38.82 / 37.55 (trtol 14),
  37.22 / 36.45 (both) and 39.14 / 38.27 mV with KLU alone (run KLU), whose time steps
  differ from Sparse 1.3's only by round-off. settle_us moved by at most 0.05 us.
- Cause: VOUT's peak after EN at ss, 100 uA is where the slew-limited start meets the pump's
  first full deliveries; which clock period carries the peak, and so its height within about
  +-1.6 mV, follows the step sequence, which round-off changes. No setting converges on one
  figure: tighter control did not narrow the spread.
- Fix: none needed for the row (startup_overshoot, at most 50 mV: the worst of these is
  39.1 mV); the figure is read as uncertain by about +-2 mV, and the README says so.

## Dropout: a power-up with EN tied to VDD did not re-arm the start-up section (dropout bench, runs D0, F1-F4, G0, G1, 2026-12-27)
- Symptom: VDD to 0 V for 9 or 30 us (1 us edges) with EN tied to VDD, from regulation with the
  hold released: VOUT back within 2.5 V +-2 % 12.6 / 39.2 us after VDD's return at tt_1v80_27,
  100 uA, 13.6 / 23.2 us at ff_1v98_85, 100 uA, 23.5 us at ss_1v62_m40, 100 uA after 9 us
  (the 30 us run did not end within signoff sim's 30 minutes with a 60 us tail), against
  20 us (run D0, extracted regulator); 2.8-4.6 us at 0 uA. A start from rest takes 9-13 us
  (startup bench, C10).
- Cause: T (the hold timer) and SR (the slew limit) were reset only by MTR and MSR, whose gate
  ENI is a 1.8 V inverter on VDD of the regulator's enable (ctrl's ENS); with EN tied to VDD it
  never rises while VDD falls and returns. T kept the hold released and VB kept CB's charge; after the return MLA ran hard on
  and loaded VRES while VB crept back over its 30 us filter (run G0 at ff_1v98_85, 0 uA: VB
  2.53 V against VRES 3.58 V 1.5 us after the return, VRES 3.65 V against 3.84 V settled).
- Fix: a VDD-absent detector on VRES (MPR 0.5/20 against MNR 1/1, both gates on VDD; RST high
  while VDD is under 0.53-1.08 V) with two resets beside MTR and MSR: MTP on T and MSP on SR.
  Result on the extracted regulator (run F4): 2.7-12.8 us at every corner, 0 and 100 uA; the
  startup bench's rows unchanged in substance (run S4: 8.8-12.6 us, overshoot at most 32.7 mV,
  no band exit).
- Tried first: RST also pulling ENH low, so that G is clamped to VRES while VDD is absent, as
  with EN low. VRES kept more charge (1.64-1.90 V at the return at 100 uA, run F2, against
  0.80-1.73 V without), and the recovery was 3.6-13.0 us, but the return at ss_1v62_m40, 0 uA
  overshot by 55 / 177 mV (9 / 30 us) against 7 / 37 mV without the clamp (F2, F4; 6 / 27 mV
  on the schematic without it, run F3). Dropped.
- Left open: at ff_1v98_85, 0 uA the return overshoots by 209 / 211 mV (F4; +10 / +11 mV
  before the fix, D0). VRES falls to 1.89 V while VDD is absent and drags G down with it
  through the drain junctions of the PMOS devices on G; after the return the re-armed hold
  (VB tied to G2) makes MP's V_SG follow (VRES - G)/2 while VRES climbs back to 3.7 V within
  2 us and the pair slews G up at 0.16 V/us; VOUT rises under the slew limit's 0.25 V/us and
  FB stays under the up boost's trip (diagnostic copies of the bench at ff_1v98_85, 0 uA, runs
  G0 before and G1 after, schematic). Before the fix the stale VB ran MLA hard, which held G2
  up and MP's drive down. It is a restart's overshoot (design review P10, open): listed in
  signoff/pending (dropout_overshoot).
