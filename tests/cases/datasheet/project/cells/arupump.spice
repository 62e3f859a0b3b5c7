* arupump: a stand-in top level for the datasheet's tests (the ports of the real one)
.subckt arupump VDD VSS CLK EN IBIAS VREF VOUT VRES FBD FB
.ends arupump
