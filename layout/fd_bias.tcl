# HELPERS
# Coordinates are in microns, with the centre of the PMOS mirror at x = 0.
source [file join [file dirname [info script]] draw.tcl]

# Offsets inside a generated device with topc 0 and botc 0, from its lower left corner.
set pmos_cell {pitch 2.38 strip 0.46 half 0.15 finger 0.65 poly_bottom 0.13 poly_top 4.49 m1_bottom 0.38 m1_top 4.24}
set nmos_cell {pitch 0.88 strip 0.15 half 0.15 finger 0.34 poly_bottom 0 poly_top 2.36 m1_bottom 0.25 m1_top 2.11}
set short_cell {pitch 0.51 strip 0.15 half 0.13 finger 0.34 poly_bottom 0 poly_top 2.36 m1_bottom 0.25 m1_top 2.11}

# One row of fingers from a string of strip nets, first strip centred at x0, '|' between diffusions.
# roles maps each net letter to rail (M1 down to the tap rail), gate (M1 up to the gate strap),
# a track height (via2 to an M3 track across the row) or - (left to the caller). A finger between
# two rail strips is a dummy, and its gate is contacted below on the rail. Every other gate is
# contacted on the strap above. Returns the x span of each track.
proc finger_row {prefix generator cell w l x0 y0 strips roles} {
    dict with cell {}
    set rail_top [expr {$y0 + $poly_bottom - 0.75}]
    set gate_y [expr {$y0 + $poly_top + 0.22}]
    set position 0
    set count 0
    set fingers {}
    set spans {}
    foreach part [split $strips |] {
        set left [expr {$x0 + $pitch * $position - $strip}]
        device $prefix$count $generator $left $y0 w $w l $l nf [expr {[string length $part] - 1}] \
            guard 0 topc 0 botc 0
        incr count
        set index 0
        foreach net [split $part ""] {
            set x [expr {$x0 + $pitch * ($position + $index)}]
            set role [dict get $roles $net]
            if {$role eq "rail"} {
                rect m1 [expr {$x - $half}] $rail_top [expr {$x + $half}] [expr {$y0 + $m1_bottom + 0.1}]
            } elseif {$role eq "-"} {
            } elseif {$role eq "gate"} {
                rect m1 [expr {$x - $half}] [expr {$y0 + $m1_top - 0.1}] [expr {$x + $half}] $gate_y
            } else {
                via via2 $x [expr {$y0 + $role}] 0.2 0.4
                dict lappend spans $net $x
            }
            if {$index > 0} {
                set xf [expr {$left + $finger + $pitch * ($index - 1) + $l / 2.0}]
                if {[dict get $roles $previous] eq "rail" && $role eq "rail"} {
                    rect poly [expr {$xf - max($l, 0.5) / 2}] [expr {$y0 + $poly_bottom - 0.4}] \
                        [expr {$xf + max($l, 0.5) / 2}] [expr {$y0 + $poly_bottom + 0.05}]
                    via pc $xf [expr {$y0 + $poly_bottom - 0.22}]
                    rect m1 [expr {$xf - $pitch / 2 - $half}] $rail_top [expr {$xf + $pitch / 2 + $half}] \
                        [expr {$y0 + $poly_bottom - 0.07}]
                    lappend fingers dummy
                } else {
                    lappend fingers $xf
                }
            }
            set previous $net
            incr index
        }
        incr position [string length $part]
        lappend fingers gap
    }

    # gate bars, broken at every dummy, and one strap over all of them
    set run {}
    foreach xf [concat $fingers dummy] {
        if {$xf eq "gap"} {
            continue
        }
        if {$xf ne "dummy"} {
            lappend run $xf
            via pc $xf $gate_y
            continue
        }
        if {[llength $run] > 0} {
            rect poly [expr {[lindex $run 0] - $l / 2.0}] [expr {$y0 + $poly_top - 0.05}] \
                [expr {[lindex $run end] + $l / 2.0}] [expr {$y0 + $poly_top + 0.4}]
            set run {}
        }
    }
    set active [lsearch -all -inline -not -regexp $fingers {[a-z]}]
    rect m1 [expr {[tcl::mathfunc::min {*}$active] - 0.15}] [expr {$gate_y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$active] + 0.15}] [expr {$gate_y + 0.15}]
    set extents {}
    dict for {net xs} $spans {
        dict set extents $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return $extents
}

