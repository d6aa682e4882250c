# HELPERS
# Coordinates are in microns, with the axis of symmetry at x = 0.
source [file join [file dirname [info script]] draw.tcl]


# Gate contacts below (side -1) or above (side 1) a group of fingers: a poly bar joins
# the fingers, and an M1 stub runs from its contact to an M2 track with a via at the end.
proc gate_group {xleft xright ypoly side ytrack} {
    set xc [expr {($xleft + $xright) / 2.0}]
    if {$side < 0} {
        rect poly $xleft [expr {$ypoly - 0.4}] $xright $ypoly
        set yc [expr {$ypoly - 0.22}]
    } else {
        rect poly $xleft $ypoly $xright [expr {$ypoly + 0.4}]
        set yc [expr {$ypoly + 0.22}]
    }
    via pc $xc $yc
    rect m1 [expr {$xc - 0.15}] [expr {min($yc, $ytrack)}] [expr {$xc + 0.15}] [expr {max($yc, $ytrack)}]
    via via1 $xc $ytrack
}

drc off
load fd_core
set nmos sg13g2::sg13_lv_nmos
set pmos sg13g2::sg13_lv_pmos

# LO PAIR
# XMLOP (A) and XMLON (B), 8 fingers each in groups of two: D ABBA ABBA D.
# The dummies are the end fingers of the same diffusion, so all their terminals sit on VSS.
set lo_x -4.74
set lo_pitch 0.51
device XLO $nmos $lo_x 0 w 1.75 l 0.13 nf 18 guard 0 topc 0 botc 0 viasrc 0
set lo_tracks {A -0.9 B -1.45}
foreach {group name} {0 A 1 B 2 B 3 A 4 A 5 B 6 B 7 A} {
    set xleft [expr {$lo_x + 0.34 + $lo_pitch * (1 + 2 * $group)}]
    gate_group $xleft [expr {$xleft + $lo_pitch + 0.13}] 0 -1 [dict get $lo_tracks $name]
}
rect m2 [expr {$lo_x + 1.02}] -1.05 [expr {$lo_x + 8.46}] -0.75
rect m2 [expr {$lo_x + 1.02}] -1.6 [expr {$lo_x + 8.46}] -1.3
tag LOGP m2 [expr {$lo_x + 1.2}] -0.9
tag LOGN m2 [expr {$lo_x + 1.2}] -1.45

# dummy gates to the end diffusions
foreach {finger strip} {0 0 17 18} {
    set xc [expr {$lo_x + 0.405 + $lo_pitch * $finger}]
    set xs [expr {$lo_x + 0.02 + $lo_pitch * $strip}]
    rect poly [expr {$xc - 0.15}] -0.4 [expr {$xc + 0.15}] 0
    via pc $xc -0.22
    rect m1 [expr {min($xc - 0.15, $xs)}] -0.37 [expr {max($xc + 0.15, $xs + 0.26)}] -0.07
    rect m1 $xs -0.37 [expr {$xs + 0.26}] 0.25
}

# sources up to the ring, drains to the COM strap
foreach strip {0 1 3 5 7 9 11 13 15 17 18} {
    set xs [expr {$lo_x + 0.02 + $lo_pitch * $strip}]
    rect m1 $xs 1.8 [expr {$xs + 0.26}] 2.61
}
rect m3 [expr {$lo_x + 1.07}] 0.85 [expr {$lo_x + 8.41}] 1.25
foreach strip {2 4 6 8 10 12 14 16} {
    via via2 [expr {$lo_x + 0.15 + $lo_pitch * $strip}] 1.05 0.2 0.4
}
ring psc [expr {$lo_x - 0.6}] -2.1 [expr {$lo_x + 10.08}] 2.61

