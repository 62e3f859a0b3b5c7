* models/ps2nw.spice: the junction multipliers of the kit's substrate to n-well diode,
* sky130_fd_pr__model__parasitic__diode_ps2nw, for the process corner being simulated.
*
* The kit's ngspice library has that junction only as a diode .model
* (libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice),
* whose cj and cjsw take two multipliers that only the ngspice library's corner files set
* (libs.tech/ngspice/corners/CORNER/nonfet.spice). The combined library that signoff loads
* sets neither, so the configuration includes this file and then the model file
* ([spice] include in signoff/arupump.toml).
*
* The corner is read from the combined library's own per-process parameter of the same
* junction, sw_nw_pw_cj (continuous/parameters_fet_CORNER.spice: n-well to p-type area
* capacitance, 7.23e-5 / 7.76e-5 / 9.0e-5 / 1.02e-4 / 1.08e-4 F/m^2 at sf / ff / tt / ss /
* fs), and each branch below holds the ngspice corner file's figures for that process, typed
* in from libs.tech/ngspice/corners/{sf,ff,tt,ss,fs}/nonfet.spice:
*   corner   ajunction_mult   pjunction_mult
*   sf       0.79012          0.91728
*   ff       0.84794          0.93896
*   tt       0.98286          0.98954
*   ss       1.1178           1.0401
*   fs       1.1756           1.0618
* The thresholds are the midpoints between neighbouring values of sw_nw_pw_cj, so each
* process corner gets its own row exactly: sky130.lib.spice sets MC_PR_SWITCH = 0 in every
* process section and its _mm (mismatch) section, the ones signoff loads, so sw_nw_pw_cj
* takes its corner value there (only the kit's section mc sets it to 1). Checked by a deck
* printing both multipliers at the three corners of signoff/arupump.limits.toml.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = {sw_nw_pw_cj < 7.495e-5 ? 0.79012
+ : sw_nw_pw_cj < 8.38e-5 ? 0.84794 : sw_nw_pw_cj < 9.6e-5 ? 0.98286 : sw_nw_pw_cj < 1.05e-4 ? 1.1178 : 1.1756}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = {sw_nw_pw_cj < 7.495e-5 ? 0.91728
+ : sw_nw_pw_cj < 8.38e-5 ? 0.93896 : sw_nw_pw_cj < 9.6e-5 ? 0.98954 : sw_nw_pw_cj < 1.05e-4 ? 1.0401 : 1.0618}
*
* The kit's diode as a subcircuit of its own name, with the area (um^2) and perimeter (um)
* parameters of the combined library's junctions (ps2dn, pw2dn): signoff writes every kit
* device of a cell as a subcircuit call (X...), and the combined library has no such
* subcircuit for this junction. The .model it calls is the kit's, included after this file.
.subckt sky130_fd_pr__model__parasitic__diode_ps2nw a c area=1 perim=1
D0 a c sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={perim}
.ends sky130_fd_pr__model__parasitic__diode_ps2nw