# M3 track of a row from its vias out to x, 0.4 um tall.
proc track {span y x} {
    lassign $span left right
    rect m3 [expr {min($left - 0.2, $x)}] [expr {$y - 0.2}] [expr {max($right + 0.2, $x)}] [expr {$y + 0.2}]
}

drc off
load fd_bias
set nmos sg13g2::sg13_lv_nmos
set pmos sg13g2::sg13_lv_pmos

# PMOS MIRROR
# XMPREF (R), XMPLO (L), XMPRF (F), XMPTR (T), XMPBUF (B) and XMPBUFQ (Q): 153 unit fingers of
# 4 um / 2 um in three rows, with a dummy on VDD at each end of every row. In the strings each letter
# is a strip, v a VDD source and any other the drain of the fingers on either side of it.
# The outer rows are equal and mirror-symmetric, LO and RF only. The middle row sits half a pitch
# over and is broken into four diffusions, so that each odd device (R, L, T, B, Q) ends one of them
# with a single finger, and it holds one more dummy. T is symmetric about the centre and B and Q are
# mirror images of each other. The centroid of every device is the centre of the array, exactly.
set pitch 2.38
set outer_row vvLvFvLvFvLvLvFvLvFvLvLvFvLvLvFvLvLvFvLvFvLvLvFvLvFvLvv
set middle_row vvFvLvFvLvFvLvR|BvQvRvTvBvLv|TvvLvQvTvLvBvQ|LvRvFvLvFvLvFvv
set mirror_roles {v rail R gate L 0.9 F 1.6 T 2.3 B 3.0 Q 3.7}
set row_y {80.0 86.2 92.4}
set ring_x 67.3
foreach y $row_y prefix {XPA XPB XPC} strips [list $outer_row $middle_row $outer_row] \
        x0 [list [expr {-27 * $pitch}] [expr {-27.5 * $pitch}] [expr {-27 * $pitch}]] {
    set spans [finger_row $prefix $pmos $pmos_cell 4 2 $x0 $y $strips $mirror_roles]
    track [dict get $spans L] [expr {$y + 0.9}] -70.0
    track [dict get $spans F] [expr {$y + 1.6}] 70.0
    if {[dict exists $spans T]} {
        track [dict get $spans T] [expr {$y + 2.3}] 71.0
        track [dict get $spans B] [expr {$y + 3.0}] -71.0
        track [dict get $spans Q] [expr {$y + 3.7}] 71.0
    }
    rect m1 -66.9 [expr {$y + 4.56}] 66.9 [expr {$y + 4.86}]
    via via1 -66.6 [expr {$y + 4.71}]
    set rail_y [expr {$y - 0.77}]
    rect nsd [expr {-$ring_x}] [expr {$rail_y - 0.25}] $ring_x [expr {$rail_y + 0.25}]
    rect nsc [expr {-$ring_x}] [expr {$rail_y - 0.15}] $ring_x [expr {$rail_y + 0.15}]
}
set mirror_top [expr {[lindex $row_y end] + 5.3}]
ring nsc [expr {-$ring_x}] [expr {[lindex $row_y 0] - 0.62}] $ring_x $mirror_top
rect nwell [expr {-$ring_x - 0.8}] [expr {[lindex $row_y 0] - 1.7}] [expr {$ring_x + 0.8}] [expr {$mirror_top + 0.8}]
rect m2 -66.75 [expr {[lindex $row_y 0] + 4.56}] -66.45 [expr {[lindex $row_y end] + 4.86}]
tag pgate m2 -66.6 [expr {[lindex $row_y 1] + 2.0}]

