Design review: cases from the second reading of the plan
=========================================================

Cases found by reading the plan and the specification, each checked against the design as
it now stands. A case that held is kept here in a line or two with what answers it.

Case 1: rows on the extracted core could pass on a schematic core with no wire loads
-------------------------------------------------------------------------------------

Held for the plan. Output accuracy, phase margin and model agreement are required on the
extracted regulator core, yet the whole-circuit decks include the schematic top level, and
the plan dropped the core's estimated wire loads once it was drawn. A 0.6 pF FB wire
(about a 1 MHz pole on the 250 kohm divider node) costs some 4 to 5 degrees near an 85 kHz
crossover (a hand estimate from the case, not a run), enough to turn a marginal pass into a miss.

Rule for the drawn core (not built yet; on signoff/pending as ``review_case_1``): once the
regulator is drawn, it gets its layout key in signoff/arupump.toml, so the rail, loop and
model benches simulate the netlist that the same ``signoff run`` extracts from it, and fail
if the layout or its extraction is missing. Every run on the schematic core keeps the
estimated wire loads, FB's among them (cells/regulator.spice, cells/arupump.spice).
