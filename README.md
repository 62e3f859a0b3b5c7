# arupump

A regulated 2.5 V charge-pump supply for the pixel reset and transfer-gate drivers of a CMOS
image sensor, in SKY130 (sky130A), as analog IP. From the 1.62 to 1.98 V core supply a
cross-coupled voltage doubler charges a reservoir, VRES (its mean while delivering 175 uA:
2.98 V at ss_1v62_m40 and 3.75 V at ff_1v98_85; pump bench, schematic, signoff sim runs f_ss
and f_ff of 2026-12-25), and a two-stage Miller-compensated post-regulator, whose second
stage is the PMOS pass device, holds VOUT at 2.5 V from 0 to 100 uA with 500 pF of MIM
decoupling. The regulator's nulling resistor Rz (res_high_po) in series with Cc is set to
1/gm of the pass device at the 52.5 uA minimum load: it cancels the right-half-plane zero
there and moves it into the left half-plane at heavier load. Circuits are hand-written SPICE
for ngspice 45; the enable logic is SystemVerilog mapped to the kit's standard cells.

```
CLK ─►┌──────┐ CLKG ┌────────┐ PA ┌──────────────────┐ VRES ┌─────────── regulator ─────────────┐ VOUT
EN ──►│ ctrl ├─────►│ nolclk ├───►│ pump (doubler)   ├──┬──►│ NMOS pair FB/VREF, PMOS mirror     ├──┬─► 2.5 V
      │      ├ENS──►│ plate  ├ PB►│ C1, C2 40 pF fly │  │   │ PMOS pass MP: VRES -> VOUT         │  ├ 500 pF (user)
      │      ├ENB─┐ │ drivers│    │ CRES 100 pF      │  │   │ Rz + Cc from G to VOUT             │  └ load 0-100 uA
      └──────┘    │ └────────┘    └──────────────────┘  │   │ slew boost, enable clamp           │
                  │   ┌──────┐ NBIAS (tails) ───────────┼──►│ divider VOUT -> FBD (12/25), CFF   │
IBIAS 2 uA ───────┼──►│ bias ├─ 50 uA sink on VOUT       │   └────────────────────────────────────┘
                  └──►└──────┘                  VREF 1.2 V ─► pair; FBD tied to FB by the user
```

Pins: VDD, VSS, CLK (10 MHz), EN (asynchronous, 1.8 V CMOS), IBIAS (2 uA in), VREF (1.2 V),
VOUT; VRES brought out for test; FBD and FB (divider tap and amplifier input), tied
together in use and opened only by the loop bench.

## Results

