Design review
=============

One table for every finding of the design review: the plan's review (R1-R9), the second
reading of the plan (case 1), the review of the drawn-core and model steps (S1-S5) and the
review of the built specification (P). Each line gives the failing case, its severity, the
fix (or the reason for none) and the test or run that covers it, with its result now. Severity: *high* breaks a binding row or the
sign-off itself; *medium* costs margin, CI time or a review point; *low* is a matter of
reporting. The runs named in the last column are listed under the table; every figure says
whether it comes from the schematic, the extracted core or the model.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 35

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and result now
   * - R1
     - Loop polarity: FB on the pair's mirror-output side makes the loop positive and VOUT
       latches at a rail.
     - high
     - FB on M1 (the mirror's diode side), VREF on M2, G at M2/M4.
     - Met. The planted swap (tests/faults/r1_pair_swap.patch, in the schematic and the
       layout alike) is caught on the extracted block: signoff/regulator.toml's fault
       check, output_accuracy fails (C4: faults 2 of 2). The loop bench prints dc_sign =
       +1 at all 9 points (C4); the sign-flipped synthetic loop is refused (pytest, C4).
   * - R2
     - Start-up slews Cc at I_tail/Cc (~0.1 V/us): 20-29 us against 20 us; with EN high at
       power-up VOUT follows VRES for 15-25 us.
     - high
     - Slew boosts that act only on a large FB-VREF difference, with a pass replica
       against wind-up.
     - Met: EN to VOUT within +-2 % in 7.6 / 9.6 / 13.9 us at ss / tt / ff against
       20 us (C4, extracted regulator). Printed (no row): the start-up overshoot, 184.7 /
       4.2 / 4.3 mV at ss / tt / ff (C4; 195.1 mV at ss before the R5 change, C1, and
       142.8 mV before the pump's R6 repair); with EN high at power-up VOUT stays above
       2.55 V for 1.62 us at ss, never at tt and ff (C4).
   * - R3
     - Phase margin taken on an ideal V0 + Rp stand-in for the pump.
     - high
     - Multi-tone injection at FB on the whole transistor circuit, loop gain by DFT over
       whole periods; the averaged AC bench (loop_model) stays a labelled model figure.
     - Met on the whole circuit with the extracted core: PM 79.3-91.8 deg over 3 corners
       x 0/10/100 uA, f_u 47.5-84.1 kHz (C4). The synthetic loops of known margin pass
       and garbled, drifting or missing inputs are refused (pytest, C4). Model view
       (loop_model, schematic, 0 uA): 76.2 / 80.3 / 82.9 deg at ss / tt / ff (MS-ss,
       MS-tt, MS-ff).
   * - R4
     - Enable ports missing: bias could not invert EN, nolclk had no enable.
     - medium
     - ctrl gives ENS to nolclk and ENB to bias; the pump has no enable.
     - Met: plates at most 0.18 mV while EN is low, in run 1 and with EN high at
       power-up, every corner (startup bench, C4). ctrl's self-checking bench (EN at
       random phases, short pulses, EN low inside a CLKG pulse) prints failures = 0 and
       the reset test unknown_outputs = 0 (Icarus, run L1 and C4); the planted clear on
       the wrong edge of EN gives 2615 failures and 16 unknown outputs (L1) and is caught
       by the faults check (C4).
   * - R5
     - Body effect on the pump's NMOS switches: the flying caps stall short of VDD at ss.
     - medium
     - NMOS pair in an isolated p-well tied to VDD (VSB = 0 at the end of charge).
     - Met. Pump bench at ss_1v62_m40, 175 uA (schematic, run P3): NMOS overdrive at the
       end of charge 0.407 V against the 0.4 V asked, with the charge switches at 80/1 um
       (this device's threshold falls with L: 0.958 V at 0.5 um, 0.921 V at 1 um, run V1;
       attempts P1 and P2 at 120 and 100 um, notes/failures.md); VRES minimum 2.939 V
       against 2.65 V, Rp 1.28 kohm. It was 0.378 V at 60/0.5 um (run f_ss).
   * - R6
     - Reverse conduction at the plate edges; drain-to-n-well junctions of the delivery
       PMOS forward biased (a latch-up trigger the models do not show).
     - high
     - Complementary plate edges crossing near VDD/2 with matched paths; start-up
       repair in the pump.
     - Pump bench (schematic, run P3, after the R5 change): after three recorded
       attempts (notes/failures.md) the PMOS wells follow the higher of plate and VRES and
       the plates cross at or above VDD/2. Peak PMOS reverse current in operation 0.924 /
       0.250 / 0.201 mA at ss / tt / ff: under 1 mA, met (3.9-5.0 mA before the repair);
       1.07 mA at crossing X1 (run X). Start-up forward bias 0.540 / 0.640 / 0.738 V
       against 0.5 V: missed (1.09-1.17 V before), for fractions of a nanosecond; open
       (signoff/pending pump_start_junctions). Before the R5 change (runs f_ss, f_tt,
       f_ff, f_ff162): 0.957 / 0.320 / 0.316 / 0.160 mA and 0.547 / 0.611 / 0.740 /
       0.595 V at ss / tt / ff / ff at 1.62 V.
   * - R7
     - Pump resistance at ss taken from typical: undershoot up to 159 mV.
     - medium
     - Rp(ss) <= 1.5 kohm as a budget line; the step bench prints the pair's peak input
       difference.
     - Met: Rp 1.28 / 1.08 / 0.96 kohm at ss / tt / ff against 1.5 kohm (pump bench,
       schematic: C4 at ss, P3); undershoot at ss 94.2 mV with a 59.1 mV peak pair input
       difference (step bench, C4, extracted regulator).
   * - R8
     - Loop centred at typical: 32-48 deg at ss/-40 C/cap low/0 uA.
     - high
     - Loop centred at ss/0 uA (f_u <= 0.6 p2); 3 pF feed-forward across the divider's
       top half.
     - Met on the extracted core: at ss_1v62_m40, 0 uA, f_u 81.6 kHz, p2 430 kHz
       (f_u/p2 = 0.19 against 0.6), PM 79.3 deg (C4). The FB wire estimate left the
       regulator's schematic when it was drawn; the extraction holds the wires.
   * - R9
     - Ideal loads pull nodes below ground; baselines and windows on a ramp read a false
       pass; rest states over bistable cells undefined.
     - medium
     - Kit-transistor loads fed from the bench; explicit rest states; every measure
       refuses an unsettled window and measures a settled out-of-band VOUT.
     - Met: kit-transistor sinks fed from the bench; the measures refuse unsettled
       windows and baselines and measure an out-of-band rail (tests/cases rail_ramp,
       step_ramp, pump_unsettled, startup_short, rail_flat1v, rail_drift_low,
       rail_drift_high, bad_start; pytest, C4). Every bench of C4 ran with no ngspice
       error, and every bench of MS-ss, MS-tt and MS-ff.
   * - case 1
     - Rows asked of the extracted core could pass on a schematic core with no wire loads
       (a 0.6 pF FB wire costs some 4-5 deg near an 85 kHz crossover: a hand estimate).
     - medium
     - The regulator has its layout key in signoff/arupump.toml: the whole-circuit benches
       simulate the extraction made in the same run, and fail without it. Schematic runs
       (``--schematic``) of the top level keep the estimates between blocks.
     - Met: signoff/arupump.toml gives the regulator its layout key; C4 simulated
       build/signoff/arupump/netlists/regulator.spice, "extracted by Magic", in every
       whole-circuit bench (rail, step, startup, loop); a row whose layout is missing
       fails (signoff help spec, read; not tried here).
       The regulator's estimated wire loads are gone from cells/regulator.spice; the top
       level keeps its estimates between blocks.
   * - S1
     - With the regulator drawn, the R1 patch to the schematic alone no longer reaches the
       simulated (extracted) core; the faults check would fail CI.
     - high
     - R1 planted in both cells/regulator.spice and layout/regulator.tcl, with
       ``build = "make layout"``.
     - Met: R1 planted in cells/regulator.spice and layout/regulator.tcl with
       ``build = "make layout"`` in signoff/regulator.toml, caught against
       output_accuracy on the extracted block (C4). The layout fault
       (tests/faults/layout_pair_dummy_gate.patch) fails LVS (C4). A first try rebuilt
       the faulted layout over the old one and shorted FB to VREF (notes/failures.md).
   * - S2
     - Rail, step and loop benches spent 10 us recovering from their EN-low start (VOUT
       dip to 2.06-2.19 V); CI did not fit a 2-core machine.
     - medium
     - Those benches start with EN high and ``.ic`` on the synchroniser, latch, G, the
       Rz-Cc node, VOUT, VRES and the flying-capacitor plates; shorter windows.
     - Met: rail, step and loop start with EN high from benches/settled.spice (run ST);
       each refuses a start whose .ic nodes are more than 1 mV off in all (pytest cases
       bad_start, bad_nostart). Windows 8 / 23 / 60 us (were 30 / 45 / 75 us); rail at a
       1 ns and loop at a 4 ns maximum step (REF). .ci/run took 136.0 and 129.0
       CPU-minutes before the model and the flow (C1, C2) and 163.3 CPU-minutes with them
       (C4), against the 180 set for that step (about 85 minutes on 2 cores). Against
       the 150 set since P1 and P2: 194.0 (C6), 201.1 with the KLU solver (C9) and
       158.4 CPU-minutes with the rail bench's dc pass and 1-3 us window (C10): still
       over, open in signoff/pending (ci_cpu_budget; three attempts in
       notes/failures.md, one of them, looser step control, dropped after run E1).
   * - S3
     - A crossing cannot be a corner for one row (an added corner runs every row; ``at``
       reaches only vdd, temp and parameters).
     - medium
     - Crossings run outside CI by ``make crossings``, recorded in the README's table;
       a failing one is mended or listed.
     - Met: ``make crossings`` (run X) at X1 ss/1.62 V/-40 C/passives high, X2
       ff/1.62 V/85 C/passives low, X3 ss/1.98 V/-40 C, X4 tt/1.62 V/85 C/passives high:
       pump headroom, the drawn regulator's row and the whole rail met at all four
       (README table). The rail takes its window at 35-40 us there (its settled start is a
       locked corner's state). The pump's peak reverse current is 1.07 mA at X1, over
       the R6 aim (signoff/pending pump_start_junctions).
   * - S4
     - A model-moving fault aimed at model_agreement passes: a correct model follows a
       divider slip.
     - medium
     - The slip is caught by a project row on the model's predicted error; agreement is
       recorded under it.
     - Met: tests/faults/divider_extra_top_unit.patch wires the divider's left end dummy
       into the top half (14 units over 12) in cells/divider.spice and
       layout/regulator.tcl alike, ``build = "make layout"``. The project row model_error
       (the model's |systematic| + 3 sigma + half its ripple, at most 50 mV at
       ss_1v62_m40) reads 124.67 mV under it and misses (run MF; the faults check of C4).
       The model follows the slip: +103.10 mV predicted against +102.87 mV measured on
       the whole circuit, agreement 0.233 mV (MF).
   * - S5
     - Agreement at nominal cannot tell a good model from none (errors are 3-5 mV).
     - medium
     - Signed mean against signed prediction, ripple apart; the model shown under the
       fault and by predicted against measured sigma.
     - Met: the model bench prints agreement_mv = |signed systematic prediction - signed
       mean of VOUT - 2.5 V over whole clock periods|, the whole circuit run from its own
       settled start (window 15-20 us), ripple apart (predicted against measured p-p), and
       every term: 0.137 / 0.067 / 0.011 mV at ss / tt / ff (run M3, extracted regulator;
       C4's figures in the README). Where errors are large: 0.233 mV under the divider slip
       (MF). Sigma: the model's 6.96 mV (40-sample block set) against make mc's settled
       figure (run MC2, README); the tests hold each term to a known input (pytest).
   * - P1
     - No supply rejection where a sensor's core supply is noisy: 3 mV tones on VDD reached
       VOUT at -4 to +4 dB from 20 kHz to 560 kHz (psr_db -3.88 dB at 140 kHz, tt, 100 uA,
       run L1; -4.14 dB for the regulator alone, P1r); VRES carries about twice VDD's tone.
     - high
     - A VRES-referenced level shift between the Miller node G and the pass gate G2 (MLA
       and MLF matched in series, VB = G2 low-passed, a start-up hold), with Cc and Rz kept
       from G to VOUT; Cc 16 -> 8.8 pF for loop gain in the band (the pass device is no
       longer degenerated by Rp, so p2 rose to ~1 MHz). Attempts PS1-PS4 in
       notes/failures.md. The measure: tones on VDD in the loop bench's own runs (and the
       regulator alone's psr bench), per tone and the worst, by an exact Fourier integral;
       the project rows supply_rejection (at least 20 dB, 0 / 10 / 100 uA, every corner) in
       both configurations; the planted slip (MLA's gate ahead of the filter) in schematic
       and layout.
     - Met: see the README's results (run C6) for the whole circuit's worst tone at every
       corner and load, and the regulator alone's. Before the figures of C6: 23.1-24.4 dB
       at ss and ff, 0 and 100 uA (run LP1, whole circuit, extracted), 22.6-25.5 dB for the
       regulator alone (PSX). Neither set of tones moves the other's measure: PM by
       0.02 deg, psr_db by 0.0004 dB (runs L1-L3). The measure is held to synthetic records
       (known ratio, sign, worst in both orders, ripple, garbled and short input; pytest).
       The planted slip reads about -3 dB at 200 kHz (AC model), far under 20 dB; it is a
       [[fault]] of signoff/regulator.toml (C6).
   * - P6
     - Two figures read low: the mismatch row's 3-8 us window held about 0.8 of each
       sample's offset; make budget's 3 sigma used 6.53 mV while the model bench printed
       6.96 mV.
     - medium
     - The rail bench's window was 7.5-9.5 us (2 us, settled check 0.8 mV), derived from
       four samples' settling, checked again by ``make window``; since the dc pass
       (benches/dcpass.spice: each run starts near its own level) it is 1-3 us
       (doc/design_notes.md, Benches). One sigma: VOUT's over the model's mismatch set, in make budget
       and model_error; the parts' root sum of squares printed beside it with their
       correlation.
     - Met on 4 samples (not yet in CI): at 7.5 us the samples read 0.960 / 0.973 /
       0.956 / 0.960 of their offsets at 15 us (run MB3; 0.73-0.85 at 3 us, runs MB,
       W0); the six corner runs meet every rail row with the new window (W1). Analysis
       time a run 54-74 s at the corners and 75-81 s a sample, against 54-63 and
       61-63 s before (W1, MB3, W0). make budget: 3 sigma 20.892 mV = 3 x 6.964 mV
       (root sum of squares 19.603 mV, r = +0.31), worst 25.043 mV (run BU);
       pytest: window.py on synthetic runs, the budget's refusal of a doubled or
       swapped sigma. With the dc pass: four samples hold 1.000-1.016 of their offsets
       at 15 us from t = 0 (run W3), and CI's 40 samples are read at 1-3 us (run V2, C10).

   * - P2
     - Start-up overshoot: 184.7 mV at ss (VOUT 2.685 V) with VOUT in dropout behind the
       ramping pump while G winds down; at tt a sag from 2.46 to 2.33 V after CFF's lead
       trips the up boost; with EN high at power-up 1.62 us above 2.55 V at ss; never run
       at 0 uA.
     - high
     - An output slew limit (~0.25 V/us: a sense capacitor on VOUT, a low-Vt mirror and a
       threshold from NBIAS lift G through the up boost's mirror and hold the down boost
       off) and a start pull-down from the down comparator's current, in the regulator's
       start-up section (cells/regulator.spice, layout/regulator.tcl).
     - Met on the extracted core with the level shift of P1 merged (runs SU6, SU7; C6 in
       the README): VOUT's peak after EN less 2.5 V, the worse of EN after VDD and EN high
       at power-up, at most +38.6 mV (ss, 100 uA) against the project row
       startup_overshoot's 50 mV, -4.1 to +2.8 mV elsewhere (SU6: -2.8 to +2.8 mV at tt
       and ff); time outside 2.5 V +-50 mV after the first entry 0 us in every run
       (startup_band_exit, at most 0); EN to +-2 % in 8.7-12.6 us against 20 us. On the
       regulator before P1's change (runs SS): +3.63 / +3.03 mV at ss, 7.31 / 11.46 /
       14.30 us at ss / tt / ff. The band-exit and worst-of-two measures are held to
       synthetic cases (pytest).
   * - P3
     - The pump's n-wells modelled as estimated linear capacitors (150 fF each).
     - medium
     - The kit's substrate to n-well junction (ps2nw, the ngspice library's .model with its
       corner multipliers, models/ps2nw.spice), area and perimeter from the kit's
       generator (560 um^2, 112 um a well); the pump bench prints the wells' forward
       junction currents.
     - Done (run PJ2, pump bench, 175 uA, schematic): VRES minimum 2.938 / 3.331 / 3.711 V
       at ss / tt / ff (pump_headroom at least 2.65 V at ss); p+ to n-well forward voltage
       at start-up 0.527 / 0.607 / 0.705 V (0.540 / 0.640 / 0.738 V with the linear
       capacitors, P3), still above the 0.5 V aim (signoff/pending pump_start_junctions);
       the n-wells' peak forward junction current at start-up 0.00014 / 0.083 / 46.6 uA,
       in operation at most 0.00014 uA. The isolated p-well's n+ junctions (top plates
       under VDD) at start-up: 0.474 / 0.777 / 0.760 V and 0.0001 uA / 4.5 mA / 12.9 mA
       (printed now; not changed by P3).
   * - P4
     - Ideal supplies: every bench feeds VDD and VSS ideally while the plate edges draw
       milliamp peaks in 0.1-0.2 ns.
     - medium
     - Next step (drawing every block): the benches' supply through a package and bond
       model with the IP's own decoupling, and the pump bench printing the bounce at the
       pins; it belongs with the drawn doubler, whose extracted wiring sets those peaks.
     - Not built (the next step; signoff/pending's doubler item holds its configuration).
   * - P5
     - A burst-mode light load would disturb where rejection is weakest (10-500 kHz).
     - medium
     - Next step after the drawn blocks: a skip pattern whose disturbance stays out of the
       band (the pump clock divided), the sink and compensation scaled together; P1 fixed
       first (done here).
     - Not built (the light-load mode's step).
   * - P7
     - A new user waits in silence: make sim prints nothing until the end and starts its
       longest run last; figures.txt repeats figures and prints placeholders; make
       datasheet reruns the sign-off without -j; layout commands print internal units.
     - low
     - Next step (with the drawn blocks): progress per run, longest first, one figure a
       line with unit, limit and margin, the cost said before a long target starts,
       per-block layout figures.
     - Not built (the next step). make sim now also runs the regulator's psr bench.
   * - P12
     - Dropout, EN tied to VDD: hold and slew limit not re-armed; up to 39 us to +-2 % (100 uA,
       D0).
     - high
     - RST, a VDD-absent detector, resets T and SR.
     - Met: 2.7-12.8 us (C12); +211 mV overshoot at ff, 0 uA open.

Runs
----

Each run below was made on 2026-12-25 on the circuit as committed with this table, unless
it says otherwise. "Extracted" means the regulator core (with its divider) extracted from
layout/regulator.tcl's GDS by signoff (Magic, C only) and the other blocks from their
schematics; "schematic" means every block from its schematic.

- **C1**: ``bash .ci/run`` on a clean clone with an empty HOME: pytest, then ``signoff run
  signoff/arupump.toml`` (whole circuit, regulator extracted, the three locked corners, the
  40 fixed-seed mismatch samples) and ``signoff run signoff/regulator.toml`` (the drawn
  regulator alone: DRC in Magic and KLayout, LVS, extraction, its row at three corners, the
  R1 and layout faults).
- **C2**: the same as C1 on the final commit (the start check moved into
  benches/start.spice, one reader of post logs): every row's value at every point equal to
  C1's; 129.0 CPU-minutes.
- **C4**: ``bash .ci/run`` on a clean clone of the final code with an empty HOME: pytest,
  then ``signoff run --release`` on signoff/arupump.toml (whole circuit with the regulator
  extracted, the model bench, the logic's benches and flow, the mismatch samples, the
  faults: divider slip and logic) and on signoff/regulator.toml (DRC, LVS, extraction, its
  row, the R1 and layout faults). Its figures are the README's results and the datasheet's.
- **N1**: the pump bench at the three corners, 175 uA, with a second measure of nolclk's
  supply at the bench's half load (schematic): nolclk's own current 70.1 / 82.7 / 107.3 uA.
- **V1**: an operating-point deck of nfet_g5v0d10v5 at L = 0.5-2 um through ``signoff sim``
  at ss_1v62_m40: the threshold against L.
- **P1, P2, P3**: the pump bench at the three corners, 175 uA (schematic), with the charge
  switches at 120/1, 100/1 and 80/1 um; P3 is the circuit now.
- **MS-ss2**: ``make sim CORNER=ss_1v62_m40`` after the R5 change (extracted).
- **X**: ``make crossings`` after the R5 change (pump on the schematic; reg and rail
  extracted); the README's table.
- **M3**: ``signoff sim signoff/arupump.toml model`` at the three corners, 100 uA (block runs
  and whole circuit with the regulator extracted).
- **MF**: the same at ss_1v62_m40 on a copy of the tree with
  tests/faults/divider_extra_top_unit.patch applied and the layout rebuilt.
- **MB**: ``signoff sim ... rail --samples 4`` at ss_1v62_m40, 100 uA, with the window at
  3 us and at 15 us (extracted): how much of a sample's offset the 3-8 us window reads.
- **OPS**: the rail bench at ss_1v62_m40 with an operating-point start (no .ic on VOUT, G,
  NZ) on a copy of the tree: refused as unsettled (notes/failures.md).
- **MC2**: ``make mc N=40`` with its window at 10-15 us (extracted).
- **MB2** (2026-12-26): ``signoff sim signoff/arupump.toml rail --corner ss_1v62_m40
  --at iload=100u --at t_win=15u --samples 4`` on the rail bench with its former 5 us
  window (extracted): the four samples' records to 20 us.
- **MB3** (2026-12-26): the same four samples and the nominal run on the rail bench with
  its 2 us window, at its t_win of 7.5 us and at ``--at t_win=15u`` (extracted);
  ``python -m arupump.window`` on the second.
- **W0** (2026-12-26): the rail bench as it was before MB3 (3-8 us) with one line added
  that prints ngspice's analysis time: ``signoff sim signoff/arupump.toml rail --samples
  0`` (three corners, 0 and 100 uA) and the four samples of MB at ss_1v62_m40, 100 uA,
  3 us (extracted): the cost before.
- **W1** (2026-12-26): ``signoff sim signoff/arupump.toml rail --samples 0`` on the rail
  bench of MB3 (extracted).
- **BU** (2026-12-26): ``make budget CORNER=ss_1v62_m40`` after the budget took one sigma
  (model bench, extracted regulator).
- **L1**: ``signoff sim signoff/arupump.toml ctrl_bench`` (and ctrl_reset, ctrl_flow) at
  tt_1v80_27, and the two Icarus benches on a copy with
  tests/faults/ctrl_sync_clear_edge.patch applied.
- **CU**: ``make curves`` at tt_1v80_27 after the R5 change (doc/curves.json names it).
- **MS-ss, MS-tt, MS-ff**: ``make sim CORNER=...`` at ss_1v62_m40, tt_1v80_27 and
  ff_1v98_85, each with an empty HOME (extracted; loop_model on the schematic).
- **MC**: ``make mc N=40`` (rail bench, ss_1v62_m40, 100 uA, extracted).
- **X**: ``make crossings`` (pump on the schematic; reg and rail extracted).
- **ST**: ``make settled`` (settle bench, three corners, 0, 10 and 100 uA, extracted; run again after the R5 change),
  which wrote benches/settled.spice.
- **f_ss, f_tt, f_ff, f_ff162**: ``signoff sim signoff/arupump.toml pump`` at ss, tt, ff
  and ff at 1.62 V (schematic), after the third R6 attempt (notes/failures.md).
- **REF**: the maximum-step references at tt_1v80_27, 100 uA (``signoff sim``, extracted):
  rail at 0.5 ns error 4.175 mV, ripple 1.655 mV, 52.8 CPU-s; at 1 ns 4.193 mV, 1.656 mV,
  48.3 CPU-s. Loop at 2 ns PM 88.880 deg, 321 CPU-s; at 4 ns 88.896 deg, 304 CPU-s. Both
  larger steps agree within 0.1 mV and 1 deg and are the benches' steps now (these runs
  came before the pump's R6 repair, which left the regulator unchanged).
- **SB**: ``signoff sim signoff/arupump.toml startup`` at ss_1v62_m40 (100 uA) and at
  tt_1v80_27 with ``--at iload=0`` before the P2 change (extracted): 184.7 mV, 7.58 us and
  1.62 us above 2.55 V at ss; 3.9 mV, 8.91 us and 0.40 us at tt, 0 uA.
- **SD**: a diagnostic copy of the startup deck that writes VRES, G, FB, Y, Z and the replica's
  node (a scratch configuration, not committed), before the change, at ss (both runs) and tt.
- **SX**: that copy with an ideal ramp on the pair's reference (a scratch copy of the cell,
  schematic core): the reference soft start of attempt 1 (notes/failures.md).
- **SA1-SA11**: the same diagnostic deck, schematic core, at the three corners, 100 uA: the
  attempts and variants of notes/failures.md (P2).
- **SF1, SF2**: the diagnostic deck at the three corners, 0 and 100 uA, both runs, schematic
  core: SF1 with the kill of the start pull-down, SF2 the circuit now.
- **SS**: ``signoff sim signoff/arupump.toml startup`` at ss_1v62_m40, tt_1v80_27 (each load
  its own call) and ff_1v98_85 after the change (extracted): 6.1 / 5.6 / 5.4 CPU-minutes a
  load at ss / tt / ff, both runs (8.1 and 7.2 minutes for the one load at ss and tt
  before, SB).
- **S2N**: the startup deck with a 2 ns maximum step at ss_1v62_m40, 100 uA (scratch copy):
  7.357 us and 3.63 mV against 7.308 us and 3.63 mV at 1 ns, no faster: not taken.
- **SR, SST, SL**: ``signoff sim signoff/arupump.toml rail`` (``--samples 0``), ``step`` and
  ``loop`` (one call a load) at ss_1v62_m40 after the change (extracted).
- **EX**: ``signoff extract signoff/regulator.toml regulator`` after the change (LVS: circuits
  match uniquely) and Magic's DRC (style drc(full)) of build/layout/regulator.gds by a
  script: 0 errors. The core is 495 x 171 um (368 x 167 um before).
- **DT**: a deck through ``signoff sim`` with the ps2nw junction at 560 um^2 and 112 um at
  the three corners: the multipliers it picked, 115 / 115 / 112 fF at 0 V and 62 / 66 /
  57 fF at 3 V of reverse bias at tt / ss / ff, the same junction through the combined
  library's pd2nw within 6 %.
- **PJ1, PJD, PJ2**: the pump bench at the three corners, 175 uA (schematic) with the first
  junction-current figure (it counted the diode's capacitance current), a diagnostic copy
  of it at ss, and the bench now.
- **L1, L2, L3** (2026-12-26): ``signoff sim signoff/arupump.toml loop --corner tt_1v80_27
  --at iload=100u`` with both tone sets, with the VDD tones off (``--at avdd=0``) and with
  the loop's tones off (``--at a=0``), before the level shift (extracted): the supply
  measure and the loop measure side by side.
- **P1r** (2026-12-26): ``signoff sim signoff/regulator.toml psr --corner tt_1v80_27
  --at iload=0,100u`` before the level shift (extracted).
- **PS0** (2026-12-26): an AC model of the regulator alone (schematic) on an averaged pump
  (VRES = twice VDD's tone behind Rp into the 100 pF reservoir), scratch decks outside the
  project: the supply transfer and the loop gain at three corners and 0 / 10 / 100 uA for
  the attempts PS1-PS4 (notes/failures.md); judged by no row.
- **ST2** (2026-12-26): ``make settled`` with the level shift (settle bench, 50 us, three
  corners, 0, 10 and 100 uA, extracted), which wrote benches/settled.spice.
- **LP1** (2026-12-26): ``signoff sim signoff/arupump.toml loop --corner
  ss_1v62_m40,ff_1v98_85 --at iload=0,100u`` with the level shift (extracted).
- **PSX** (2026-12-26): ``signoff sim signoff/regulator.toml psr`` at the three corners and
  0 / 10 / 100 uA with the level shift (extracted).
- **REF2** (2026-12-26): the rail bench at tt and ss, 100 uA, at a 2 ns and a 1 ns maximum
  step (extracted): error within 0.002 mV, ripple within 0.01 mV, supply within 1.2 %.
- **SU6, SU7** (2026-12-26): ``signoff sim signoff/arupump.toml startup`` with the level
  shift and the start-up section merged (extracted): SU6 at the three corners, 0 and
  100 uA, on the former 40 us bench (VOUT's peak and band exits read from its records);
  SU7 at ss and tt on the startup bench with both runs' overshoot and band exit.
- **C6** (2026-12-26): ``bash .ci/run`` on a clean clone of the code with the level shift,
  the start-up section and the pump's junctions, with an empty HOME (the README's results):
  signoff/arupump.toml SIGNOFF PASS; signoff/regulator.toml failed its faults check (the R1
  slip's run at ff, 100 uA refused as unsettled; notes/failures.md); 194.0 CPU-minutes.
- **C7** (2026-12-26): the same on the code with the rail measure's change (commit ea8c7af):
  both configurations SIGNOFF PASS with --release (faults 2 of 2 and 3 of 3), every row's
  figures equal to C6's (both tables identical); pytest 396 passed; 193.5 CPU-minutes.
- **W2** (2026-12-26): ``make window`` with the level shift (four fixed-seed samples at
  ss_1v62_m40, 100 uA, read to 17 us, extracted): the shortest start holding 0.95 of every
  offset is 7.0 us (shares 0.952 / 0.987 / 0.989 / 0.993); the bench keeps 7.5 us.
- **LP5** (2026-12-26): the loop bench with its window at 5-55 us instead of 10-60 us, at
  ss_1v62_m40 and ff_1v98_85, 0 uA (extracted): PM within 0.3 deg, but the 20 kHz tone read
  20.7 and 17.6 dB against 24.1 dB at 10 us (VB's 30 us filter still settling); the bench
  keeps its 10 us start.
- **C8** (2026-12-26): ``bash .ci/run`` on a clean clone of the landed code (commit 5b2553c)
  with other runs on the machine beside it: both configurations SIGNOFF PASS; every row's
  figure equal to C7's; 240.5 CPU-minutes (inflated by the runs beside it). The reference
  records of the runs below.
- **OPT** (2026-12-26): the rail bench at tt_1v80_27, 100 uA under seven step-control
  settings (scratch copies of the fixture; ``rusage all``): time points, Newton iterations,
  error, ripple and supply current of each.
- **OPTS** (2026-12-26): the startup bench at ss_1v62_m40, 100 uA under four step-control
  settings (scratch copies).
- **E1** (2026-12-26): ``signoff run signoff/arupump.toml`` with chgtol 1e-15 C and trtol 14 in
  the rail, step and loop decks (scratch branch): three pump deliveries lost in the loop run
  at ff_1v98_85, 100 uA, its window refused; not taken (notes/failures.md).
- **KLU, SOLO, PAR, PAR4** (2026-12-26): the rail bench at tt_1v80_27, 100 uA with Sparse 1.3
  and with KLU: side by side, each alone on the machine (SOLO: 75.2 and 56.6 s of analysis),
  four of each at once (PAR: 80.8 and 77.7 s on average), and KLU at four points at once
  (PAR4: 68-82 s); the startup bench at ss_1v62_m40, 100 uA, the loop bench at ff_1v98_85,
  100 uA and the pump bench at ss_1v62_m40 with KLU against C8.
- **C9** (2026-12-26): ``bash .ci/run`` on a clean clone with KLU and the startup bench's
  shorter runs, nothing else on the machine: both configurations SIGNOFF PASS; 201.1
  CPU-minutes.
- **ST3** (2026-12-26): ``make settled``'s runs with the dc pass (settle bench, three corners,
  0, 10 and 100 uA, extracted): refused at ff_1v98_85, 10 and 100 uA at 50 us (VRES still
  moving), passed at 60 us, which wrote benches/settled.spice.
- **W3** (2026-12-26): ``make window`` with the dc pass (four fixed-seed samples at
  ss_1v62_m40, 100 uA, read to 17 us, extracted): every sample holds 1.000-1.016 of its
  offset from t = 0.
- **V2** (2026-12-26): ``signoff run signoff/arupump.toml`` on the committed circuit and
  benches with the dc pass, in a working tree (not a clean clone).
- **C10** (2026-12-26): ``bash .ci/run`` on a clean clone of commit ae8c707 (the dc pass),
  with a signoff run's last faults (model bench) beside it in its first ten minutes: both
  configurations SIGNOFF PASS with --release (arupump: spec 21 of 21, faults 2 of 2;
  regulator: faults 3 of 3); pytest 401 passed; 158.4 CPU-minutes, 30.2 minutes of wall
  time. Every row's figure and every model figure equal to V2's (table.md identical).
- **C11** (2026-12-26): ``bash .ci/run`` on a clean clone of commit 30a0b36 (C10's benches,
  the docs from it): both configurations SIGNOFF PASS with --release; pytest 401 passed;
  172.1 CPU-minutes, 30.8 minutes of wall time.
- **D0** (2026-12-27): ``signoff sim signoff/arupump.toml dropout --at t_after=60u`` at the
  three corners, 0 and 100 uA, before the power-up re-arm (extracted): the recovery after
  VDD's return (the run at ss_1v62_m40, 100 uA stopped at signoff sim's 30 minutes in its
  30 us part).
- **DET** (2026-12-27): a dc sweep of VDD (0-2 V) on the re-arm's detector MPR, MNR and a
  reset device alone, VRES 1.5 / 2 / 3 / 3.9 V, at the three corners (scratch deck with the
  kit's library): the trip and the static current from VRES.
- **F1, F2, F3, F4** (2026-12-27): the dropout bench with the re-arm: F1 with the enable clamp
  also on RST (schematic, ss_1v62_m40, 100 uA); F2 the same, extracted, three corners, 0 and
  100 uA; F3 without the clamp (schematic, ss and ff, 0 and 100 uA); F4 the circuit as
  committed (extracted, three corners, 0 and 100 uA). **M2**: F4's bench at ss and ff,
  100 uA with a 2 ns maximum step.
- **G0, G1** (2026-12-27): a diagnostic copy of the dropout bench (its 9 us run, the
  regulator's inner nodes written) at ff_1v98_85, 0 uA, schematic, before (G0) and with
  (G1) the re-arm.
- **S4** (2026-12-27): ``signoff sim signoff/arupump.toml startup`` with the re-arm
  (extracted, three corners, 0 and 100 uA): start-up 8.8-12.6 us, overshoot at most
  32.7 mV, band exit 0.
- **ST4** (2026-12-27): ``make settled`` with the re-arm, which wrote benches/settled.spice.
- **C12** (2026-12-27): ``bash .ci/run`` on a clean clone of commit 3f9e753 (the power-up
  re-arm and the dropout bench), with an empty HOME and nothing else on the machine: both
  configurations SIGNOFF PASS with --release (arupump: spec 22 of 22, faults 2 of 2;
  regulator: spec 3 of 3, faults 3 of 3); pytest 419 passed; 296.3 CPU-minutes, 47.1 minutes of
  wall time.
- **TS** (2026-12-27): ``signoff sim signoff/arupump.toml step --corner tt_1v80_27`` on
  clean clones of commit 4cd9130 (before the re-arm) and 3f9e753, side by side on the idle
  machine: 212 and 226 s of wall time, undershoot 44.48 and 44.47 mV.
- **SIM** (2026-12-27): ``make sim CORNER=tt_1v80_27`` on a clean clone of commit 66f2f1e with
  an empty HOME (loop_model's Cc sum mended): every bench to the end, exit 0, 282 lines in
  figures.txt; the dropout figures equal to C12's at that corner.
- **C13** (2026-12-27): ``bash .ci/run`` on a clean clone of commit 99bed5b (C12's circuit and
  benches with the second reading's comments and loop_model's Cc sum), empty HOME, nothing
  else on the machine: both configurations SIGNOFF PASS with --release; every row's figure
  equal to C12's (table.md and values.csv identical); pytest 419 passed; 407.9 CPU-minutes,
  64.4 minutes of wall time.