# RF NMOS PAIR
# XMRNP (A) and XMRNN (B), 12 fingers each in groups of two: D ABBA ABBA ABBA D.
# The sources are on COM, so the dummies are separate devices tied wholly to VSS.
set rf_x -6.27
set rf_y 6.0
device XRF $nmos $rf_x $rf_y w 2.5 l 0.13 nf 24 guard 0 topc 0 botc 0
set rf_tracks [list A [expr {$rf_y - 0.9}] B [expr {$rf_y - 1.45}]]
set rf_groups {0 A 1 B 2 B 3 A 4 A 5 B 6 B 7 A 8 A 9 B 10 B 11 A}
foreach {group name} $rf_groups {
    set xleft [expr {$rf_x + 0.34 + 1.02 * $group}]
    gate_group $xleft [expr {$xleft + 0.64}] $rf_y -1 [dict get $rf_tracks $name]
}
foreach side {-1 1} {
    set xd [expr {$side < 0 ? $rf_x - 1.11 : -$rf_x + 0.3}]
    device XRFDUMMY[expr {$side < 0 ? 0 : 1}] $nmos $xd $rf_y w 2.5 l 0.13 nf 1 guard 0 topc 0 botc 0
    rect poly [expr {$xd + 0.255}] [expr {$rf_y - 0.4}] [expr {$xd + 0.555}] $rf_y
    via pc [expr {$xd + 0.405}] [expr {$rf_y - 0.22}]
    rect m1 [expr {$xd + 0.02}] [expr {$rf_y - 0.37}] [expr {$xd + 0.79}] [expr {$rf_y + 2.61}]
    if {$side < 0} {
        rect m1 -7.88 $rf_y [expr {$xd + 0.1}] [expr {$rf_y + 1.0}]
    } else {
        rect m1 [expr {$xd + 0.7}] $rf_y 7.88 [expr {$rf_y + 1.0}]
    }
}

# gate tracks, RFGP leaves to the left and RFGN to the right
rect m2 -10.0 [expr {$rf_y - 1.05}] [expr {$rf_x + 12.03}] [expr {$rf_y - 0.75}]
rect m2 [expr {$rf_x + 1.37}] [expr {$rf_y - 1.6}] 10.0 [expr {$rf_y - 1.3}]
tag RFGP m2 -9.0 [expr {$rf_y - 0.9}]
tag RFGN m2 9.0 [expr {$rf_y - 1.45}]

# source strap on COM, drain straps on the IF nodes
rect m3 [expr {$rf_x + 0.05}] [expr {$rf_y + 0.45}] [expr {-$rf_x - 0.05}] [expr {$rf_y + 0.85}]
for {set strip 0} {$strip <= 24} {incr strip 2} {
    via via2 [expr {$rf_x + 0.15 + 0.51 * $strip}] [expr {$rf_y + 0.65}] 0.2 0.4
}
set if_left -13.6
rect m3 [expr {$if_left - 0.2}] [expr {$rf_y + 1.2}] [expr {$rf_x + 10.96}] [expr {$rf_y + 1.6}]
rect m3 [expr {$rf_x + 0.56}] [expr {$rf_y + 1.95}] [expr {-$if_left + 0.2}] [expr {$rf_y + 2.35}]
foreach {group name} $rf_groups {
    set xd [expr {$rf_x + 0.66 + 1.02 * $group}]
    if {$name eq "A"} {
        via via2 $xd [expr {$rf_y + 2.15}] 0.2 0.4
    } else {
        via via2 $xd [expr {$rf_y + 1.4}] 0.2 0.4
    }
}
ring psc -7.88 [expr {$rf_y - 2.1}] 7.88 [expr {$rf_y + 3.36}]

# COM runs on the axis from the LO drains to the RF sources.
rect m4 -0.2 0.85 0.2 [expr {$rf_y + 0.85}]
via via3 0 1.05 0.4 0.4
via via3 0 [expr {$rf_y + 0.65}] 0.4 0.4
tag COM m4 0 3.2