Every figure below names its run; the runs are listed in doc/design_review.rst. Unless
it says otherwise a figure comes from run **C1**: `bash .ci/run` on a clean clone with an
empty HOME, 2026-12-25, whose `signoff run signoff/arupump.toml` simulated the regulator
core **extracted** from its layout (Magic, C only, 2143 fF of wiring) with nolclk, pump, bias
and the logic from their netlists, at the three corners of signoff/arupump.limits.toml.
Run C2, the same on the final commit after the start check moved into benches/start.spice
and the post logs' reader was shared, gave the same value for every row at every point.
Verdicts of C1: signoff/arupump.toml SIGNOFF OPEN (every transistor row met; the error
model and the logic's bench and flow are not built yet, see signoff/pending);
signoff/regulator.toml SIGNOFF PASS (DRC clean in Magic and KLayout, LVS match, the row on
the extracted block at every corner, the R1 and layout faults caught).

| row | limit | worst (where) | range over corners and loads | source |
|---|---|---|---|---|
| function_tt: VOUT error, 100 uA, tt | <= 50 mV | 4.19 mV (tt_1v80_27) | - | C1, extracted regulator |
| function: VOUT error, 100 uA | <= 50 mV | 4.81 mV (ff_1v98_85) | 3.67-4.81 mV | C1, extracted regulator |
| output_accuracy: VOUT error, 0 and 100 uA | <= 50 mV | 4.89 mV (ff_1v98_85, 0 uA) | 3.11-4.89 mV | C1, extracted regulator |
| output_accuracy on the drawn regulator alone (signoff/regulator.toml) | <= 50 mV | 5.31 mV (ff_1v98_85, 0 uA) | 3.11-5.31 mV | C1, extracted, reg bench (pump stand-in) |
| mismatch_yield: share of 40 samples within +-50 mV, ss_1v62_m40, 100 uA | >= 0.975 | 1.000 (40 of 40) | see the histogram below | C1, extracted regulator, 40 fixed-seed samples |
| phase_margin: 0, 10, 100 uA | >= 50 deg | 79.3 deg (ss_1v62_m40, 0 uA) | 79.3-91.8 deg; f_u 47.5-84.1 kHz | C1, extracted regulator (injection at FB, transient) |
| undershoot: 10 -> 100 uA, 100 ns edges | <= 150 mV | 97.1 mV (ff_1v98_85) | 94.4-97.1 mV | C1, extracted regulator |
| overshoot: 100 -> 10 uA, 100 ns edges | <= 150 mV | 95.6 mV (ff_1v98_85) | 91.6-95.6 mV | C1, extracted regulator |
| ripple: peak to peak, 100 uA | <= 15 mV | 2.30 mV (ss_1v62_m40) | 1.12-2.30 mV | C1, extracted regulator |
| startup: EN to VOUT within +-2 %, 100 uA | <= 20 us | 13.9 us (ff_1v98_85) | 8.2-13.9 us | C1, extracted regulator (from rest) |
| supply_current: VDD current, 100 uA, tt | <= 0.85 mA | 0.389 mA (tt_1v80_27) | - | C1, extracted regulator |
| pump_headroom: VRES minimum at 175 uA, ss_1v62_m40 | >= 2.65 V | 2.945 V | Rp 1.29 kohm | C1, schematic pump (pump bench, open loop) |
| model_agreement: error model against the whole circuit | <= 10 mV | not measured | - | not built yet |
| logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_routed | see the limits | not measured | - | not built yet |
| phase_margin_stretch (stretch) | >= 60 deg | 79.3 deg | - | C1, extracted regulator |
| ripple_stretch (stretch) | <= 5 mV | 2.30 mV | - | C1, extracted regulator |

Figures judged by no row:

- **Start-up overshoot** (startup bench, VOUT's peak after EN less 2.5 V, C1): 195.1 mV at
  ss_1v62_m40 (VOUT 2.695 V), 4.2 mV at tt_1v80_27, 4.3 mV at ff_1v98_85; with EN high at
  power-up VOUT stays above 2.55 V for 1.74 us at ss and never at tt or ff. At ss the 8.2 us
  start-up is set by the decay of that overshoot. Before the pump's R6 repair it was
  142.8 mV at ss (make sim at ss of 2026-12-25, extracted regulator).
- **Pump** (pump bench at 175 uA, schematic, C1 at ss and runs f_tt, f_ff): VRES minimum
  and mean 2.945 / 2.977 V at ss, 3.336 / 3.364 V at tt, 3.717 / 3.742 V at ff; Rp 1.29 /
  1.08 / 0.96 kohm; PMOS reverse charge 0.017 / 0.003 / 0.005 pC per cycle, peak reverse
  current 0.957 / 0.320 / 0.316 mA; drain-to-well forward bias in operation at most 0.037 V,
  at start-up 0.547 / 0.611 / 0.740 V (above the 0.5 V aim: signoff/pending,
  pump_start_junctions).
- **Mismatch histogram** (`make mc N=40`, run MC: the rail bench at ss_1v62_m40, 100 uA, 40
  fixed-seed samples, extracted regulator): signed output error (mean VOUT over the window
  less 2.5 V) mean +2.79 mV, sigma 4.37 mV, worst +12.45 mV (sample 34), 40 of 40 within
  +-50 mV; 10 samples in -10..0 mV, 27 in 0..+10 mV, 3 in +10..+20 mV. The bench's peak
  error (ripple included, the mismatch_yield row's figure) is at most 14.17 mV.
  doc/mc_histogram.png is that run's plot.
- **Model figures** (labelled model, judged by no row): the averaged-pump AC view of the
  regulator (benches/loop_model.sp on the schematic core, 0 uA) gives a phase margin of
  80.3 deg at tt_1v80_27 and 82.9 deg at ff_1v98_85 (runs MS-tt, MS-ff) and 76.2 deg at
  ss_1v62_m40 (run MS-ss), against 82.7, 84.9 and 79.3 deg from the transient loop bench
  on the whole circuit with the extracted core (C1). Noise is not yet estimated (it comes
  with the error model, from .noise, and will be labelled an estimate).

**The drawn core** (layout/regulator.tcl, `make layout`; picture doc/regulator_layout.png,
generated by `make layout-png`): 368 x 167 um (Magic's bounding box in `make layout`). The
input pair is one
six-finger device in ABBA order with a dummy finger at each end, the PMOS mirror sits
between two dummies, the pass device is 40 fingers, and the divider's 25 high-poly units
are interleaved top and bottom chain with a dummy unit at each end; Cc is nine MIM units,
CFF two. Area 61284 um^2, 79 devices and 9 ports matched by LVS, 2143 fF of extracted
wiring (C1).

![regulator layout](doc/regulator_layout.png)

**CI's cost** (C1, C2): `.ci/run` took 136.0 and 129.0 CPU-minutes (user + sys, printed by
the run; 21.9 and 21.1 minutes of wall time on this 8-core machine), so a 2-core machine
needs about 65-68 minutes of the 120 that CI allows. The rail, step and loop benches start from a settled state
(benches/start.spice with the generated benches/settled.spice, run ST) and their windows
are 8, 23 and 60 us long, against 30, 45 and 75 us from their earlier EN-low start, which
cost some 190 CPU-minutes for the spec check alone (an estimate from the run times of the
first whole signoff run of 2026-12-25, before this step: 46 rail runs of 30 us and 9 loop
runs of 75 us). The rail bench runs at a 1 ns maximum
step and the loop bench at 4 ns after reference runs at 0.5 and 2 ns agreed within 0.02 mV
and 0.02 deg (run REF).

## Corners at the crossings

Each block's shortest bench at the crossings of the specification's supply, temperature,
process and passive ranges (`make crossings`, outside CI); the table below is generated.

<!-- crossings:begin -->
Generated by `make crossings` (arupump/crossings.py) on 2026-12-25 22:35 UTC; do not edit by hand.

- X1: ss, 1.62 V, -40 C, res high, cap high
- X2: ff, 1.62 V, 85 C, res low, cap low
- X3: ss, 1.98 V, -40 C, res low, cap low
- X4: tt, 1.62 V, 85 C, res high, cap high
- pump: Not a sign-off. Schematic of nolclk, pump; runs in build/crossings/pump/spec
- reg: Not a sign-off. Extracted netlists; runs in build/crossings/reg/spec
- rail: Not a sign-off. Schematic of nolclk, pump, bias; runs in build/crossings/rail/spec
- 0 run(s) FAILED, 0 figure(s) missed an applicable row

| crossing | bench | load | figure | value | unit | limit (row) | verdict | other rows | run |
|---|---|---|---|---|---|---|---|---|---|
| X1 | pump | 175u | vout_min_v | 3.00092 | V | >= 2.65 (pump_headroom) | met | - | build/crossings/pump/spec/pump/X1_iload_175u |
| X1 | pump | 175u | vres_mean_v | 3.02515 | V | - | - | - | build/crossings/pump/spec/pump/X1_iload_175u |
| X1 | pump | 175u | rp_kohm | 1.01636 | kohm | - | - | - | build/crossings/pump/spec/pump/X1_iload_175u |
| X1 | pump | 175u | qrev_pc | 0.0268374 | pC | - | - | - | build/crossings/pump/spec/pump/X1_iload_175u |
| X1 | pump | 175u | irev_peak_ma | 1.06538 | mA | - | - | - | build/crossings/pump/spec/pump/X1_iload_175u |
| X1 | pump | 175u | vfwd_start_v | 0.550187 | V | - | - | - | build/crossings/pump/spec/pump/X1_iload_175u |
| X1 | pump | 175u | vfwd_run_v | 0.0358993 | V | - | - | - | build/crossings/pump/spec/pump/X1_iload_175u |
| X1 | reg | 0 | error_mv | 3.08304 | mV | <= 50 (output_accuracy) | met | - | build/crossings/reg/spec/reg/X1_iload_0.0 |
| X1 | reg | 0 | ripple_mv | 0.24104 | mV | - | - | - | build/crossings/reg/spec/reg/X1_iload_0.0 |
| X1 | reg | 0 | idd_ma | 0.000922967 | mA | - | - | - | build/crossings/reg/spec/reg/X1_iload_0.0 |
| X1 | reg | 0 | within | 1 |  | - | - | - | build/crossings/reg/spec/reg/X1_iload_0.0 |
| X1 | reg | 0 | vout_v | 2.50296 | V | - | - | - | build/crossings/reg/spec/reg/X1_iload_0.0 |
| X1 | reg | 100u | error_mv | 3.54469 | mV | <= 50 (output_accuracy) | met | - | build/crossings/reg/spec/reg/X1_iload_100u |
| X1 | reg | 100u | ripple_mv | 1.79598 | mV | - | - | - | build/crossings/reg/spec/reg/X1_iload_100u |
| X1 | reg | 100u | idd_ma | 0.000922968 | mA | - | - | - | build/crossings/reg/spec/reg/X1_iload_100u |
| X1 | reg | 100u | within | 1 |  | - | - | - | build/crossings/reg/spec/reg/X1_iload_100u |
| X1 | reg | 100u | vout_v | 2.50268 | V | - | - | - | build/crossings/reg/spec/reg/X1_iload_100u |
| X1 | rail | 100u | error_mv | 3.32162 | mV | <= 50 (function); <= 50 (output_accuracy) | met | function_tt <= 50, set at tt_1v80_27 only: met (reference) | build/crossings/rail/spec/rail/X1_iload_100u_t_win_35u |
| X1 | rail | 100u | ripple_mv | 1.34836 | mV | <= 15 (ripple) | met | stretch ripple_stretch <= 5: met | build/crossings/rail/spec/rail/X1_iload_100u_t_win_35u |
| X1 | rail | 100u | idd_ma | 0.384531 | mA | - | - | supply_current <= 0.85, set at tt_1v80_27 only: met (reference) | build/crossings/rail/spec/rail/X1_iload_100u_t_win_35u |
| X1 | rail | 100u | within | 1 |  | - | - | - | build/crossings/rail/spec/rail/X1_iload_100u_t_win_35u |
| X1 | rail | 100u | vout_v | 2.50278 | V | - | - | - | build/crossings/rail/spec/rail/X1_iload_100u_t_win_35u |
| X2 | pump | 175u | vout_min_v | 2.9411 | V | - | - | pump_headroom >= 2.65, set at ss_1v62_m40 only: met (reference) | build/crossings/pump/spec/pump/X2_iload_175u |
| X2 | pump | 175u | vres_mean_v | 2.9725 | V | - | - | - | build/crossings/pump/spec/pump/X2_iload_175u |
| X2 | pump | 175u | rp_kohm | 1.2218 | kohm | - | - | - | build/crossings/pump/spec/pump/X2_iload_175u |
| X2 | pump | 175u | qrev_pc | 0.000397843 | pC | - | - | - | build/crossings/pump/spec/pump/X2_iload_175u |
| X2 | pump | 175u | irev_peak_ma | 0.100309 | mA | - | - | - | build/crossings/pump/spec/pump/X2_iload_175u |
| X2 | pump | 175u | vfwd_start_v | 0.590843 | V | - | - | - | build/crossings/pump/spec/pump/X2_iload_175u |
| X2 | pump | 175u | vfwd_run_v | 0.03136 | V | - | - | - | build/crossings/pump/spec/pump/X2_iload_175u |
| X2 | reg | 0 | error_mv | 5.6086 | mV | <= 50 (output_accuracy) | met | - | build/crossings/reg/spec/reg/X2_iload_0.0 |
| X2 | reg | 0 | ripple_mv | 0.328218 | mV | - | - | - | build/crossings/reg/spec/reg/X2_iload_0.0 |
| X2 | reg | 0 | idd_ma | 0.00108108 | mA | - | - | - | build/crossings/reg/spec/reg/X2_iload_0.0 |
| X2 | reg | 0 | within | 1 |  | - | - | - | build/crossings/reg/spec/reg/X2_iload_0.0 |
| X2 | reg | 0 | vout_v | 2.50543 | V | - | - | - | build/crossings/reg/spec/reg/X2_iload_0.0 |
| X2 | reg | 100u | error_mv | 5.86578 | mV | <= 50 (output_accuracy) | met | - | build/crossings/reg/spec/reg/X2_iload_100u |
| X2 | reg | 100u | ripple_mv | 1.91762 | mV | - | - | - | build/crossings/reg/spec/reg/X2_iload_100u |
| X2 | reg | 100u | idd_ma | 0.00108108 | mA | - | - | - | build/crossings/reg/spec/reg/X2_iload_100u |
| X2 | reg | 100u | within | 1 |  | - | - | - | build/crossings/reg/spec/reg/X2_iload_100u |
| X2 | reg | 100u | vout_v | 2.50492 | V | - | - | - | build/crossings/reg/spec/reg/X2_iload_100u |
| X2 | rail | 100u | error_mv | 5.68354 | mV | <= 50 (function); <= 50 (output_accuracy) | met | function_tt <= 50, set at tt_1v80_27 only: met (reference) | build/crossings/rail/spec/rail/X2_iload_100u_t_win_35u |
| X2 | rail | 100u | ripple_mv | 1.66967 | mV | <= 15 (ripple) | met | stretch ripple_stretch <= 5: met | build/crossings/rail/spec/rail/X2_iload_100u_t_win_35u |
| X2 | rail | 100u | idd_ma | 0.391282 | mA | - | - | supply_current <= 0.85, set at tt_1v80_27 only: met (reference) | build/crossings/rail/spec/rail/X2_iload_100u_t_win_35u |
| X2 | rail | 100u | within | 1 |  | - | - | - | build/crossings/rail/spec/rail/X2_iload_100u_t_win_35u |
| X2 | rail | 100u | vout_v | 2.50504 | V | - | - | - | build/crossings/rail/spec/rail/X2_iload_100u_t_win_35u |
| X3 | pump | 175u | vout_min_v | 3.6526 | V | - | - | pump_headroom >= 2.65, set at ss_1v62_m40 only: met (reference) | build/crossings/pump/spec/pump/X3_iload_175u |
| X3 | pump | 175u | vres_mean_v | 3.68513 | V | - | - | - | build/crossings/pump/spec/pump/X3_iload_175u |
| X3 | pump | 175u | rp_kohm | 1.19609 | kohm | - | - | - | build/crossings/pump/spec/pump/X3_iload_175u |
| X3 | pump | 175u | qrev_pc | 0.00356051 | pC | - | - | - | build/crossings/pump/spec/pump/X3_iload_175u |
| X3 | pump | 175u | irev_peak_ma | 0.427219 | mA | - | - | - | build/crossings/pump/spec/pump/X3_iload_175u |
| X3 | pump | 175u | vfwd_start_v | 0.605075 | V | - | - | - | build/crossings/pump/spec/pump/X3_iload_175u |
| X3 | pump | 175u | vfwd_run_v | 0.0188663 | V | - | - | - | build/crossings/pump/spec/pump/X3_iload_175u |
| X3 | reg | 0 | error_mv | 2.81261 | mV | <= 50 (output_accuracy) | met | - | build/crossings/reg/spec/reg/X3_iload_0.0 |
| X3 | reg | 0 | ripple_mv | 0.380496 | mV | - | - | - | build/crossings/reg/spec/reg/X3_iload_0.0 |
| X3 | reg | 0 | idd_ma | 0.000928553 | mA | - | - | - | build/crossings/reg/spec/reg/X3_iload_0.0 |
| X3 | reg | 0 | within | 1 |  | - | - | - | build/crossings/reg/spec/reg/X3_iload_0.0 |
| X3 | reg | 0 | vout_v | 2.50264 | V | - | - | - | build/crossings/reg/spec/reg/X3_iload_0.0 |
| X3 | reg | 100u | error_mv | 3.45611 | mV | <= 50 (output_accuracy) | met | - | build/crossings/reg/spec/reg/X3_iload_100u |
| X3 | reg | 100u | ripple_mv | 2.02559 | mV | - | - | - | build/crossings/reg/spec/reg/X3_iload_100u |
| X3 | reg | 100u | idd_ma | 0.000928552 | mA | - | - | - | build/crossings/reg/spec/reg/X3_iload_100u |
| X3 | reg | 100u | within | 1 |  | - | - | - | build/crossings/reg/spec/reg/X3_iload_100u |
| X3 | reg | 100u | vout_v | 2.50246 | V | - | - | - | build/crossings/reg/spec/reg/X3_iload_100u |
| X3 | rail | 100u | error_mv | 3.43343 | mV | <= 50 (function); <= 50 (output_accuracy) | met | function_tt <= 50, set at tt_1v80_27 only: met (reference) | build/crossings/rail/spec/rail/X3_iload_100u_t_win_35u |
| X3 | rail | 100u | ripple_mv | 2.35919 | mV | <= 15 (ripple) | met | stretch ripple_stretch <= 5: met | build/crossings/rail/spec/rail/X3_iload_100u_t_win_35u |
| X3 | rail | 100u | idd_ma | 0.401251 | mA | - | - | supply_current <= 0.85, set at tt_1v80_27 only: met (reference) | build/crossings/rail/spec/rail/X3_iload_100u_t_win_35u |
| X3 | rail | 100u | within | 1 |  | - | - | - | build/crossings/rail/spec/rail/X3_iload_100u_t_win_35u |
| X3 | rail | 100u | vout_v | 2.50255 | V | - | - | - | build/crossings/rail/spec/rail/X3_iload_100u_t_win_35u |
| X4 | pump | 175u | vout_min_v | 3.00049 | V | - | - | pump_headroom >= 2.65, set at ss_1v62_m40 only: met (reference) | build/crossings/pump/spec/pump/X4_iload_175u |
| X4 | pump | 175u | vres_mean_v | 3.02416 | V | - | - | - | build/crossings/pump/spec/pump/X4_iload_175u |
| X4 | pump | 175u | rp_kohm | 0.9951 | kohm | - | - | - | build/crossings/pump/spec/pump/X4_iload_175u |
| X4 | pump | 175u | qrev_pc | 0.00120899 | pC | - | - | - | build/crossings/pump/spec/pump/X4_iload_175u |
| X4 | pump | 175u | irev_peak_ma | 0.149134 | mA | - | - | - | build/crossings/pump/spec/pump/X4_iload_175u |
| X4 | pump | 175u | vfwd_start_v | 0.589956 | V | - | - | - | build/crossings/pump/spec/pump/X4_iload_175u |
| X4 | pump | 175u | vfwd_run_v | 0.0263249 | V | - | - | - | build/crossings/pump/spec/pump/X4_iload_175u |
| X4 | reg | 0 | error_mv | 5.54913 | mV | <= 50 (output_accuracy) | met | - | build/crossings/reg/spec/reg/X4_iload_0.0 |
| X4 | reg | 0 | ripple_mv | 0.363826 | mV | - | - | - | build/crossings/reg/spec/reg/X4_iload_0.0 |
| X4 | reg | 0 | idd_ma | 0.00102458 | mA | - | - | - | build/crossings/reg/spec/reg/X4_iload_0.0 |
| X4 | reg | 0 | within | 1 |  | - | - | - | build/crossings/reg/spec/reg/X4_iload_0.0 |
| X4 | reg | 0 | vout_v | 2.50535 | V | - | - | - | build/crossings/reg/spec/reg/X4_iload_0.0 |
| X4 | reg | 100u | error_mv | 5.28037 | mV | <= 50 (output_accuracy) | met | - | build/crossings/reg/spec/reg/X4_iload_100u |
| X4 | reg | 100u | ripple_mv | 1.28964 | mV | - | - | - | build/crossings/reg/spec/reg/X4_iload_100u |
| X4 | reg | 100u | idd_ma | 0.00102457 | mA | - | - | - | build/crossings/reg/spec/reg/X4_iload_100u |
| X4 | reg | 100u | within | 1 |  | - | - | - | build/crossings/reg/spec/reg/X4_iload_100u |
| X4 | reg | 100u | vout_v | 2.50464 | V | - | - | - | build/crossings/reg/spec/reg/X4_iload_100u |
| X4 | rail | 100u | error_mv | 5.25092 | mV | <= 50 (function); <= 50 (output_accuracy) | met | function_tt <= 50, set at tt_1v80_27 only: met (reference) | build/crossings/rail/spec/rail/X4_iload_100u_t_win_35u |
| X4 | rail | 100u | ripple_mv | 1.06797 | mV | <= 15 (ripple) | met | stretch ripple_stretch <= 5: met | build/crossings/rail/spec/rail/X4_iload_100u_t_win_35u |
| X4 | rail | 100u | idd_ma | 0.388233 | mA | - | - | supply_current <= 0.85, set at tt_1v80_27 only: met (reference) | build/crossings/rail/spec/rail/X4_iload_100u_t_win_35u |
| X4 | rail | 100u | within | 1 |  | - | - | - | build/crossings/rail/spec/rail/X4_iload_100u_t_win_35u |
| X4 | rail | 100u | vout_v | 2.50481 | V | - | - | - | build/crossings/rail/spec/rail/X4_iload_100u_t_win_35u |

Notes on these results (crossings/notes.md, hand-written, not generated):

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
<!-- crossings:end -->

## Commands

    make sim CORNER=tt_1v80_27   # the main job: every bench at one corner, one table in
                                 # build/sim/CORNER/figures.txt (figure, value, unit, bench, load)
    make test                    # the tests: build from source, pytest, signoff run --release on
                                 # each configuration in signoff/, then print signoff/pending

Both set themselves up on a fresh machine: the Makefile makes a virtual environment in
build/venv from requirements.txt (numpy, scipy, matplotlib, pytest, pinned), maps the logic
with Yosys and draws the regulator core with Magic on every build. The corners are those of
signoff/arupump.limits.toml: tt_1v80_27, ss_1v62_m40 (slow, 1.62 V, -40 C, passives low)
and ff_1v98_85 (fast, 1.98 V, 85 C, passives high). `make sim` runs every bench of the
corner at once (JOBS runs at a time, the machine's cores by default), each run in its own
folder under build/sim/CORNER/.

Other targets:

    make layout                  # the regulator core, drawn by layout/regulator.tcl (build/layout/)
    make extract                 # its C-only extraction through signoff (build/extracted/)
    make layout-png              # doc/regulator_layout.png (generated by tools/layout_png.py)
    make budget CORNER=...       # the error model fitted at that corner: the budget term by term,
                                 # systematic and 3 sigma, against +-50 mV, and the noise estimate
    make mc N=40                 # fixed-seed mismatch at ss_1v62_m40, 100 uA: the output-error
                                 # histogram as text and PNG with the model's predicted sigma
                                 # beside it (build/mc/; make mc-png copies the PNG to doc/)
    make ctrl-tb                 # ctrl's self-checking bench and reset test in Icarus
    make flow                    # ctrl through the stock OpenROAD flow (build/flow/): slack at
                                 # the slow and fast corners, violations
    make crossings               # the blocks' shortest benches at the crossings (table above)
    make settled                 # regenerates benches/settled.spice, the settled start of the
                                 # rail, step and loop benches, after a change to the circuit
    make datasheet               # doc/datasheet.md (generated by arupump/datasheet.py) from the
                                 # last signoff runs, make budget and make mc (each run if absent)
    make curves                  # the datasheet's curves in doc/ (generated by arupump/curves.py
                                 # from signoff sim runs at tt_1v80_27)

The project needs these tools on the machine: ngspice 45, Yosys (with read_slang), Magic,
Netgen and KLayout (DRC, LVS and extraction through signoff), Icarus Verilog (iverilog,
vvp), OpenROAD with the OpenROAD flow scripts in FLOW_HOME, the sky130A kit under
PDK_ROOT, Python 3 with venv, and `signoff`, the project's sign-off command (`signoff
help`). `make test` runs `signoff run --release` on signoff/arupump.toml (the whole circuit,
the model and the logic) and signoff/regulator.toml (the drawn regulator alone); the last
line of each is its verdict, and only SIGNOFF PASS is signed off. What is not met stands in
signoff/pending, which `make test` prints.

## Layout of the project

| path | what |
|---|---|
| cells/ | one block a file: nolclk, pump, bias, divider, regulator; arupump.spice is the top level that the whole-circuit decks include |
| layout/regulator.tcl | the drawn regulator core and its divider: the kit's Magic device generators placed and wired in Tcl |
| rtl/ctrl.sv, rtl/tb/ | enable synchroniser (cleared at once by EN low), latch clock gate, ENS, ENB; its self-checking bench and reset test (Icarus) and their runner |
| flow/ | run.sh and flow/ctrl/ (config.mk, constraint.sdc, sta.tcl): ctrl through the stock OpenROAD flow and its final timing at the slow and fast corners |
| tools/ | netlist_spice.py writes build/rtl/ctrl.spice from Yosys's map; layout_png.py draws the layout picture |
| benches/ | plain ngspice decks: pump, rail, step, startup, loop (whole circuit), reg (the drawn regulator alone), settle (source of the generated settled.spice, included by start.spice); loop_model, reg_model (averaged pump, model); model_*.sp (the error model's block runs) |
| arupump/ | the error model (model.py) and its bench's command (modelbench.py), the budget (budget.py); waveform measurements (waves.py, measure.py), the post scripts (post.py), the make sim table (simtable.py), the settled start (settled.py), the mismatch histogram (mc.py), the crossings table (crossings.py), the flow's figures (flowfig.py), the datasheet (datasheet.py) and its curves (curves.py) |
| crossings/ | the configurations of `make crossings`: the locked corners plus the four crossings |
| tests/ | pytest on synthetic waveforms and hand-written inputs (tests/cases/); tests/faults/ planted bugs (the four of the sign-off, and the bench's own planted bugs used by tests/test_ctrl_tb.py) |
| signoff/ | arupump.toml and regulator.toml, the locked arupump.limits.toml and regulator.limits.toml, pending |
| doc/ | datasheet.md (generated), design_notes.md (the derivations behind the cells' sizes), design_review.rst (the review table: every finding, its fix and its run), the curves' PNGs and curves.json (generated), regulator_layout.png, mc_histogram.png |
| notes/failures.md | design failures met: symptom, cause, fix |
