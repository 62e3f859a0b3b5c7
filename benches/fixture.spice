* benches/fixture.spice: the bench around the whole circuit, shared by the rail, step,
* startup and loop decks. Everything here belongs to the bench, not to the IP. Each deck
* adds its own EN source, load current (ILD into node ldref) and the IP instance XDUT.
.include cells/arupump.spice

* Integration: ctrl's kit latches and flops switch internal nodes of a few fF in tens of ps.
* With the default charge tolerance (chgtol = 1e-14 C, volts on such a node) the step
* control does not watch them, and with a 0.5 ns maximum step mismatch samples lost a
* capture or a latched level (numerical: the same samples work at a 0.05 ns step or with
* reltol 1e-4; notes/failures.md). chgtol = 1e-16 C puts those nodes under step control;
* Gear integration damps the stiff switching steps.
.option method=gear chgtol=1e-16
* sparse solver
.option klu

* Core supply from the corner ({vdd}); its current is the supply-current figure.
VDD vdd 0 {vdd}

* Clock: 10 MHz, 1 ns edges, through 100 ohm of source impedance.
VCLK clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
RCLK clk_src clk 100

* Reference: 1.2 V through 10 kohm.
VREF vref_src 0 1.2
RREF vref_src vref 10k

* Bias: 2 uA from a bench source into IBIAS.
IIB 0 ibias 2u

* EN reaches the pin through 1 kohm (its source has 1 ns edges).
REN en_src en 1k

* Decoupling on the rail: 500 pF of cap_mim_m3_1 (500 um x 500 um at 2 fF/um^2), bottom plate
* to ground.
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=500 l=500

* Load: the next stage, a kit-transistor sink fed from the bench (R9). ILD (in each deck)
* sets the current; the sink stops sinking as VOUT nears 0 V, unlike an ideal source.
* 1:1 mirror, W/L = 20/2 so that 175 uA leaves it in saturation above 0.5 V.
XLD1 ldref ldref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XLD2 vout ldref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
RLD ldref 0 100meg