# the two p-tap rings are one VSS
foreach x {-5.0 4.5} {
    rect m1 $x 2.91 [expr {$x + 0.5}] 3.6
}
tag VSS m1 -4.75 3.25

# LOADS
# XRLP (A) and XRLN (B), two 10 um segments each in series: D ABBA D, strips 1.4 um apart.
# The resistors use square contacts (bar 0), because the generator's bar contacts fail CntB.h1.
set load_y 11.0
set res_x -4.0
proc strip_x {column} {
    global res_x
    return [expr {$res_x + 1.4 * $column}]
}
for {set column 0} {$column < 6} {incr column} {
    device XLOAD$column sg13g2::rppd [strip_x $column] $load_y w 1 l 10 bar 0 guard 0
}
set load_top [expr {$load_y + 10.67}]
set load_bottom [expr {$load_y + 0.19}]

# bottom: the two midpoints
rect m2 [expr {[strip_x 2] + 0.9}] [expr {$load_y + 0.005}] [expr {[strip_x 3] + 0.1}] [expr {$load_y + 0.375}]
via via2 [expr {[strip_x 1] + 0.5}] $load_bottom
via via2 [expr {[strip_x 4] + 0.5}] $load_bottom
rect m3 [expr {[strip_x 1] + 0.35}] [expr {$load_bottom - 0.15}] [expr {[strip_x 4] + 0.65}] [expr {$load_bottom + 0.15}]

# top: IFMP on strip 1, IFMN on strip 2, XCM on strips 3 and 4
rect m2 [expr {[strip_x 3] + 0.9}] [expr {$load_y + 10.485}] [expr {[strip_x 4] + 0.1}] [expr {$load_y + 10.855}]
tag XCM m2 [expr {[strip_x 3] + 1.2}] [expr {$load_y + 10.67}]
via via2 [expr {[strip_x 1] + 0.5}] $load_top
via via2 [expr {[strip_x 2] + 0.5}] $load_top
rect m3 [expr {$if_left - 0.2}] [expr {$load_top - 0.15}] [expr {[strip_x 1] + 0.65}] [expr {$load_top + 0.15}]
rect m3 [expr {[strip_x 2] + 0.35}] [expr {$load_top - 0.15}] [expr {-$if_left + 0.2}] [expr {$load_top + 0.15}]

# dummy strips to the RF ring
foreach column {0 5} {
    set x [strip_x $column]
    rect m2 [expr {$x + 0.07}] [expr {$load_y + 0.005}] [expr {$x + 0.93}] [expr {$load_y + 10.855}]
    rect m1 [expr {$x + 0.02}] [expr {$rf_y + 3.36}] [expr {$x + 0.98}] [expr {$load_y + 0.3}]
}

