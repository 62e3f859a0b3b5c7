Design review
=============

One table for every finding of the design review: the plan's review (R1-R9), the second
reading of the plan (case 1) and the review of the drawn-core and model steps (S1-S5). Each
line gives the failing case, its severity, the fix (or the reason for none) and the test or
run that covers it, with its result now. Severity: *high* breaks a binding row or the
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
     - RESULT_R1
   * - R2
     - Start-up slews Cc at I_tail/Cc (~0.1 V/us): 20-29 us against 20 us; with EN high at
       power-up VOUT follows VRES for 15-25 us.
     - high
     - Slew boosts that act only on a large FB-VREF difference, with a pass replica
       against wind-up.
     - RESULT_R2
   * - R3
     - Phase margin taken on an ideal V0 + Rp stand-in for the pump.
     - high
     - Multi-tone injection at FB on the whole transistor circuit, loop gain by DFT over
       whole periods; the averaged AC bench (loop_model) stays a labelled model figure.
     - RESULT_R3
   * - R4
     - Enable ports missing: bias could not invert EN, nolclk had no enable.
     - medium
     - ctrl gives ENS to nolclk and ENB to bias; the pump has no enable.
     - RESULT_R4
   * - R5
     - Body effect on the pump's NMOS switches: the flying caps stall short of VDD at ss.
     - medium
     - NMOS pair in an isolated p-well tied to VDD (VSB = 0 at the end of charge).
     - Pump bench at ss_1v62_m40, 175 uA (schematic, run f_ss): VRES minimum 2.945 V
       against 2.65 V, met; Rp 1.29 kohm. NMOS overdrive at the end of charge 0.378 V
       against the 0.4 V asked: missed by 22 mV, open (signoff/pending
       pump_nmos_overdrive).
   * - R6
     - Reverse conduction at the plate edges; drain-to-n-well junctions of the delivery
       PMOS forward biased (a latch-up trigger the models do not show).
     - high
     - Complementary plate edges crossing near VDD/2 with matched paths; start-up
       repair in the pump.
     - Pump bench (schematic, runs f_ss, f_tt, f_ff, f_ff162): after three recorded
       attempts (notes/failures.md) the PMOS wells follow the higher of plate and VRES and
       the plates cross at or above VDD/2. Peak PMOS reverse current in operation 0.957 /
       0.320 / 0.316 / 0.160 mA at ss / tt / ff / ff at 1.62 V: under 1 mA, met (3.9-5.0 mA
       before). Start-up forward bias 0.547 / 0.611 / 0.740 / 0.595 V against 0.5 V:
       missed (1.09-1.17 V before), above 0.5 V for 0.08-0.30 ns, model peaks at most
       64 uA; open (signoff/pending pump_start_junctions).
   * - R7
     - Pump resistance at ss taken from typical: undershoot up to 159 mV.
     - medium
     - Rp(ss) <= 1.5 kohm as a budget line; the step bench prints the pair's peak input
       difference.
     - RESULT_R7
   * - R8
     - Loop centred at typical: 32-48 deg at ss/-40 C/cap low/0 uA.
     - high
     - Loop centred at ss/0 uA (f_u <= 0.6 p2); 3 pF feed-forward across the divider's
       top half.
     - RESULT_R8
   * - R9
     - Ideal loads pull nodes below ground; baselines and windows on a ramp read a false
       pass; rest states over bistable cells undefined.
     - medium
     - Kit-transistor loads fed from the bench; explicit rest states; every measure
       refuses an unsettled window and measures a settled out-of-band VOUT.
     - RESULT_R9
   * - case 1
     - Rows asked of the extracted core could pass on a schematic core with no wire loads
       (a 0.6 pF FB wire costs some 4-5 deg near an 85 kHz crossover: a hand estimate).
     - medium
     - The regulator has its layout key in signoff/arupump.toml: the whole-circuit benches
       simulate the extraction made in the same run, and fail without it. Schematic runs
       (``--schematic``) of the top level keep the estimates between blocks.
     - RESULT_C1
   * - S1
     - With the regulator drawn, the R1 patch to the schematic alone no longer reaches the
       simulated (extracted) core; the faults check would fail CI.
     - high
     - R1 planted in both cells/regulator.spice and layout/regulator.tcl, with
       ``build = "make layout"``.
     - RESULT_S1
   * - S2
     - Rail, step and loop benches spent 10 us recovering from their EN-low start (VOUT
       dip to 2.06-2.19 V); CI did not fit a 2-core machine.
     - medium
     - Those benches start with EN high and ``.ic`` on the synchroniser, latch, G, the
       Rz-Cc node, VOUT, VRES and the flying-capacitor plates; shorter windows.
     - RESULT_S2
   * - S3
     - A crossing cannot be a corner for one row (an added corner runs every row; ``at``
       reaches only vdd, temp and parameters).
     - medium
     - Crossings run outside CI by ``make crossings``, recorded in the README's table;
       a failing one is mended or listed.
     - RESULT_S3
   * - S4
     - A model-moving fault aimed at model_agreement passes: a correct model follows a
       divider slip.
     - medium
     - The slip is caught by a project row on the model's predicted error; agreement is
       recorded under it.
     - Not built yet: comes with the error model (signoff/pending fault_model).
   * - S5
     - Agreement at nominal cannot tell a good model from none (errors are 3-5 mV).
     - medium
     - Signed mean against signed prediction, ripple apart; the model shown under the
       fault and by predicted against measured sigma.
     - Not built yet: comes with the error model (signoff/pending error_model).

Runs
----

RUNS