# REFERENCE
# XMREF (R) and XMNP (N) end two diffusions that share XMLOSINK's twelve fingers (L), three pairs
# on each side of them, with a dummy (X) at each outer end: X L L L L L L R | N L L L L L L X.
set wide_cell [dict replace $nmos_cell poly_top 4.36 m1_top 4.11]
set ref_y 60.0
set spans [finger_row XRF $nmos $nmos_cell 2 0.5 -52.0 $ref_y ssLsLsLsR|NsLsLsLss {s rail R gate L 0.6 N 1.7}]
track [dict get $spans L] [expr {$ref_y + 0.6}] -37.8
rect psd -53.3 [expr {$ref_y - 1.15}] -22.0 [expr {$ref_y - 0.65}]
rect psc -53.2 [expr {$ref_y - 1.05}] -22.1 [expr {$ref_y - 0.75}]
rect m1 -53.4 38.4 -53.1 [expr {$ref_y - 0.75}]

# cascodes: XMCASD (I diode on VSINK) and XMCAS (P on ncas)
finger_row XCD $nmos $wide_cell 4 0.5 -33.0 $ref_y VIVIV {V 1.0 I gate}
finger_row XCS $nmos $nmos_cell 2 0.5 -27.5 $ref_y nPnPn {n 1.7 P 1.0}
rect m3 -44.28 [expr {$ref_y + 1.5}] -23.78 [expr {$ref_y + 1.9}]
rect m3 -35.8 [expr {$ref_y + 0.8}] -29.28 [expr {$ref_y + 1.2}]
rect m3 -26.82 [expr {$ref_y + 0.8}] -22.4 [expr {$ref_y + 1.2}]

# VSINK strap to the XMCASD sources
rect m1 -38.3 [expr {$ref_y + 2.43}] -35.45 [expr {$ref_y + 2.73}]
via via1 -35.6 [expr {$ref_y + 2.58}]
rect m2 -35.75 [expr {$ref_y + 0.85}] -35.45 [expr {$ref_y + 2.73}]
via via2 -35.6 [expr {$ref_y + 1.0}]
tag VSINK m1 -44.0 [expr {$ref_y + 2.58}]

# IBIAS strap across both cascodes
rect m1 -29.8 [expr {$ref_y + 4.43}] -28.65 [expr {$ref_y + 4.73}]
rect m1 -28.95 [expr {$ref_y + 2.43}] -28.65 [expr {$ref_y + 4.73}]
rect m1 -28.95 [expr {$ref_y + 2.43}] -27.1 [expr {$ref_y + 2.73}]
tag IBIAS m1 -31.0 [expr {$ref_y + 4.58}]

# pgate from XMCAS up and across to the mirror
set pgate_y 76.5
via via3 -22.6 [expr {$ref_y + 1.0}]
rect m4 -22.75 [expr {$ref_y + 0.85}] -22.45 [expr {$pgate_y + 0.15}]
rect m2 -66.75 [expr {$pgate_y - 0.15}] -66.45 [expr {[lindex $row_y 0] + 4.86}]
set xs [stack 2 4 -66.6 $pgate_y 0.5]
rect m4 $xs [expr {$pgate_y - 0.15}] -22.45 [expr {$pgate_y + 0.15}]