# RF PMOS PAIR
# XMRPP (A) and XMRPN (B), 12 fingers each in groups of two: D ABBA ABBA ABBA D.
# The end fingers are the dummies, on VDD with the sources.
set pm_x -11.9
set pm_y 24.0
set pm_pitch 0.88
device XPM $pmos $pm_x $pm_y w 4 l 0.5 nf 26 guard 0 topc 0 botc 0 viasrc 0
set poly_top [expr {$pm_y + 4.49}]
set pm_tracks [list A [expr {$pm_y + 5.4}] B [expr {$pm_y + 5.95}]]
set pm_groups {0 A 1 B 2 B 3 A 4 A 5 B 6 B 7 A 8 A 9 B 10 B 11 A}
foreach {group name} $pm_groups {
    set xleft [expr {$pm_x + 0.65 + $pm_pitch * (1 + 2 * $group)}]
    gate_group $xleft [expr {$xleft + $pm_pitch + 0.5}] $poly_top 1 [dict get $pm_tracks $name]
}
foreach {finger strip} {0 0 25 26} {
    set xc [expr {$pm_x + 0.9 + $pm_pitch * $finger}]
    set xs [expr {$pm_x + 0.31 + $pm_pitch * $strip}]
    rect poly [expr {$xc - 0.25}] $poly_top [expr {$xc + 0.25}] [expr {$poly_top + 0.4}]
    via pc $xc [expr {$poly_top + 0.22}]
    rect m1 [expr {min($xc - 0.15, $xs)}] [expr {$poly_top + 0.07}] [expr {max($xc + 0.15, $xs + 0.3)}] [expr {$poly_top + 0.37}]
    rect m1 $xs [expr {$pm_y + 4.0}] [expr {$xs + 0.3}] [expr {$poly_top + 0.37}]
}
for {set strip 1} {$strip <= 25} {incr strip 2} {
    set xs [expr {$pm_x + 0.33 + $pm_pitch * $strip}]
    rect m1 $xs [expr {$pm_y - 0.3}] [expr {$xs + 0.26}] [expr {$pm_y + 0.5}]
}
foreach strip {0 26} {
    set xs [expr {$pm_x + 0.31 + $pm_pitch * $strip}]
    rect m1 $xs [expr {$pm_y - 0.3}] [expr {$xs + 0.3}] [expr {$pm_y + 0.5}]
}

# gate tracks, PGP leaves to the left and PGN to the right
set pg_out 14.2
rect m2 [expr {-$pg_out - 0.15}] [expr {$pm_y + 5.25}] [expr {$pm_x + 21.73}] [expr {$pm_y + 5.55}]
rect m2 [expr {$pm_x + 3.83}] [expr {$pm_y + 5.8}] [expr {$pg_out + 0.15}] [expr {$pm_y + 6.1}]
tag PGP m2 -13.0 [expr {$pm_y + 5.4}]
tag PGN m2 13.0 [expr {$pm_y + 5.95}]

# drain straps
rect m3 [expr {$if_left - 0.2}] [expr {$pm_y + 1.25}] [expr {$pm_x + 21.22}] [expr {$pm_y + 1.75}]
rect m3 [expr {$pm_x + 2.12}] [expr {$pm_y + 2.55}] [expr {-$if_left + 0.2}] [expr {$pm_y + 3.05}]
foreach {group name} $pm_groups {
    set xd [expr {$pm_x + 0.46 + $pm_pitch * (2 + 2 * $group)}]
    if {$name eq "A"} {
        via via2 $xd [expr {$pm_y + 2.8}] 0.2 0.5
    } else {
        via via2 $xd [expr {$pm_y + 1.5}] 0.2 0.5
    }
}
ring nsc [expr {$pm_x - 0.3}] [expr {$pm_y - 0.3}] [expr {-$pm_x + 0.3}] [expr {$pm_y + 6.6}]
rect nwell [expr {$pm_x - 1.0}] [expr {$pm_y - 1.0}] [expr {-$pm_x + 1.0}] [expr {$pm_y + 7.3}]
tag VDD m1 0 [expr {$pm_y + 0.1}]

# IF risers from the NMOS drains past the loads to the PMOS drains
foreach {x rf_strap load_line pm_strap} [list \
        $if_left [expr {$rf_y + 1.4}] $load_top [expr {$pm_y + 1.5}] \
        [expr {-$if_left}] [expr {$rf_y + 2.15}] $load_top [expr {$pm_y + 2.8}]] {
    rect m4 [expr {$x - 0.2}] [expr {$rf_strap - 0.2}] [expr {$x + 0.2}] [expr {$pm_strap + 0.2}]
    via via3 $x $rf_strap 0.4 0.4
    via via3 $x $load_line 0.4 0.3
    via via3 $x $pm_strap 0.4 0.4
}
tag IFMP m3 -12.0 [expr {$rf_y + 1.4}]
tag IFMN m3 12.0 [expr {$rf_y + 2.15}]

