* divider: VOUT -> FB = 12/25 of VOUT (1.2 V at 2.5 V), with the feed-forward capacitor CFF
.subckt divider VOUT FB VSS
* top half: 13 units, VOUT to FB. 25 equal res_high_po_0p69 units so the ratio is a unit count;
* l = 86 um: ~41 kohm a unit at tt, ~2.4 uA at 2.5 V; 59 um^2 a unit for the 0.15 % ratio budget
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
* bottom half: 12 units, FB to VSS (bodies on VSS throughout)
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
* end dummies of the interleaved row (both terminals on VSS)
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=86
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=86
* CFF ~3.0 pF across the top half: phase lead, zero 83-122 kHz next to the 48-85 kHz crossover;
* two 27.32 um units (generator's 30 um limit) = one 38.7 um square; bottom plate on VOUT
XCFF1 FB VOUT sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
XCFF2 FB VOUT sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
.ends divider
