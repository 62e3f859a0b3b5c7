* arupump: top level, the blocks and the estimated wire loads between them (included by the decks, not a cell)
* FBD (divider tap) and FB (amplifier input) are one net in use; only the loop bench opens them
.subckt arupump VDD VSS CLK EN IBIAS VREF VOUT VRES FBD FB
XCTRL VDD VSS CLK EN CLKG ENS ENB ctrl
XNOL  VDD VSS CLKG ENS PA PB nolclk
XPUMP VDD VSS PA PB VRES pump
XBIAS VSS IBIAS ENB NBIAS VOUT bias
XREG  VRES VOUT VREF NBIAS ENS VDD VSS FBD FB regulator

* wire loads between the blocks: route lengths of a side-by-side floorplan, ~0.1 fF/um for met2
CW_CLKG  CLKG  VSS 10f    $ estimate: ctrl -> nolclk, 100 um
CW_ENS   ENS   VSS 30f    $ estimate: ctrl -> nolclk and regulator, 300 um
CW_ENB   ENB   VSS 20f    $ estimate: ctrl -> bias, 200 um
CW_PA    PA    VSS 50f    $ estimate: plate driver -> C1 bottom plate, 200 um of wide met3
CW_PB    PB    VSS 50f    $ estimate: plate driver -> C2 bottom plate, 200 um of wide met3
CW_VRES  VRES  VSS 40f    $ estimate: pump -> regulator, 300 um wide met3
CW_NBIAS NBIAS VSS 20f    $ estimate: bias -> regulator tail, 200 um
CW_VOUT  VOUT  VSS 50f    $ estimate: regulator -> sink and pin, 300 um wide met3
.ends arupump