# LO GATE BIAS
# XRLOA to XRLOC between dummy strips, X A B C X, 1.4 um apart, with XMLOREP right above them.
set lo_x -66.5
set lo_y 50.0
set lo_top [expr {$lo_y + 16.97}]
set lo_bottom [expr {$lo_y + 0.19}]
for {set column 0} {$column < 5} {incr column} {
    set x [expr {$lo_x + 1.4 * $column}]
    device XLO$column sg13g2::rppd $x $lo_y w 1 l 16.3 bar 0 guard 0
    if {$column == 0 || $column == 4} {
        rect m1 [expr {$x + 0.02}] [expr {$lo_y + 0.045}] [expr {$x + 0.98}] 68.75
    } else {
        via via2 [expr {$x + 0.5}] $lo_top
        via via2 [expr {$x + 0.5}] $lo_bottom
    }
}
set rep_y 69.5
finger_row XLR $nmos $short_cell 2 0.13 -64.0 $rep_y sGsG {s rail G gate}
rect psd -66.9 [expr {$rep_y - 1.15}] -59.9 [expr {$rep_y - 0.65}]
rect psc -66.8 [expr {$rep_y - 1.05}] -60.0 [expr {$rep_y - 0.75}]
rect m1 -72.4 [expr {$rep_y - 1.05}] -66.8 [expr {$rep_y - 0.75}]

# vgslo from the replica strap and unit tops to the LO riser
rect m1 -62.7 [expr {$rep_y + 2.43}] -61.35 [expr {$rep_y + 2.73}]
via via1 -61.5 [expr {$rep_y + 2.58}]
rect m2 -61.65 [expr {$lo_top - 0.15}] -61.35 [expr {$rep_y + 2.73}]
rect m3 -70.0 [expr {$lo_top - 0.15}] -61.35 [expr {$lo_top + 0.15}]
via via3 -69.8 $lo_top
rect m4 -69.95 [expr {$lo_top - 0.15}] -69.65 [expr {[lindex $row_y end] + 1.1}]
foreach y $row_y {
    via via3 -69.8 [expr {$y + 0.9}]
}
tag vgslo m3 -68.0 $lo_top

# vblorep from the unit bottoms to the sink drains and the VBLO filter
rect m3 [expr {$lo_x + 1.2}] [expr {$lo_bottom - 0.15}] 0.15 [expr {$lo_bottom + 0.15}]
via via3 -38.0 [expr {$ref_y + 0.6}]
via via3 -38.0 $lo_bottom
rect m4 -38.15 $lo_bottom -37.85 [expr {$ref_y + 0.6}]
tag vblorep m3 -30.0 $lo_bottom

# RF GATE BIAS
# XRRFA to XRRFD between dummy strips, X A B C D X, 1.4 um apart, with XMRFREP right above them.
set rf_x 44.0
set rf_y 42.0
set rf_top [expr {$rf_y + 30.67}]
for {set column 0} {$column < 6} {incr column} {
    set x [expr {$rf_x + 1.4 * $column}]
    device XRR$column sg13g2::rppd $x $rf_y w 1 l 30 bar 0 guard 0
    if {$column == 0 || $column == 5} {
        rect m1 [expr {$x + 0.02}] 38.4 [expr {$x + 0.98}] [expr {$rf_y + 30.815}]
    } else {
        rect m1 [expr {$x + 0.02}] 38.4 [expr {$x + 0.98}] [expr {$rf_y + 0.335}]
        via via2 [expr {$x + 0.5}] $rf_top
    }
}
set rep_y 74.2
finger_row XRP $nmos $short_cell 2 0.13 46.9 $rep_y cFcFc {c 0.6 F gate}
rect m3 [expr {$rf_x + 1.2}] [expr {$rf_top - 0.15}] [expr {$rf_x + 6.3}] [expr {$rf_top + 0.15}]
rect m3 46.7 [expr {$rf_top - 0.15}] 49.14 [expr {$rep_y + 0.8}]
rect m1 51.02 [expr {$rf_y + 30.5}] 51.98 [expr {$rep_y + 1.6}]
rect psd 51.1 [expr {$rep_y - 0.1}] 51.9 [expr {$rep_y + 1.7}]
rect psc 51.2 [expr {$rep_y}] 51.8 [expr {$rep_y + 1.6}]
tag vcommon m3 45.5 $rf_top

