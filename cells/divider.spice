* divider: VOUT -> FB = 12/25 of VOUT (1.2 V at 2.5 V).
* 25 equal res_high_po_0p69 units, 13 on top and 12 below, so the ratio is set by unit count
* (drawn interleaved, top and bottom units alternating, with one dummy at each end:
* layout/regulator.tcl). Unit l = 86 um: 125 squares ~ 41 kohm at tt
* (33.5 k at ss/res low/-40 C, 49 k at ff/res high/85 C, from an op point of one unit) ->
* ~1.03 Mohm total, ~2.4 uA at 2.5 V. Unit area 0.69 x 86 um (59 um^2) for the 0.15 % ratio
* budget; not run alone: the block's mismatch run (40 samples, all devices) gives sigma(VOUT)
* = 5.5 mV. Thevenin resistance at FB = 13*12/25 units ~ 256 kohm (tt).
* Feed-forward: CFF = 3.0 pF (MIM, as one 38.7 um square) across the top half. The FB node carries
* ~0.75 pF (estimate: 0.6 pF wire + pair and boost gates + unit parasitics); CFF = 12/13 of that
* (0.7 pF) would only cancel its pole (~0.8 MHz). At 3 pF it is a phase lead: zero
* 1/(2 pi R_top CFF) = 122 kHz (ss, res low) to 83 kHz (ff, res high), pole ~1.7x higher, next
* to the 48-85 kHz crossover. loop_model, averaged pump, 0 uA, ss/tt/ff: PM 59.5/63.6/65.9 deg
* without CFF, 63.4/67.6/70.1 with 0.7 pF, 73.0/77.3/80.0 with 3 pF; no -180 deg phase crossing
* up to 100 MHz with 3 pF (gain margin 17 dB without, 23-25 dB with 0.7 pF). The 10 -> 100 uA
* undershoot falls from 120 to 108 mV (reg_model, ss). Above the pole beta rises from 0.48 to ~0.8; the loop gain above
* 3 f_u stays below -10 dB at every corner and load. Cost: at start-up VOUT's fast rise couples
* into FB through CFF and ends the down boost earlier (reg_model start-up 7.1-12.6 us with it,
* 8.6 us at ss without).
* Bottom plate (met3) on VOUT, the driven side.
* Unit bodies (the p-substrate under the poly) on VSS.
.subckt divider VOUT FB VSS
* top half: 13 units, VOUT to FB
XR1 VOUT t1 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR2 t1 t2 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR3 t2 t3 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR4 t3 t4 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR5 t4 t5 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR6 t5 t6 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR7 t6 t7 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR8 t7 t8 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR9 t8 t9 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR10 t9 t10 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR11 t10 t11 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR12 t11 t12 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR13 t12 FB VSS sky130_fd_pr__res_high_po_0p69 l=86
* bottom half: 12 units, FB to VSS
XR14 FB b1 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR15 b1 b2 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR16 b2 b3 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR17 b3 b4 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR18 b4 b5 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR19 b5 b6 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR20 b6 b7 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR21 b7 b8 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR22 b8 b9 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR23 b9 b10 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR24 b10 b11 VSS sky130_fd_pr__res_high_po_0p69 l=86
XR25 b11 VSS VSS sky130_fd_pr__res_high_po_0p69 l=86
* end dummies (both terminals on VSS)
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=86
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=86
* feed-forward (phase lead) across the top half, ~3.0 pF: drawn as two kit-legal units (the
* generator's largest side is 30 um) of 27.32 um, 2 x (27.32 + 0.15)^2 = 38.85^2 um^2, the same
* capacitance as one 38.7 um unit (the kit model adds 0.15 um to each side)
XCFF1 FB VOUT sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
XCFF2 FB VOUT sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
.ends divider
