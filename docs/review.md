# Review table: design review R1-R9

One line per finding of the design review of the plan: the test or run that covers it and
its result now. Figures are from the schematic (no block is drawn yet) unless marked model;
RUN names the run that made them (see the end of this page).

| finding | test or run | result now |
|---|---|---|
R1_ROW
R2_ROW
R3_ROW
R4_ROW
R5_ROW
R6_ROW
R7_ROW
R8_ROW
R9_ROW

RUNS
