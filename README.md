# arupump

A regulated 2.5 V charge-pump supply for the pixel reset and transfer-gate drivers of a CMOS
image sensor, in SKY130 (sky130A), as analog IP. From the 1.62 to 1.98 V core supply a
cross-coupled voltage doubler charges a reservoir, VRES (its mean while delivering 175 uA:
2.98 V at ss_1v62_m40 in run S1 below, 3.75 V at ff_1v98_85 in run P3 of docs/review.md;
pump bench, schematic), and a two-stage Miller-compensated post-regulator, whose second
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

Every figure below comes from run S1 unless it names another: `signoff run
signoff/arupump.toml` of 2026-12-25 on the schematic (no block is drawn or extracted yet),
at the three corners of signoff/arupump.limits.toml with the estimated wire loads in the
cells. The rows that the specification asks of the extracted core (output accuracy, phase
margin, model agreement) are therefore not yet signed off: they are met on the schematic
only. Verdict of S1: SIGNOFF OPEN (every transistor row met; the model and the logic's
bench and flow are not built yet, see signoff/pending).

| row | limit | worst (where) | range over corners | source |
|---|---|---|---|---|
| function_tt: VOUT error, 100 uA, tt | <= 50 mV | 4.20 mV (tt_1v80_27) | - | S1, schematic |
| function: VOUT error, 100 uA | <= 50 mV | 4.73 mV (ff_1v98_85) | 3.71-4.73 mV | S1, schematic |
| output_accuracy: VOUT error, 0 and 100 uA | <= 50 mV | 4.74 mV (ff_1v98_85, 0 uA) | 3.13-4.74 mV | S1, schematic (extracted core not built) |
| mismatch_yield: share of 40 samples within +-50 mV, ss_1v62_m40 | >= 0.975 | 1.000 (40 of 40) | error 1.2-18.0 mV, VOUT sigma 5.8 mV | S1, schematic, 40 fixed-seed samples |
| phase_margin: 0, 10, 100 uA | >= 50 deg | 75.5 deg (ss_1v62_m40, 0 uA) | 75.5-88.7 deg; f_u 48.9-86.6 kHz | S1, schematic (injection at FB, transient) |
| undershoot: 10 -> 100 uA, 100 ns edges | <= 150 mV | 97.7 mV (ff_1v98_85) | 94.2-97.7 mV | S1, schematic |
| overshoot: 100 -> 10 uA, 100 ns edges | <= 150 mV | 96.4 mV (ff_1v98_85) | 91.2-96.4 mV | S1, schematic |
| ripple: peak to peak, 100 uA | <= 15 mV | 2.27 mV (ss_1v62_m40) | 1.29-2.27 mV | S1, schematic |
| startup: EN to VOUT within +-2 %, 100 uA | <= 20 us | 11.7 us (ff_1v98_85) | 6.0-11.7 us | S1, schematic |
| supply_current: VDD current, 100 uA, tt | <= 0.85 mA | 0.384 mA (tt_1v80_27) | - | S1, schematic |
| pump_headroom: VRES minimum at 175 uA, ss_1v62_m40 | >= 2.65 V | 2.944 V | Rp 1.24 kohm | S1, schematic (pump bench, open loop) |
| model_agreement: error model against the whole circuit | <= 10 mV | not measured | - | not built yet |
| logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_routed | see the limits | not measured | - | not built yet |
| phase_margin_stretch (stretch) | >= 60 deg | 75.5 deg | - | S1, schematic |
| ripple_stretch (stretch) | <= 5 mV | 2.27 mV | - | S1, schematic |

Model figures (labelled model, judged by no row): the averaged-pump AC view of the
regulator (benches/loop_model.sp, run M1 of docs/review.md) gives a phase margin of
73.0-86.8 deg over the corners at 0, 10 and 100 uA. Noise is not yet estimated (it comes with the
error model, from .noise, and will be labelled an estimate).

## Corners at the crossings

Each block's shortest bench at the crossings of the specification's supply, temperature,
process and passive ranges (`make crossings`, outside CI); the table below is generated.

<!-- crossings:begin -->
Not run yet.
<!-- crossings:end -->

## Commands

    make sim CORNER=tt_1v80_27   # the main job: every bench at one corner, figures in build/sim/CORNER/
    make test                    # the tests: build from source, pytest, signoff run on each
                                 # configuration in signoff/, then print signoff/pending

Both set themselves up on a fresh machine: the Makefile makes a virtual environment in
build/venv from requirements.txt (numpy, scipy, matplotlib, pytest, pinned) and maps the
logic with Yosys on every build. The corners are those of signoff/arupump.limits.toml:
tt_1v80_27, ss_1v62_m40 (slow, 1.62 V, -40 C, passives low) and ff_1v98_85 (fast, 1.98 V,
85 C, passives high).

The project needs these tools on the machine: ngspice 45, Yosys (with read_slang), the
sky130A kit under PDK_ROOT, Python 3 with venv, and `signoff`, the project's sign-off
command (`signoff help`). `make test` runs `signoff run signoff/arupump.toml`; its last line
is the verdict, and only SIGNOFF PASS is signed off. Today it ends SIGNOFF OPEN: what is not
met or not built yet stands in signoff/pending, which `make test` prints.

Not built yet (each on signoff/pending): the drawn and extracted regulator core (`make
layout`, `make extract`), the Python error model (`make budget`), the mismatch histogram
(`make mc`), the datasheet (`make datasheet`), the logic's bench, reset test and OpenROAD
flow, and the layout, logic and model-moving faults. Those make targets exist and stop with
that message.

## Layout of the project

| path | what |
|---|---|
| cells/ | one block a file: nolclk, pump, bias, divider, regulator; arupump.spice is the top level that the whole-circuit decks include |
| rtl/ctrl.sv | enable synchroniser (cleared at once by EN low), latch clock gate, ENS, ENB |
| tools/netlist_spice.py | writes build/rtl/ctrl.spice from Yosys's map (generated, with the kit cells it uses) |
| benches/ | plain ngspice decks: pump, rail, step, startup, loop (transistors); loop_model, reg_model (averaged pump, model) |
| arupump/ | waveform measurements (waves.py, measure.py) and the post scripts (post.py) |
| tests/ | pytest on synthetic waveforms (tests/cases/, written by tests/cases/synth.py); tests/faults/ planted bugs |
| signoff/ | arupump.toml (cells, benches, faults), the locked arupump.limits.toml, pending |
| docs/review.md | design review R1-R9: the test or run for each and its result |
| doc/design_review.rst | cases from the second reading of the plan |
| notes/failures.md | design failures met: symptom, cause, fix |
