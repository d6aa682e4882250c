# HELPERS
# Coordinates are in microns, with the axis of symmetry at x = 0.
# fd_input_lo.tcl sets its own cell name and lengths and then sources this script.
source [file join [file dirname [info script]] draw.tcl]
if {![info exists cell]} {
    set cell fd_input_rf
    set bias_length 19.0
    set term_length 2.1
}

# Places a generated device with the centre of its bounding box at (x, y).
proc place {name generator x y args} {
    device $name $generator 0 0 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

drc off
load $cell
set nmos sg13g2::sg13_lv_nmos
set pmos sg13g2::sg13_lv_pmos

# TERMINATION CAPACITORS
# XCTP and XCTN mirrored about the axis, 60 um a side, above the generator's 30 um limit.
# The bottom plates are on VSS and the top plates take TP and TN on TopMetal1.
set strip 5.0
set cap_half 30.6
place XCTP sg13g2::cap_cmim [expr {-$strip - $cap_half}] $cap_half w 60 l 60 wmax 60 lmax 60
place XCTN sg13g2::cap_cmim [expr {$strip + $cap_half}] $cap_half w 60 l 60 wmax 60 lmax 60

# BIAS_OFF GATE
# On the axis: the transmission gate centred, its sources (VBS) outside and drains (VB)
# on the axis, with the inverter to its left.
set n_y 4.0
set p_y 9.0
place XMSN $nmos 0 $n_y w 2 l 0.13 nf 2 guard 0 topc 0 botc 0
place XMSP $pmos 0 $p_y w 4 l 0.13 nf 2 guard 0 topc 0 botc 0
place XMIN $nmos -3.0 $n_y w 0.3 l 0.13 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0
place XMIP $pmos -3.0 $p_y w 0.5 l 0.13 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0

# substrate tap below, well and its tap above
rect psd -4.1 0.9 4.1 1.4
rect psc -4.0 1.0 4.0 1.3
rect nwell -4.3 6.3 1.6 13.4
rect nsc -4.0 12.6 -1.6 12.9

# inverter: joined gates, outputs on M2, supplies to the taps
rect poly -3.065 4.3 -2.935 8.6
via pc -3.0 6.0
rect m1 -4.05 5.85 -2.85 6.15
via via1 -3.9 6.0
via via1 -2.745 $n_y
via via1 -2.745 $p_y
rect m2 -2.895 [expr {$n_y - 0.15}] -2.595 [expr {$p_y + 0.15}]
rect m1 -3.405 1.0 -3.105 4.1
rect m1 -3.405 8.82 -3.105 12.9
tag VDD m1 -3.255 11.0

# switch gates: BIAS_OFF_B below the NMOS, BIAS_OFF above the PMOS
rect poly -0.32 2.42 0.32 2.82
via pc 0 2.6
rect m1 -2.895 2.45 0.15 2.75
rect m1 -2.895 2.45 -2.615 4.1
set gate_top [expr {$p_y + 2.18}]
rect poly -0.32 $gate_top 0.32 [expr {$gate_top + 0.4}]
via pc 0 [expr {$gate_top + 0.22}]
via via1 0 [expr {$gate_top + 0.22}]
rect m2 -4.05 5.85 -3.75 [expr {$gate_top + 0.37}]
rect m2 -4.05 [expr {$gate_top + 0.07}] 0.15 [expr {$gate_top + 0.37}]
tag BIAS_OFF m2 -3.9 7.5

# VB from the drains to the right
rect m1 -0.13 4.9 0.13 7.1
via via1 0 6.0
rect m2 -0.15 5.85 4.2 6.15
tag VB m2 4.0 6.0

# BIAS RESISTORS
# XRBP (A) and XRBN (B) between dummies: D A B D, strips 1.4 um apart.
# Square contacts (bar 0), because the generator's bar contacts fail CntB.h1.
set res_y 14.5
set res_poly [expr {$bias_length + 0.86}]
set res_bottom [expr {$res_y + 0.19}]
set res_top [expr {$res_y + $res_poly - 0.19}]
foreach {name x} {XRBD0 -2.1 XRBP -0.7 XRBN 0.7 XRBD1 2.1} {
    place $name sg13g2::rppd $x [expr {$res_y + $res_poly / 2.0}] w 0.5 l $bias_length bar 0 guard 0 vias 0
}

# VBS up from the switch sources to the bottom ends, the two sides joined on M2
foreach x {-0.51 0.51} {
    rect m1 [expr {$x - 0.13}] [expr {$n_y - 0.93}] [expr {$x + 0.13}] $res_bottom
    via via1 $x [expr {$res_y - 0.6}]
}
rect m2 -0.66 [expr {$res_y - 0.75}] 0.66 [expr {$res_y - 0.45}]
tag VBS m1 -0.51 12.0

# dummies shorted to a substrate tap above the array, which returns down the right side
set tap_y [expr {$res_y + $res_poly + 1.2}]
rect psd -2.6 [expr {$tap_y - 0.1}] 3.9 [expr {$tap_y + 0.4}]
rect psc -2.5 $tap_y 3.8 [expr {$tap_y + 0.3}]
foreach x {-2.1 2.1} {
    rect m1 [expr {$x - 0.23}] [expr {$res_bottom - 0.145}] [expr {$x + 0.23}] [expr {$tap_y + 0.3}]
}
rect m1 3.5 1.0 3.8 [expr {$tap_y + 0.3}]
tag VSS m1 3.65 3.0

# TERMINATION RESISTORS
# XRTP and XRTN mirrored about the axis, each beside its own capacitor.
set term_y [expr {$tap_y + 1.2}]
set term_poly [expr {$term_length + 0.86}]
set term_bottom [expr {$term_y + 0.19}]
set term_top [expr {$term_y + $term_poly - 0.19}]
foreach {side name gate plate} {-1 XRTP GP TP 1 XRTN GN TN} {
    place $name sg13g2::rppd [expr {$side * 2.2}] [expr {$term_y + $term_poly / 2.0}] w 2 l $term_length bar 0 guard 0

    # gate: from the bias resistor's top end to the termination's bottom end
    set xg [expr {$side * 0.7}]
    via via1 $xg $res_top
    rect m2 [expr {min($xg - 0.15, $side * 1.4)}] [expr {$res_top - 0.15}] [expr {max($xg + 0.15, $side * 1.4)}] [expr {$term_bottom + 0.185}]
    tag $gate m2 $xg [expr {$tap_y + 0.15}]

    # top plate: stack outwards to TopMetal1, then into the capacitor
    set xt [stack 2 6 [expr {$side * 2.2}] $term_top [expr {$side * 0.5}]]
    set xin [expr {$side * ($strip + 3.0)}]
    rect m6 [expr {min($xt, $xin)}] [expr {$term_top - 1.0}] [expr {max($xt, $xin)}] [expr {$term_top + 1.0}]
    tag $plate m6 [expr {$side * $strip}] $term_top
}

# VSS TO THE BOTTOM PLATES
stack 1 5 -1.0 1.15 0.5
rect m5 [expr {-$strip - 0.1}] 0.4 [expr {$strip + 0.1}] 1.9

# OUTPUT
select top cell
puts "$cell bounding box [box values]"
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