# SELF-BIAS RESISTORS
# XRBP (A) and XRBN (B), two 1 um segments each in series: D ABBA D.
set bias_y 32.5
for {set column 0} {$column < 6} {incr column} {
    device XBIAS$column sg13g2::rppd [strip_x $column] $bias_y w 1 l 1 bar 0 guard 0
}
set bias_top [expr {$bias_y + 1.67}]
set bias_bottom [expr {$bias_y + 0.19}]

# bottom: PGP on strip 1, PGN on strip 2, PB on strips 3 and 4
rect m2 [expr {[strip_x 3] + 0.9}] [expr {$bias_y + 0.005}] [expr {[strip_x 4] + 0.1}] [expr {$bias_y + 0.375}]
tag PB m2 [expr {[strip_x 3] + 1.2}] $bias_bottom
via via2 [expr {[strip_x 1] + 0.5}] $bias_bottom
rect m3 [expr {[strip_x 1] + 0.35}] [expr {$pm_y + 5.25}] [expr {[strip_x 1] + 0.65}] [expr {$bias_bottom + 0.15}]
via via2 [expr {[strip_x 1] + 0.5}] [expr {$pm_y + 5.4}]
rect m2 [expr {[strip_x 2] + 0.35}] [expr {$pm_y + 5.8}] [expr {[strip_x 2] + 0.65}] [expr {$bias_y + 0.1}]

# top: the two midpoints
rect m2 [expr {[strip_x 2] + 0.9}] [expr {$bias_y + 1.485}] [expr {[strip_x 3] + 0.1}] [expr {$bias_y + 1.855}]
via via2 [expr {[strip_x 1] + 0.5}] $bias_top
via via2 [expr {[strip_x 4] + 0.5}] $bias_top
rect m3 [expr {[strip_x 1] + 0.35}] [expr {$bias_top - 0.15}] [expr {[strip_x 4] + 0.65}] [expr {$bias_top + 0.15}]

# dummy strips to a p-tap above
set tap_y [expr {$bias_y + 3.7}]
rect psd [expr {[strip_x 0] - 0.1}] [expr {$tap_y - 0.1}] [expr {[strip_x 5] + 1.1}] [expr {$tap_y + 0.4}]
rect psc [strip_x 0] $tap_y [expr {[strip_x 5] + 1.0}] [expr {$tap_y + 0.3}]
foreach column {0 5} {
    set x [strip_x $column]
    rect m1 [expr {$x + 0.02}] [expr {$bias_y + 0.045}] [expr {$x + 0.98}] [expr {$tap_y + 0.3}]
}