# vbrnrep from the replica strap to the RF riser and the VBRN filter
set brn_y [expr {$rep_y + 2.58}]
rect m1 48.7 [expr {$brn_y - 0.15}] 49.75 [expr {$brn_y + 0.15}]
stack 1 3 49.6 $brn_y 0.5
rect m3 39.35 [expr {$brn_y - 0.15}] 70.0 [expr {$brn_y + 0.15}]
via via3 69.8 $brn_y
rect m4 69.65 [expr {$brn_y - 0.15}] 69.95 [expr {[lindex $row_y end] + 1.8}]
foreach y $row_y {
    via via3 69.8 [expr {$y + 1.6}]
}
tag vbrnrep m3 60.0 $brn_y

# OUTPUT FILTERS
# Each filter resistor stands over its own MIM, bottom end to the top plate on TopMetal1.
# The generator stops a cap_cmim at 30 um a side, so its limit is raised to the schematic's 36.5 um.
set caps {XCFBUF -58.0 XCFLO -18.85 XCFRF 20.3}
foreach {name x} $caps {
    device $name sg13g2::cap_cmim $x 0 w 36.5 l 36.5 wmax 36.5 lmax 36.5
}
set filter_y 39.5
device XRFBUF sg13g2::rhigh -45.5 $filter_y w 1 l 14 bar 0 guard 0
device XRFLO sg13g2::rppd -0.5 $filter_y w 1 l 1.7 bar 0 guard 0
device XRFRF sg13g2::rppd 39.5 $filter_y w 1 l 3.6 bar 0 guard 0
foreach {x net} {-45.0 VBUF 0.0 VBLO 40.0 VBRN} {
    set xt [stack 2 6 $x [expr {$filter_y + 0.19}] 0.5]
    rect m6 [expr {$xt - 0.82}] 30.0 [expr {$xt + 0.82}] [expr {$filter_y + 1.01}]
    tag $net m6 $xt 32.0
}

# filter inputs
rect m3 -0.15 [expr {$filter_y + 2.22}] 0.15 [expr {$lo_bottom + 0.15}]
via via2 0.0 [expr {$filter_y + 2.37}]
set xs [stack 2 4 40.0 [expr {$filter_y + 4.27}] -0.5]
rect m4 [expr {$xs - 0.15}] [expr {$filter_y + 4.27}] [expr {$xs + 0.15}] $brn_y
via via3 $xs $brn_y
set buf_y [expr {$filter_y + 14.67}]
set xs [stack 2 4 -45.0 $buf_y -0.5]
rect m4 -70.95 [expr {$buf_y - 0.15}] $xs [expr {$buf_y + 0.15}]

# Q filter
# XCFBUFQ fills the space between the LO filter and the mirror, with XRFBUFQ standing at its left.
# The MIM is raised until its top plate clears the VBLO pin by the TopMetal1 spacing.
set q_filter_y 43.5
device XCFBUFQ sg13g2::cap_cmim 1.0 41.4 w 36.5 l 36.5 wmax 36.5 lmax 36.5
device XRFBUFQ sg13g2::rhigh -3.0 $q_filter_y w 1 l 14 bar 0 guard 0
set xt [stack 2 6 -2.5 [expr {$q_filter_y + 0.19}] 0.5]
rect m6 [expr {$xt - 0.82}] [expr {$q_filter_y - 0.63}] 3.0 [expr {$q_filter_y + 1.01}]
tag VBUFQ m6 2.0 [expr {$q_filter_y + 0.19}]

# bottom plates joined across the gaps and up to XCFBUFQ, and to VSS
foreach x {-19.6 19.6} {
    rect m5 [expr {$x - 0.95}] 5.0 [expr {$x + 0.95}] 32.0
    set xs [stack 1 5 [expr {$x - 1.2}] 38.55 0.4]
    rect m5 [expr {$xs - 0.3}] 30.0 [expr {$xs + 0.3}] 38.7
}
rect m5 19.3 38.7 19.9 42.0

