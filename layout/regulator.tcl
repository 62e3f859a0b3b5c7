# layout/regulator.tcl: the drawn regulator core (cells/regulator.spice with its divider,
# cells/divider.spice). Every device comes from the kit's Magic generators
# (sky130::<device>_draw with the dict of sky130::<device>_defaults); the wiring is painted
# below. No router, no generator library.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/regulator.tcl
#
# run from the project's root (`make layout`). Writes build/layout/regulator.gds and the
# cells' .mag files there (generated, never committed).
#
# Floorplan (um, origin at the lower left of the device row):
#   - one row of transistors, each generator cell in its own guard ring, ring tops aligned;
#     the input pair (ABBA with a dummy at each end, one nf = 6 device sharing diffusion)
#     and the PMOS mirror (M3 M4 between two dummies, nf = 4) sit at the left, next to the
#     tail, then the pass device MP (40 fingers), the level shift's matched pair MLA and MLF
#     (two of MP's fingers each, MLF in its own n-well on G2) with the hold MH, T's ramp
#     (MTI, MTR) and the hold's two inverters, the enable clamp, the replica, the two slew
#     boosts, the enable level shifter, the start-up slew limit (its sense capacitor, a
#     PMOS in accumulation, first) and start pull-down, and at the right end the power-up
#     re-arm (the VDD-absent detector and its two resets);
#   - above the row, a channel of horizontal metal3 tracks, one a net; every source/drain
#     stripe, gate group and guard ring rises to its net's track in metal2 (via2 at the
#     track);
#   - above the channel the passives: the divider's 25 res_high_po units interleaved top,
#     bottom, top, ... with a dummy unit at each end (one generator array in one guard
#     ring), CFF (two MIM units), VB's filter resistor (one res_high_po snake), CB (six MIM
#     units), CT (one), Rz and Cc (five MIM units); each comes down to its tracks in metal4
#     (via3 at the track).
# Every port and the inner nets that benches probe or set (G, G2, VB, T, NZ, D1, S and the
# others) are labelled on metal in the top cell.

set OUT build/layout
file mkdir $OUT
cd $OUT
# Magic's load reads a cell from disk when a file of its name is there: a .mag left from an
# earlier build would be drawn over, not replaced (a patched layout then kept the old wiring
# too). Start from an empty folder.
foreach old [glob -nocomplain *.mag] { file delete $old }
set TOP regulator

