* arupump: top level. Wires the blocks and the estimated wire loads between them.
* Included by the whole-circuit decks (never listed as a cell); the blocks come from their
* own files through the sign-off configuration.
*
* Pins: VDD VSS CLK EN IBIAS VREF VOUT, VRES (brought out for test), and FBD/FB: the
* divider's tap and the amplifier's feedback input, which the user ties together (one net);
* the loop bench alone opens them to inject a test signal in series.
*
*            CLK, EN -> ctrl -> CLKG, ENS -> nolclk -> PA, PB -> pump -> VRES
*                           \-> ENB -> bias -> NBIAS, 50 uA sink on VOUT
*            VRES, VREF, NBIAS, ENS -> regulator (with the divider) -> VOUT
.subckt arupump VDD VSS CLK EN IBIAS VREF VOUT VRES FBD FB
XCTRL VDD VSS CLK EN CLKG ENS ENB ctrl
XNOL  VDD VSS CLKG ENS PA PB nolclk
XPUMP VDD VSS PA PB VRES pump
XBIAS VSS IBIAS ENB NBIAS VOUT bias
XREG  VRES VOUT VREF NBIAS ENS VDD VSS FBD FB regulator

* Estimated wire loads between the blocks (ideal C to VSS; estimates, from route lengths
* of a floorplan with the blocks side by side, ~0.1 fF/um for met2 over substrate).
CW_CLKG  CLKG  VSS 10f    $ estimate: ctrl -> nolclk, 100 um
CW_ENS   ENS   VSS 30f    $ estimate: ctrl -> nolclk and regulator, 300 um
CW_ENB   ENB   VSS 20f    $ estimate: ctrl -> bias, 200 um
CW_PA    PA    VSS 50f    $ estimate: plate driver -> C1 bottom plate, 200 um of wide met3
CW_PB    PB    VSS 50f    $ estimate: plate driver -> C2 bottom plate, 200 um of wide met3
CW_VRES  VRES  VSS 40f    $ estimate: pump -> regulator, 300 um wide met3
CW_NBIAS NBIAS VSS 20f    $ estimate: bias -> regulator tail, 200 um
CW_VOUT  VOUT  VSS 50f    $ estimate: regulator -> sink and pin, 300 um wide met3
.ends arupump