# BUFFER GATE BIAS
# XRBUF runs up the left edge, with XMBUF on its top end.
device XRBUF sg13g2::rppd -74.2 0.5 w 1 l 94 bar 0 guard 0
set rep_y 96.0
finger_row XBR $nmos $short_cell 2 0.13 -73.7 $rep_y bU {b - U gate}
rect m2 -73.8 95.0 -73.6 [expr {$rep_y + 0.4}]
rect m1 -73.4 [expr {$rep_y + 2.43}] -71.55 [expr {$rep_y + 2.73}]
stack 1 4 -71.7 [expr {$rep_y + 2.58}] 0.45
rect m4 -70.95 $buf_y -70.65 [expr {$rep_y + 2.73}]
via via3 -70.8 [expr {[lindex $row_y 1] + 3.0}]
rect psd -72.6 [expr {$rep_y + 0.2}] -72.1 [expr {$rep_y + 2.0}]
rect psc -72.5 [expr {$rep_y + 0.3}] -72.2 [expr {$rep_y + 1.9}]
tag vbufrep m4 -70.8 60.0

# XRBUFQ and XMBUFQ mirror the I leg on the right edge, and vbufrepq comes down from the array's
# middle to XRFBUFQ.
device XRBUFQ sg13g2::rppd 73.2 0.5 w 1 l 94 bar 0 guard 0
finger_row XBQ $nmos $short_cell 2 0.13 73.19 $rep_y Uq {q - U gate}
rect m2 73.6 95.0 73.8 [expr {$rep_y + 0.4}]
rect m1 71.55 [expr {$rep_y + 2.43}] 73.4 [expr {$rep_y + 2.73}]
stack 1 4 71.7 [expr {$rep_y + 2.58}] -0.45
set q_track_y [expr {[lindex $row_y 1] + 3.7}]
rect m4 70.65 [expr {$q_track_y - 0.15}] 70.95 [expr {$rep_y + 2.73}]
via via3 70.8 $q_track_y
rect psd 72.1 [expr {$rep_y + 0.2}] 72.6 [expr {$rep_y + 2.0}]
rect psc 72.2 [expr {$rep_y + 0.3}] 72.5 [expr {$rep_y + 1.9}]
set xs [stack 2 4 -2.5 [expr {$q_filter_y + 14.67}] -0.5]
rect m4 [expr {$xs - 0.15}] [expr {$q_filter_y + 14.52}] [expr {$xs + 0.15}] [expr {$q_track_y + 0.15}]
via via3 $xs $q_track_y
tag vbufrepq m4 $xs 70.0

# TRIM REFERENCE
# One leg as in fd_trim, between dummy legs: switch at the bottom, R_tune above it, the VTR diode on top.
set trim_x 59.2
set trim_pitch 2.2
set switch_y 2.075
set res_y 6.0
set mirror_y 47.075
set res_top [expr {$res_y + 38.86}]
set vdd_track 3.9
set vtr_y 49.6
set ring_top 50.5
for {set column 0} {$column < 3} {incr column} {
    set cx [expr {$trim_x + 1.5 + $trim_pitch * $column}]
    device XTS$column $nmos [expr {$cx - 0.405}] [expr {$switch_y - 1.275}] \
        w 2 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
    device XTR$column sg13g2::rppd [expr {$cx - 0.5}] $res_y w 1 l 38 bar 0 guard 0
    device XTM$column $nmos [expr {$cx - 0.84}] [expr {$mirror_y - 1.275}] \
        w 2 l 1 nf 1 guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 100
}