# ---- painting helpers (um) ----------------------------------------------------------------
proc f {x} { format %.3f $x }
# Round to the 5 nm grid.
proc gr {x} { expr {round($x / 0.005) * 0.005} }
proc R {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# li -> metal1 contact (0.17 um cut region) with its metal1 cover
proc mcon {x y} {
    set x [gr $x]; set y [gr $y]
    R mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
# metal1 -> metal2 via. m1 and m2 covers: "v" 0.26 wide x 0.36 tall, "h" 0.36 x 0.26 (the
# 0.085 um enclosure and more on the long sides' ends; 0.094 um^2 against met1.6's 0.083).
proc v1 {x y {m1dir v} {m2dir v}} {
    set x [gr $x]; set y [gr $y]
    R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach {layer dir} [list m1 $m1dir m2 $m2dir] {
        if {$dir eq "v"} {
            R $layer [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        } else {
            R $layer [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        }
    }
}
# metal2 -> metal3 and metal3 -> metal4 vias, drawn by the kit's helpers at a centred box
proc v2 {x y} {
    set x [gr $x]; set y [gr $y]
    box values [f [expr {$x - 0.14}]]um [f [expr {$y - 0.14}]]um [f [expr {$x + 0.14}]]um [f [expr {$y + 0.14}]]um
    sky130::via2_draw
}
proc v3 {x y} {
    set x [gr $x]; set y [gr $y]
    box values [f [expr {$x - 0.165}]]um [f [expr {$y - 0.165}]]um [f [expr {$x + 0.165}]]um [f [expr {$y + 0.165}]]um
    sky130::via3_draw
    R m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
# metal1 up to metal4 at one point (stacked vias)
proc stack14 {x y} {
    v1 $x $y v v
    m3pad $x $y
}
# metal2 up to metal4, with a metal3 landing of 0.5 x 0.5 um (met3.6: 0.24 um^2)
proc m3pad {x y} {
    set x [gr $x]; set y [gr $y]
    v2 $x $y
    v3 $x $y
    R m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# ---- generator cells ---------------------------------------------------------------------
# Draw one kit device into its own cell with the kit's generator, save it, and read back
# from the saved file what the wiring needs: its contact rectangles (viali, mimcapcontact),
# and the centre line of its guard ring (FIXED_BBOX).
proc gencell {name device params} {
    cellname create $name
    load $name
    box values 0 0 0 0
    set p [dict merge [sky130::${device}_defaults] $params]
    sky130::${device}_draw $p
    save $name
    return [readmag $name]
}
proc readmag {name} {
    set fd [open $name.mag r]
    set layer ""
    set geo [dict create]
    while {[gets $fd line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend geo $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set geo ring [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $fd
    return $geo
}
# Place cell NAME with its origin at (x, y) in the top cell.
proc place {name x y} {
    global TOP
    load $TOP
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    getcell $name child 0 0 parent [f $x]um [f $y]um
}

# ---- pins: every terminal rises to its net's track ----------------------------------------
# pins: list of {net x y layer}; layer m2 rises from below the channel, m4 comes down from
# above it.
set pins {}
proc pin {net x y layer} {
    global pins
    lappend pins [list $net [gr $x] [gr $y] $layer]
}

# ---- transistors --------------------------------------------------------------------------
# One generator device of nf fingers of width w (um) and length l. stripes: the nets of its
# nf+1 source/drain stripes from left to right; gates: the nets of its nf fingers; body: the
# net of its guard ring. Each stripe rises to its track from a via near its top; each group
# of neighbouring fingers on one net is joined by a metal1 bar over their top gate contacts
# and rises from its first contact; the ring rises from its top right corner. A device
# whose stripes are too close for a riser beside the gate (jog = 1) takes its two stripes out
# sideways in metal2 first.
set rowx 0.0
set rowtop 0.0
set devices {}
proc mos {name device w l nf stripes gates body {jog 0}} {
    global rowx rowtop devices
    if {[llength $stripes] != $nf + 1 || [llength $gates] != $nf} {
        error "$name: $nf fingers need [expr {$nf + 1}] stripes and $nf gates"
    }
    set geo [gencell $name $device [list w $w l $l nf $nf]]
    lassign [dict get $geo ring] rx1 ry1 rx2 ry2
    # contacts: source/drain stripes span y = 0; gate contacts lie above (top) and below
    set sd {}
    set gc {}
    set gcb {}
    foreach r [dict get $geo viali] {
        lassign $r x1 y1 x2 y2
        if {$y1 < 0 && $y2 > 0} {
            lappend sd $r
        } elseif {$y1 > 0} {
            lappend gc $r
        } else {
            lappend gcb $r
        }
    }
    set sd [lsort -real -index 0 $sd]
    set gc [lsort -real -index 0 $gc]
    if {[llength $sd] != $nf + 1 || [llength $gc] != $nf} {
        error "$name: found [llength $sd] stripes and [llength $gc] gate contacts"
    }
    # place: left of the ring (plus the well and any jog) at the row cursor, ring top at y = 0
    set margin [expr {$jog ? 1.2 : 0.6}]
    set ox [gr [expr {$rowx + $margin - $rx1}]]
    set oy [gr [expr {$rowtop - $ry2}]]
    place $name $ox $oy
    set rowx [expr {$ox + $rx2 + $margin}]
    lappend devices $name
    # source/drain stripes
    set k 0
    foreach r $sd net $stripes {
        lassign $r x1 y1 x2 y2
        set x [expr {$ox + ($x1 + $x2) / 2.0}]
        if {$jog} {
            # via low on the stripe, metal2 out to the side beyond the ring, riser there
            set y [expr {$oy + $y1 + 0.13}]
            v1 $x $y v v
            if {$k == 0} {
                set xo [expr {$ox + $rx1 - 0.7}]
                R m2 $xo [expr {$y - 0.13}] $x [expr {$y + 0.13}]
            } else {
                set xo [expr {$ox + $rx2 + 0.7}]
                R m2 $x [expr {$y - 0.13}] $xo [expr {$y + 0.13}]
            }
            R m2 [expr {$xo - 0.1}] [expr {$y - 0.13}] [expr {$xo + 0.1}] [expr {$y + 0.13}]
            pin $net $xo $y m2
        } else {
            set y [expr {$oy + $y2 - 0.13}]
            v1 $x $y v v
            pin $net $x $y m2
        }
        incr k
    }
    # bottom gate contacts: left as drawn, their metal1 widened to met1.6's area
    foreach r $gcb {
        lassign $r x1 y1 x2 y2
        set x [gr [expr {$ox + ($x1 + $x2) / 2.0}]]
        set y [gr [expr {$oy + ($y1 + $y2) / 2.0}]]
        R m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    # gate groups
    set i 0
    while {$i < $nf} {
        set j $i
        while {$j + 1 < $nf && [lindex $gates [expr {$j + 1}]] eq [lindex $gates $i]} { incr j }
        lassign [lindex $gc $i] ax1 ay1 ax2 ay2
        lassign [lindex $gc $j] bx1 by1 bx2 by2
        # the contacts' metal1 covers reach 0.06 um past the viali ends and 0.03 um past its sides
        R m1 [expr {$ox + $ax1 - 0.06}] [expr {$oy + $ay1 - 0.03}] [expr {$ox + $bx2 + 0.06}] [expr {$oy + $ay2 + 0.03}]
        set x [expr {$ox + ($ax1 + $ax2) / 2.0}]
        set y [expr {$oy + ($ay1 + $ay2) / 2.0}]
        v1 $x $y h v
        pin [lindex $gates $i] $x $y m2
        set i [expr {$j + 1}]
    }
    # guard ring: li ring on the centre line; contact at its top right corner
    set x [expr {$ox + $rx2}]
    set y [expr {$oy + $ry2}]
    mcon $x $y
    v1 $x $y v v
    pin $body $x $y m2
}

# ---- the row of transistors --------------------------------------------------------------
set N sky130_fd_pr__nfet_g5v0d10v5
set P sky130_fd_pr__pfet_g5v0d10v5
proc gap {um} { global rowx; set rowx [expr {$rowx + $um}] }
proc alt {n a b} { set l {}; for {set i 0} {$i <= $n} {incr i} { lappend l [expr {$i % 2 ? $b : $a}] }; return $l }
proc rep {n x} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $x }; return $l }

# Input pair, common centroid: dummy, M1, M2, M2, M1, dummy, 10/1 each, shared diffusion;
# the dummies' stripes both on D1 (shorted), gates on VSS.
mos xpair $N 10 1 6 {D1 D1 S G S D1 D1} {VSS FB VREF VREF FB VSS} VSS
gap 2.0
mos xm5 $N 11.5 2 1 {S VSS} {NBIAS} VSS
gap 3.0
# Mirror: dummy, M3 (diode, D1), M4 (G), dummy, 2/10 each, sharing the VRES source stripe.
mos xmirror $P 2 10 4 {D1 D1 VRES G G} {VRES D1 D1 VRES} VRES
gap 3.0
# Pass device: 40 fingers of 25/0.5, drains VOUT, sources VRES, gates G2.
mos xmp $P 25 0.5 40 [alt 40 VOUT VRES] [rep 40 G2] VRES
gap 3.0
# Level shift: MLA and MLF side by side, one orientation (drain between two sources), each two
# fingers of 25/0.5 like MP's; MLF's ring and well are G2's, apart from the VRES wells.
mos xmla $P 25 0.5 2 {VRES G2 VRES} {VB VB} VRES
gap 3.0
mos xmlf $P 25 0.5 2 {G2 VSS G2} {G G} G2
gap 3.0
# hold MH (well on G2), T's ramp MTI from PB, its reset MTR, and the two inverters T -> HB -> H
# on VRES that drive MH's gate
mos xmh $P 1 0.5 1 {VB G2} {H} G2
gap 3.0
mos xmti $P 1 8 1 {T VRES} {PB} VRES
gap 3.0
mos xmtr $N 1 0.5 1 {T VSS} {ENI} VSS
gap 3.0
mos xmhp1 $P 1 4 1 {HB VRES} {T} VRES
gap 3.0
mos xmhn1 $N 1 4 1 {HB VSS} {T} VSS
gap 3.0
mos xmhp2 $P 1 4 1 {H VRES} {HB} VRES
gap 3.0
mos xmhn2 $N 1 4 1 {H VSS} {HB} VSS
gap 3.0
mos xmen $P 4 0.5 1 {G VRES} {ENH} VRES
gap 3.0
mos xmrep $P 1.25 0.5 1 {RP RS} {G2} VRES
gap 3.0
mos xmpl $P 16 2 4 {RS VRES RS VRES RS} [rep 4 PB] VRES
gap 3.0
mos xmppb $P 2 2 1 {PB VRES} {PB} VRES
gap 3.0
mos xmnpb $N 2 2 1 {PB VSS} {NBIAS} VSS
gap 2.0
mos xmnrd $N 12 2 1 {RP VSS} {RP} VSS
gap 2.0
mos xmnry $N 2 2 1 {Y VSS} {RP} VSS
gap 2.0
# down boost
mos xmta $N 4 2 1 {SA VSS} {NBIAS} VSS
gap 2.0
mos xma $N 2 1 1 {DA SA} {VREF} VSS
gap 2.0
mos xmb $N 8 1 4 {VDD SA VDD SA VDD} [rep 4 FB] VSS
gap 2.0
mos xmny $N 2 2 1 {Y VSS} {NBIAS} VSS
gap 2.0
mos xmdn $N 4 0.5 1 {G NL} {Y} VSS
gap 2.0
mos xmldn $N 16 2 8 [alt 8 NL VSS] [rep 8 NBIAS] VSS
gap 3.0
mos xmpa $P 8 2 1 {DA VDD} {DA} VDD
gap 3.0
mos xmpo $P 8 2 1 {Y VDD} {DA} VDD
gap 3.0
mos xmpc $P 8 2 1 {DC VDD} {DC} VDD
gap 3.0
mos xmpz $P 8 2 1 {Z VDD} {DC} VDD
gap 3.0
# up boost
mos xmtc $N 4 2 1 {SC VSS} {NBIAS} VSS
gap 2.0
mos xmc $N 2 1 1 {DC SC} {FB} VSS
gap 2.0
mos xmd $N 8 1 4 {VDD SC VDD SC VDD} [rep 4 VREF] VSS
gap 2.0
mos xmnz $N 2 2 1 {Z VSS} {NBIAS} VSS
gap 2.0
mos xmzi $N 4 0.5 1 {NU NL2} {Z} VSS
gap 2.0
mos xmlup $N 16 2 12 [alt 12 NL2 VSS] [rep 12 RP] VSS
gap 3.0
mos xmpw $P 20 1 1 {NU VRES} {NU} VRES
gap 3.0
mos xmpup $P 20 1 1 {G VRES} {NU} VRES
gap 3.0
# enable: level shifter and the 1.8 V inverter
mos xmp1 $P 1 1 1 {X1 VRES} {ENH} VRES
gap 3.0
mos xmp2 $P 1 1 1 {ENH VRES} {X1} VRES
gap 3.0
mos xmn1 $N 4 0.5 1 {X1 VSS} {EN} VSS
gap 2.0
mos xmn2 $N 4 0.5 1 {ENH VSS} {ENI} VSS
gap 4.0
mos xmip sky130_fd_pr__pfet_01v8 1 0.15 1 {ENI VDD} {EN} VDD 1
gap 3.0
mos xmin sky130_fd_pr__nfet_01v8 0.5 0.15 1 {ENI VSS} {EN} VSS 1
# start-up: output slew limit and start pull-down (cells/regulator.spice, its own section)
gap 3.0
# sense capacitor: a PMOS in accumulation, gate on VOUT, both stripes and the well on SR
mos xmcs $P 25 13.6 2 {SR SR SR} [rep 2 VOUT] SR
gap 3.0
mos xmsr $N 1 0.5 1 {SR VSS} {ENI} VSS
gap 2.0
mos xmsd sky130_fd_pr__nfet_01v8_lvt 2 1 1 {SR VSS} {SR} VSS
gap 2.0
mos xmx sky130_fd_pr__nfet_01v8_lvt 4 1 1 {PD VSS} {SR} VSS
gap 3.0
mos xmpd $P 4 2 1 {PD VDD} {PD} VDD
gap 3.0
mos xmpo2 $P 8 2 1 {KN VDD} {PD} VDD
gap 3.0
mos xmns $N 16 2 1 {KN VSS} {NBIAS} VSS
gap 2.0
mos xmkn $N 1 1 1 {KN VSS} {KN} VSS
gap 2.0
mos xmkm $N 10 1 4 [alt 4 NU VSS] [rep 4 KN] VSS
gap 2.0
mos xmys $N 10 1 2 {Y VSS Y} {KN KN} VSS
gap 3.0
mos xmpo3 $P 8 2 1 {DN VDD} {DA} VDD
gap 3.0
mos xmnt $N 1 4 1 {DN VSS} {NBIAS} VSS
gap 2.0
mos xmnd $N 1 1 1 {DN VSS} {DN} VSS
gap 2.0
mos xmng $N 10 1 2 {G VSS G} {DN DN} VSS
# power-up re-arm: the VDD-absent detector (MPR, MNR) and its resets of T and SR
gap 3.0
mos xmpr $P 0.5 20 1 {RST VRES} {VDD} VRES
gap 3.0
mos xmnr $N 1 1 1 {RST VSS} {VDD} VSS
gap 2.0
mos xmtp $N 1 0.5 1 {T VSS} {RST} VSS
gap 2.0
mos xmsp $N 1 0.5 1 {SR VSS} {RST} VSS
set rowend $rowx

# ---- the channel -------------------------------------------------------------------------
# One metal3 track a net, 0.4 um wide (1.0 um for the supplies and the rail), above the row.
set tracks {VSS VDD VRES VOUT G G2 D1 S FB FBD VREF NBIAS EN ENI ENH X1 SA DA Y NL SC DC Z NU NL2 RP RS PB VB T H HB SR PD KN DN RST}
set wide {VSS VDD VRES VOUT}
set ychan [expr {$rowtop + 2.0}]
set y $ychan
foreach net $tracks {
    set w [expr {[lsearch $wide $net] >= 0 ? 1.0 : 0.4}]
    set trackw($net) $w
    set tracky($net) [gr [expr {$y + $w / 2.0}]]
    set y [expr {$y + $w + 0.6}]
}
set chantop [expr {$y + 2.0}]

# ---- passives above the channel ----------------------------------------------------------
set pbase [expr {$chantop + 2.0}]
set px 2.0

# Divider: 27 res_high_po_0p69 units of l = 86 um in one ring, at positions 0..26:
# dummy, T1, B12, T2, B11, ... , T12, B1, T13, dummy (13 top units VOUT -> FBD at odd
# positions, 12 bottom units FBD -> VSS at even positions, the bottom chain numbered back
# from FBD so that both chains meet FBD at the right end). FBD is at the bottom end, next to
# the channel; VOUT at the top of T1; VSS at the bottom of B12 and on the dummies.
set geo [gencell xdiv sky130_fd_pr__res_high_po_0p69 {l 86 nx 27}]
lassign [dict get $geo ring] rx1 ry1 rx2 ry2
set ox [gr [expr {$px - $rx1 + 0.5}]]
set oy [gr [expr {$pbase - $ry1 + 1.0}]]
place xdiv $ox $oy
set top {}
set bot {}
foreach r [dict get $geo viali] {
    lassign $r x1 y1 x2 y2
    set c [list [expr {$ox + ($x1 + $x2) / 2.0}] [expr {$oy + ($y1 + $y2) / 2.0}]]
    if {$y1 > 0} { lappend top $c } else { lappend bot $c }
}
set top [lsort -real -index 0 $top]
set bot [lsort -real -index 0 $bot]
if {[llength $top] != 27 || [llength $bot] != 27} { error "divider: [llength $top] top and [llength $bot] bottom contacts" }
# metal2 jumpers between pads of units i and j at one end, on track offset dy from the pad centre
proc jumper {pads i j dy} {
    lassign [lindex $pads $i] xi yc
    lassign [lindex $pads $j] xj yc
    set y [expr {$yc + $dy}]
    v1 $xi $y v v
    v1 $xj $y v v
    R m2 [expr {min($xi, $xj) - 0.13}] [expr {$y - 0.13}] [expr {max($xi, $xj) + 0.13}] [expr {$y + 0.13}]
}
# bottom end: T chain (1,3) (5,7) ... (21,23) and FBD (24,25) on +0.5; B chain (22,20) ... (6,4) on -0.5
foreach {i j} {1 3 5 7 9 11 13 15 17 19 21 23 24 25} { jumper $bot $i $j 0.5 }
foreach {i j} {22 20 18 16 14 12 10 8 6 4} { jumper $bot $i $j -0.5 }
# top end: T chain (3,5) ... (23,25) on -0.5; B chain (24,22) ... (4,2) on +0.5
foreach {i j} {3 5 7 9 11 13 15 17 19 21 23 25} { jumper $top $i $j -0.5 }
foreach {i j} {24 22 20 18 16 14 12 10 8 6 4 2} { jumper $top $i $j 0.5 }
# VSS: the bottom of B12 (position 2) and both ends of the dummies (0, 26) strapped in
# metal1 to the ring (li) and contacted there
set ringb [expr {$oy + $ry1}]
set ringt [expr {$oy + $ry2}]
foreach {pads i ring} [list $bot 2 $ringb $bot 0 $ringb $bot 26 $ringb $top 0 $ringt $top 26 $ringt] {
    lassign [lindex $pads $i] x yc
    R m1 [expr {$x - 0.15}] [expr {min($yc, $ring)}] [expr {$x + 0.15}] [expr {max($yc, $ring)}]
    mcon $x $ring
}
# VSS down to the channel from the ring's lower left corner
set x [expr {$ox + $rx1}]
mcon $x $ringb
stack14 $x $ringb
pin VSS $x $ringb m4
# FBD: up to metal4 at the end of the (24, 25) jumper
lassign [lindex $bot 25] x yc
m3pad $x [expr {$yc + 0.5}]
pin FBD $x [expr {$yc + 0.5}] m4
# VOUT: top of T1 up to metal4, down over the array to the channel
lassign [lindex $top 1] x yc
stack14 $x $yc
pin VOUT $x $yc m4
set px [expr {$ox + $rx2 + 4.0}]

# MIM arrays: every bottom plate (metal3) joined into one sheet; a metal4 strip from each
# unit's top plate down to a metal4 bar under the array; the sheet leaves by a metal3 tab on
# the right, down to the channel in metal4.
proc mimarray {name w nx ny x0 ybar topnet botnet} {
    set geo [gencell $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $w nx $nx ny $ny]]
    set m3 [dict get $geo metal3]
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    foreach r $m3 {
        lassign $r a b c d
        set bx1 [expr {min($bx1, $a)}]; set by1 [expr {min($by1, $b)}]
        set bx2 [expr {max($bx2, $c)}]; set by2 [expr {max($by2, $d)}]
    }
    set ox [gr [expr {$x0 - $bx1}]]
    set oy [gr [expr {$ybar + 2.5 - $by1}]]
    place $name $ox $oy
    R m3 [expr {$ox + $bx1}] [expr {$oy + $by1}] [expr {$ox + $bx2}] [expr {$oy + $by2}]
    set xs {}
    foreach r [dict get $geo mimcapcontact] {
        lassign $r a b c d
        set x [expr {$ox + ($a + $c) / 2.0}]
        R m4 [expr {$x - 0.5}] [expr {$ybar - 0.4}] [expr {$x + 0.5}] [expr {$oy + ($b + $d) / 2.0}]
        lappend xs $x
    }
    set xs [lsort -real $xs]
    R m4 [expr {[lindex $xs 0] - 0.5}] [expr {$ybar - 0.4}] [expr {[lindex $xs end] + 0.5}] [expr {$ybar + 0.4}]
    # bottom plate: metal3 tab on the right at the sheet's lowest metre, via3 there
    set tx [expr {$ox + $bx2 + 2.0}]
    set ty [expr {$oy + $by1 + 0.5}]
    R m3 [expr {$ox + $bx2 - 1.0}] [expr {$ty - 0.5}] [expr {$tx + 0.5}] [expr {$ty + 0.5}]
    v3 $tx $ty
    pin $botnet $tx $ty m4
    return [list [lindex $xs 0] [lindex $xs end] [expr {$ox + $bx2}] [expr {$oy + $by2}]]
}
# CFF: 2 units of 27.32 um (2 x 2 fF/um^2 x (27.32 + 0.15)^2 = 3.02 pF, as one 38.7 um unit)
set ybar [expr {$pbase + 1.0}]
lassign [mimarray xcff 27.32 2 1 $px $ybar FBD VOUT] cx1 cx2 cright ctop
pin FBD $cx1 $ybar m4
set px [expr {$cright + 6.0}]

# VB's filter: the schematic's eight 400 um res_high_po_0p35 units in series as one generator
# snake of 40 fingers of 80 um (l = 3200 um; LVS merges the series units). Both ends lie at
# the bottom: G2 at the left, VB at the right, each up to metal4 from its poly contact; the
# ring (VSS) goes down from the middle of its bottom side.
set geo [gencell xrlp sky130_fd_pr__res_high_po_0p35 {l 80 nx 40 snake 1}]
lassign [dict get $geo ring] rx1 ry1 rx2 ry2
set ox [gr [expr {$px - $rx1}]]
set oy [gr [expr {$pbase - $ry1 + 1.0}]]
place xrlp $ox $oy
set ends [lsort -real -index 0 [dict get $geo xpolycontact]]
if {[llength $ends] != 2} { error "VB filter: [llength $ends] end contacts" }
foreach r $ends net {G2 VB} {
    lassign $r x1 y1 x2 y2
    set x [expr {$ox + ($x1 + $x2) / 2.0}]
    set y [expr {$oy + ($y1 + $y2) / 2.0}]
    mcon $x $y
    stack14 $x $y
    pin $net $x $y m4
}
set x [expr {$ox + ($rx1 + $rx2) / 2.0}]
set y [expr {$oy + $ry1}]
mcon $x $y
stack14 $x $y
pin VSS $x $y m4
set px [expr {$ox + $rx2 + 4.0}]

# CB: 6 units of 29.7 um, two columns of three (6 x 2 fF/um^2 x (29.7 + 0.15)^2 = 10.69 pF);
# top plates VB, bottom plates VSS
lassign [mimarray xcb 29.7 2 3 $px $ybar VB VSS] cx1 cx2 cright ctop
pin VB $cx1 $ybar m4
set px [expr {$cright + 6.0}]

# CT: one 16 um unit (2 fF/um^2 x (16 + 0.15)^2 = 0.52 pF); top plate T, bottom plate VSS
lassign [mimarray xct 16 1 1 $px $ybar T VSS] cx1 cx2 cright ctop
pin T $cx1 $ybar m4
set px [expr {$cright + 6.0}]

# Rz: res_high_po_1p41, l = 3.13 um; its top contact (NZ) joins Cc's top-plate bar in
# metal4, its bottom contact (G) goes down to the channel.
set geo [gencell xrz sky130_fd_pr__res_high_po_1p41 {l 3.13}]
lassign [dict get $geo ring] rx1 ry1 rx2 ry2
set ybarc [expr {$pbase + 8.0}]
set rzt {}
set rzb {}
foreach r [dict get $geo viali] {
    lassign $r x1 y1 x2 y2
    if {$y1 > 0} { set rzt [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] } else { set rzb [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] }
}
set ox [gr [expr {$px - $rx1}]]
set oy [gr [expr {$ybarc - [lindex $rzt 1]}]]
place xrz $ox $oy
set rznz [list [expr {$ox + [lindex $rzt 0]}] [expr {$oy + [lindex $rzt 1]}]]
set rzg [list [expr {$ox + [lindex $rzb 0]}] [expr {$oy + [lindex $rzb 1]}]]
# the ring (VSS) down to the channel from its lower right corner
set x [expr {$ox + $rx2}]
set y [expr {$oy + $ry1}]
mcon $x $y
stack14 $x $y
pin VSS $x $y m4
stack14 {*}$rzg
pin G {*}$rzg m4
stack14 {*}$rznz
set px [expr {$ox + $rx2 + 5.0}]

# Cc: 5 units of 29.7 um in one row (5 x 2 fF/um^2 x (29.7 + 0.15)^2 = 8.91 pF)
lassign [mimarray xcc 29.7 5 1 $px $ybarc NZ VOUT] ccx1 ccx2 ccright cctop
# NZ: Rz's top contact to the bar in metal4
R m4 [expr {[lindex $rznz 0] - 0.4}] [expr {$ybarc - 0.4}] [expr {$ccx1}] [expr {$ybarc + 0.4}]
load $TOP
box values [f [expr {$ccx1 - 0.4}]]um [f [expr {$ybarc - 0.4}]]um [f [expr {$ccx1 + 0.4}]]um [f [expr {$ybarc + 0.4}]]um
label NZ c m4

# ---- risers and tracks -------------------------------------------------------------------
load $TOP
foreach p $pins {
    lassign $p net x y layer
    if {![info exists tracky($net)]} { error "no track for net $net" }
    set yt $tracky($net)
    if {$layer eq "m2"} {
        R m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
        v2 $x $yt
    } else {
        R m4 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] $y
        v3 $x $yt
    }
    lappend xs($net) $x
}
foreach net $tracks {
    if {![info exists xs($net)]} { error "net $net has no pin" }
    set l [lsort -real $xs($net)]
    set x1 [expr {[lindex $l 0] - 0.6}]
    set x2 [expr {[lindex $l end] + 0.6}]
    set hw [expr {$trackw($net) / 2.0}]
    R m3 $x1 [expr {$tracky($net) - $hw}] $x2 [expr {$tracky($net) + $hw}]
    box values [f $x1]um [f [expr {$tracky($net) - $hw}]]um [f [expr {$x1 + 0.4}]]um [f [expr {$tracky($net) + $hw}]]um
    label $net c m3
}

# ---- ports --------------------------------------------------------------------------------
# The schematic's ports, in its order (VRES VOUT VREF NBIAS EN VDD VSS FBD FB).
set i 1
foreach net {VRES VOUT VREF NBIAS EN VDD VSS FBD FB} {
    select clear
    set x1 [expr {[lindex [lsort -real $xs($net)] 0] - 0.6}]
    set hw [expr {$trackw($net) / 2.0}]
    box values [f $x1]um [f [expr {$tracky($net) - $hw}]]um [f [expr {$x1 + 0.4}]]um [f [expr {$tracky($net) + $hw}]]um
    port make $i
    incr i
}

select top cell
feedback save feedback.txt
puts "regulator: [box width] x [box height] (internal units), [llength $devices] transistor cells, [llength $pins] pins"
save $TOP
gds write $TOP
quit -noprompt
