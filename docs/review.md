# Review table: design review R1-R9

One line per finding of the design review of the plan: the test or run that covers it and
its result now. Figures are from the schematic (no block is drawn yet) unless marked model;
RUN names the run that made them (see the end of this page).

| finding | test or run | result now |
|---|---|---|
| R1 loop polarity | tests/test_measure.py: the sign-flipped synthetic loop (tests/cases/loop_flip) must fail; loop bench prints dc_sign; planted fault tests/faults/r1_pair_swap.patch ([[fault]], fails spec:function_tt) | met: synthetic flip refused (pytest); dc_sign = +1 at all 9 loop points (S1); the swapped pair is caught by signoff's fault check (S1: faults 1 of 1 passed) |
| R2 start-up slewing Cc | startup bench, every corner: run 1 from a settled EN-low state with VDD up; run 2 with EN high at power-up prints the time above 2.55 V | met: 6.0 / 8.1 / 11.7 us at ss / tt / ff against 20 us; time above 2.55 V with EN high at power-up 2.04 us at ss, 0 at tt and ff (S1) |
| R3 phase margin on an ideal stand-in | loop bench: multi-tone injection in series at FB on the whole transistor circuit, loop gain by DFT over whole periods; synthetic loops of known margin and garbled inputs in tests/test_measure.py; loop_model kept as a labelled model figure | met: PM 75.5-88.7 deg over 3 corners x 0/10/100 uA (S1); synthetic PM cases pass and garbled/missing inputs fail (pytest); model view 73.0-86.8 deg (M1, model) |
| R4 enable ports | ctrl gives ENS to nolclk and ENB to bias; startup bench runs EN low -> high -> low -> high and prints both plates while disabled | met: plates at most 75 uV while EN is low in run 1 and 62 uV in run 2, every corner (S1). ctrl's own bench and reset test are not built yet (pending logic_bench, logic_reset) |
| R5 NMOS body effect in the pump | pump bench at ss_1v62_m40, 175 uA: minimum VRES, Rp, and the NMOS overdrive at the end of charge (NMOS in a p-well tied to VDD) | VRES minimum 2.944 V against 2.65 V: met; Rp 1.24 kohm (S1). Overdrive 0.380 V against the 0.4 V the review asks: missed by 20 mV, open (pending pump_nmos_overdrive); 0.71 V at tt (P2), 1.02 V at ff (P3) |
| R6 reverse conduction at the plate edges | pump bench: reverse charge per cycle, peak drain-to-well forward voltage in operation and at start-up, plate overlap | in operation met: PMOS reverse charge 0.50 / 0.20 / 0.11 pC per cycle at ss / tt / ff, NMOS 0.13 / 0.32 / 0.65 pC, drain-to-well at most 0.19 V, no both-high overlap (S1, P2, P3). At start-up missed: the first edges forward bias the PMOS drain-to-well junction by 1.17 / 1.13 / 1.09 V with model peaks of 15 / 27 / 39 mA (S1, P2, P3), open (pending pump_start_junctions). ff at 1.62 V, 85 C was run only on the first version of the bench (25 mA peak, notes/failures.md) |
| R7 pump resistance at ss | pump bench prints rp_kohm from two loads at each corner; step bench at ss with the pair's peak input difference | met: Rp 1.24 / 1.08 / 0.96 kohm at ss / tt / ff against 1.5 kohm (S1, P2, P3); undershoot at ss 94.2 mV with a 54.8 mV peak pair input (S1) |
| R8 loop centred at the wrong corner | loop bench at ss_1v62_m40, 0 uA, printing f_u and p2; FB wire estimate (0.6 pF) and a 3 pF feed-forward across the divider's top half in the cells | met on the schematic: f_u 83.7 kHz, p2 324 kHz (f_u/p2 = 0.26 against 0.6), PM 75.5 deg (S1). On the extracted core: not built yet (pending drawn_core, review_case_1) |
| R9 ideal loads and windows | kit-transistor sinks fed from the bench (benches/fixture.spice, pump.sp); explicit rest states; measures refuse an unsettled baseline or window and measure a settled out-of-band VOUT (tests/cases rail_ramp, step_ramp, pump_unsettled, startup_short, rail_flat1v) | met: those cases behave as asked (pytest). Every bench ran with no ngspice error: rail, step, startup and loop at every corner and pump at ss (S1), pump at tt and ff (P2, P3), loop_model and reg_model at every corner (M1, M2) |

## Runs

- S1: `signoff run signoff/arupump.toml`, 2026-12-25, schematic (estimated wire loads), all
  three corners, 40 fixed-seed mismatch samples at ss_1v62_m40; verdict SIGNOFF OPEN.
  The pump bench ran at ss_1v62_m40 only there (its row's corner).
- P2, P3: `signoff sim signoff/arupump.toml pump --corner tt_1v80_27` and `--corner
  ff_1v98_85` at 175 uA, 2026-12-25, schematic.
- M1: `signoff sim signoff/arupump.toml loop_model --at iload=0|10u|100u` at each corner,
  2026-12-25: the averaged-pump AC model of the regulator, labelled model.
- M2: `signoff sim signoff/arupump.toml reg_model` at each corner, 2026-12-25: the regulator
  in transient on the averaged pump, labelled model (start-up 7.1-12.6 us, undershoot
  107.5-111.8 mV).
- pytest: `make pytest` (tests/test_measure.py on synthetic waveforms in tests/cases/).