# MIM CAPACITORS
# Mirrored pairs: XCM beside the strip, XCC and XCF in the outer column.
# The IF nodes reach XCM and XCF between the RF gate route below and the PMOS gate route
# above, so no gate route crosses an IF route. The generator stops a cap_cmim at 30 um a side,
# which the deck does not, so its limit is raised for XCM.
set cm_y 9.0
set cm_inner 17.5
set outer_inner [expr {$cm_inner + 43.2 + 1.0}]
set cf_y [expr {$cm_y + 27.2 + 1.0}]
set pg_y 66.5
set tap_bus_y 70.0
set vss_bus_y -4.0
foreach {side p} {-1 P 1 N} {
    set cm_x [expr {$side < 0 ? -$cm_inner - 43.2 : $cm_inner}]
    set outer_x [expr {$side < 0 ? -$outer_inner - 27.2 : $outer_inner}]
    device XCM$p sg13g2::cap_cmim $cm_x $cm_y w 42 l 42 wmax 42 lmax 42
    device XCC$p sg13g2::cap_cmim $outer_x $cm_y w 26 l 26
    device XCF$p sg13g2::cap_cmim $outer_x $cf_y w 26 l 26
    set outer_mid [expr {$outer_x + 13.6}]

    # IF node: riser to TM1, into XCM, across to XCF
    set xr [expr {$side * 13.6}]
    stack 4 6 $xr 15.0 [expr {$side * 1.2}]
    rect m6 [expr {min($xr, $side * ($cm_inner + 1.5))}] 14.0 [expr {max($xr, $side * ($cm_inner + 1.5))}] 16.0
    set gap [expr {$side * ($outer_inner - 0.5)}]
    rect m6 [expr {$gap - 2.2}] [expr {$cf_y + 3.0}] [expr {$gap + 2.2}] [expr {$cf_y + 11.0}]

    # RF gate: M3 below XCM into the XCC bottom plate
    via via2 [expr {$side * 9.7}] [expr {$rf_y - ($side < 0 ? 0.9 : 1.45)}]
    rect m3 [expr {min($side * 9.5, $outer_mid)}] [expr {$rf_y - 1.7}] [expr {max($side * 9.5, $outer_mid)}] [expr {$rf_y - 0.7}]
    set top [stack 3 5 $outer_mid [expr {$rf_y - 1.2}] [expr {-$side * 0.6}]]
    rect m5 [expr {$top - 1.0}] [expr {$rf_y - 1.5}] [expr {$top + 1.0}] [expr {$cm_y + 1.0}]

    # PMOS gate: TM1 up beside XCM, over the caps, down the outer side into XCC
    set xp [expr {$side * $pg_out}]
    set xt [stack 2 6 $xp [expr {$pm_y + ($side < 0 ? 5.4 : 5.95)}] [expr {$side * 0.5}]]
    set pg_in [expr {$side * 15.6}]
    set pg_far [expr {$side * ($outer_inner + 27.2 + 2.4)}]
    rect m6 [expr {min($pg_in - 1.0, $xt)}] [expr {$pm_y + 4.6}] [expr {max($pg_in + 1.0, $xt)}] [expr {$pm_y + 6.6}]
    rect m6 [expr {$pg_in - 1.0}] [expr {$pm_y + 4.6}] [expr {$pg_in + 1.0}] [expr {$pg_y + 2.0}]
    rect m6 [expr {min($pg_in, $pg_far)}] $pg_y [expr {max($pg_in, $pg_far)}] [expr {$pg_y + 2.0}]
    rect m6 [expr {$pg_far - 1.0}] [expr {$cm_y + 8.0}] [expr {$pg_far + 1.0}] [expr {$pg_y + 2.0}]
    rect m6 [expr {min($pg_far, $outer_mid)}] [expr {$cm_y + 8.0}] [expr {max($pg_far, $outer_mid)}] [expr {$cm_y + 14.0}]

    # XCM bottom plate to the VSS bus, XCF bottom plate to the TAP bus
    set xv [expr {$side * 39.0}]
    rect m5 [expr {$xv - 1.0}] $vss_bus_y [expr {$xv + 1.0}] [expr {$cm_y + 1.0}]
    rect m5 [expr {$outer_mid - 1.0}] [expr {$cf_y + 26.2}] [expr {$outer_mid + 1.0}] [expr {$tap_bus_y + 1.0}]
}
rect m5 -40.0 $vss_bus_y 40.0 [expr {$vss_bus_y + 1.0}]
rect m5 [expr {-$outer_inner - 14.6}] $tap_bus_y [expr {$outer_inner + 14.6}] [expr {$tap_bus_y + 1.0}]
tag TAP m5 0 [expr {$tap_bus_y + 0.5}]

# VSS bus down to the LO ring
foreach x {-3.0 3.0} {
    rect m1 [expr {$x - 0.15}] [expr {$vss_bus_y + 0.5}] [expr {$x + 0.15}] -2.1
    stack 1 5 $x [expr {$vss_bus_y + 0.5}] [expr {$x < 0 ? -0.5 : 0.5}]
}

# OUTPUT
select top cell
puts "fd_core bounding box [box values]"
file mkdir build/layout
gds write build/layout/fd_core.gds
quit -noprompt