# the leg
set cx [expr {$trim_x + 1.5 + $trim_pitch}]
rect m1 [expr {$cx - 0.385}] -0.3 [expr {$cx - 0.125}] [expr {$switch_y - 1.025}]
rect m1 [expr {$cx + 0.125}] [expr {$switch_y - 1.025}] [expr {$cx + 1.0}] [expr {$switch_y + 0.835}]
rect m1 [expr {$cx + 0.7}] [expr {$switch_y - 1.025}] [expr {$cx + 1.0}] [expr {$res_y + 0.335}]
rect m1 [expr {$cx - 0.48}] [expr {$res_y + 0.045}] [expr {$cx + 1.0}] [expr {$res_y + 0.335}]
rect m1 [expr {$cx - 0.13}] [expr {$switch_y + 1.045}] [expr {$cx + 0.13}] $vdd_track
via via1 $cx $vdd_track
rect m1 [expr {$cx - 0.48}] [expr {$res_top - 0.335}] [expr {$cx + 0.82}] [expr {$res_top - 0.045}]
rect m1 [expr {$cx + 0.56}] [expr {$res_top - 0.335}] [expr {$cx + 0.82}] [expr {$mirror_y - 1.025}]
rect m2 [expr {$cx - 0.79}] [expr {$mirror_y + 0.8}] [expr {$cx - 0.59}] [expr {$vtr_y + 0.15}]
rect m1 [expr {$cx - 0.13}] [expr {$mirror_y + 1.045}] [expr {$cx + 0.13}] [expr {$vtr_y + 0.15}]
via via1 $cx $vtr_y
rect m2 [expr {$cx - 0.9}] [expr {$vtr_y - 0.15}] 68.15 [expr {$vtr_y + 0.15}]
tag VTR m2 [expr {$cx + 1.5}] $vtr_y

# dummy legs, every terminal to VSS through a bar beside it
foreach {column bar_left bar_right} [list 0 -0.3 0.6 2 [expr {1.5 + 2 * $trim_pitch + 0.9}] [expr {1.5 + 2 * $trim_pitch + 1.5}]] {
    set cx [expr {$trim_x + 1.5 + $trim_pitch * $column}]
    set bar_left [expr {$trim_x + $bar_left}]
    set bar_right [expr {$trim_x + $bar_right}]
    dummy_leg $cx $bar_left $bar_right $ring_top $switch_y $res_y $res_top $mirror_y
}
ring psc $trim_x 0 [expr {$trim_x + 1.5 + 2 * $trim_pitch + 1.5}] $ring_top

# VTR down the right edge from the mirror
set xs [stack 2 3 68.0 $vtr_y 0.5]
rect m3 $xs [expr {$vtr_y - 0.15}] 70.95 [expr {$vtr_y + 0.15}]
via via3 70.8 $vtr_y
rect m4 70.65 $vtr_y 70.95 [expr {[lindex $row_y 1] + 2.45}]
via via3 70.8 [expr {[lindex $row_y 1] + 2.3}]

# VDD from the mirror ring to the switch gate
set vdd_x 71.8
via via1 67.45 84.0
rect m2 67.3 83.85 [expr {$vdd_x + 0.15}] 84.15
rect m2 [expr {$vdd_x - 0.15}] [expr {$vdd_track - 0.15}] [expr {$vdd_x + 0.15}] 84.15
rect m2 [expr {$trim_x + 3.2}] [expr {$vdd_track - 0.15}] $vdd_x [expr {$vdd_track + 0.15}]
tag VDD m2 $vdd_x 20.0

# SUBSTRATE
# A p-tap line over the capacitors, with M1 up the left edge past XRBUF to the XMBUF tap. The right
# edge has the same for XRBUFQ and XMBUFQ, tied to the trim reference ring at the bottom.
rect psd -72.5 38.3 [expr {$trim_x + 0.1}] 38.8
rect psc -72.4 38.4 $trim_x 38.7
rect m1 -72.4 0.545 -72.1 [expr {$rep_y + 1.9}]
rect m1 -74.18 0.545 -72.1 0.835
rect m1 72.1 0.545 72.4 [expr {$rep_y + 1.9}]
rect m1 66.6 0.545 74.18 0.835
tag VSS m1 -72.25 20.0

# OUTPUT
select top cell
puts "fd_bias bounding box [box values]"
file mkdir build/layout
gds write build/layout/fd_bias.gds
quit -noprompt
