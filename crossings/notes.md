- Rail at the crossings: the rail bench starts from benches/settled.spice, whose state is
  interpolated by supply alone between the three locked corners, so a crossing starts from
  the state of the locked corner at its supply (another process or other passives). In
  `make crossings` the rail therefore takes its window at 35-40 us (`--at t_win=35u`), where
  the measure's settling check passes at all four; with the CI window (3-8 us) X1-X3 were
  refused as not settled and X4 was still out of band, 208 mV off over the window (make
  crossings of 2026-12-25, before this change). A settle run per crossing would let the
  short window serve there too; it is not built.
- The reg bench takes its pump stand-in (VRES at 175 uA, Rp, ripple) by supply, as at the
  locked corners: X1, X2 and X4 (1.62 V) use ss_1v62_m40's (2.971 V mean, 1.283 kohm), X3
  (1.98 V) uses ff_1v98_85's (3.736 V, 0.958 kohm). The pump bench at the crossings (table
  above) gives 3.025 / 2.973 / 3.685 / 3.024 V mean and 1.02 / 1.22 / 1.20 / 1.00 kohm at
  X1 / X2 / X3 / X4: the stand-in is within 2 mV of the pump's VRES at X2, 53-54 mV below it
  at X1 and X4, and 51 mV above it with 0.24 kohm less Rp at X3, where VRES still sits 1.2 V
  above VOUT.
- Pump, design aims of the R6 repair (no locked row; signoff/pending, pump_start_junctions):
  peak PMOS reverse current in operation (irev_peak_ma) 1.07 / 0.10 / 0.43 / 0.15 mA at X1 /
  X2 / X3 / X4, so X1 (slow, cold, passives high) is above the 1 mA aim that the locked
  corners meet (0.924 mA at ss_1v62_m40); start-up forward bias (vfwd_start_v) 0.550 /
  0.591 / 0.605 / 0.590 V, above the 0.5 V aim as at the locked corners (0.540-0.738 V).
