- Rail at the crossings (make crossings of 2026-12-25, after the pump's R6 repair): the rail
  bench starts from benches/settled.spice, whose state is interpolated by supply alone
  between the three locked corners. A crossing with another process at the same supply
  starts from that corner's state: X2 and X4 (fast or typical, hot, 1.62 V) from
  ss_1v62_m40's pass-device gate (G = 1.870 V at 100 uA), so VOUT jumps to 2.744 / 2.743 V
  within 2 us; X3 (slow, cold, 1.98 V) from ff_1v98_85's (G = 2.997 V), so VOUT falls to
  2.240 V; X1 (ss_1v62_m40 with passives high) from the low-passive state, a 31 mV bump.
  The 3-8 us window then has not settled: X1, X2 and X3 are refused by the measure (FAILED
  above), and X4 is out of the +-50 mV band all through the window, so it is measured and
  misses function, output_accuracy and ripple. These are figures of the bench's start at a
  crossing, not of regulation.
- The circuit regulates at all four crossings. Three runs outside this table show it; they
  were made on the circuit before the pump's R6 repair (same regulator, bias and control;
  the pump's VRES at the crossings moved by less than 6 mV with the repair):
  - The settle bench (the source of benches/settled.spice: 40 us from an EN-low start, its
    last 5 us settled within 0.2 mV) at X1-X4, 100 uA (`signoff sim crossings/arupump.toml
    settle --corner X1,X2,X3,X4 --at iload=100u --samples 0`, 2026-12-25): VOUT 2.5023 /
    2.5041 / 2.5013 / 2.5043 V; G 1.923 / 2.219 / 2.605 / 2.214 V, VRES 3.035 / 2.983 /
    3.695 / 3.035 V at X1 / X2 / X3 / X4.
  - The rail deck started from those settled values (a diagnostic copy of benches/rail.sp
    whose start reads them by a corner parameter; same 3-8 us window and 2 mV settle limit;
    signoff sim, 2026-12-25; not a product bench): every window accepted, error 3.33 /
    5.62 / 3.43 / 5.08 mV, ripple 1.49 / 1.82 / 2.55 / 1.09 mV, VDD current 0.371 / 0.377 /
    0.385 / 0.375 mA at X1 / X2 / X3 / X4.
  - The rail deck from its own start, run 30 us with its window at 25-30 us (a diagnostic
    copy, signoff sim, 2026-12-25): error 3.37 / 5.75 / 3.45 / 6.30 mV, ripple 1.42 / 1.79 /
    2.41 / 1.81 mV; a 5 us window's halves first agree within 2 mV from 6.5 / 14.0 / 11.0 /
    18.5 us.
  Until the rail bench has a settled start at each crossing, these figures stand for the
  rail at the crossings, and the table's rail rows stay as measured.
- The reg bench takes its pump stand-in (VRES at 175 uA, Rp, ripple) by supply, as at the
  locked corners: X1, X2 and X4 (1.62 V) use ss_1v62_m40's (2.977 V mean, 1.287 kohm), X3
  (1.98 V) uses ff_1v98_85's (3.742 V, 0.958 kohm). The pump bench at the crossings (table
  above) gives 3.031 / 2.979 / 3.693 / 3.030 V mean and 1.02 / 1.22 / 1.20 / 0.99 kohm at
  X1 / X2 / X3 / X4: the stand-in is within 2 mV of the pump's VRES at X2, 53 mV below it at
  X1 and X4, and 49 mV above it with 0.24 kohm less Rp at X3, where VRES still sits 1.2 V
  above VOUT.
- Pump, design aims of the R6 repair (no locked row; signoff/pending, pump_start_junctions):
  peak PMOS reverse current in operation (irev_peak_ma) 1.10 / 0.13 / 0.51 / 0.20 mA at X1 /
  X2 / X3 / X4, so X1 (slow, cold, passives high) is above the 1 mA aim that the locked
  corners meet (0.957 mA at ss_1v62_m40); start-up forward bias (vfwd_start_v) 0.567 /
  0.555 / 0.624 / 0.580 V, above the 0.5 V aim as at the locked corners (0.547-0.740 V).
