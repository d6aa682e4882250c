# HELPERS
source [file join [file dirname [info script]] draw.tcl]

drc off
load fd_trim
set nmos sg13g2::sg13_lv_nmos

# ROW
# Each leg is one column, with its switch at the bottom, R_tune above it and the VTR copy on top,
# all in the same orientation. Order D B0 T1A T0 T1B B1 D, so the code 01 legs (B0 T0 B1) and the TRIM1 pair
# (T1A T1B) each have their centroid on the middle column. R_shift stands at the right end of the row.
set pitch 2.2
set x0 1.5
set switch_y 2.075                          ;# switch centre
set res_y 6.0                               ;# R_tune bottom
set mirror_y 47.075                         ;# VTR copy centre
set res_top [expr {$res_y + 38.86}]
set track_y {VDD 3.9 TRIM0 4.5 TRIM1 5.1}
set tap_y 48.9
set vtr_y 49.6
set ring_top 50.5
set legs {D0 - B0 VDD T1A TRIM1 T0 TRIM0 T1B TRIM1 B1 VDD D1 -}

proc column_x {column} {
    global x0 pitch
    return [expr {$x0 + $pitch * $column}]
}

set column 0
foreach {leg gate} $legs {
    set cx [column_x $column]
    incr column
    device XS$leg $nmos [expr {$cx - 0.405}] [expr {$switch_y - 1.275}] \
        w 2 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
    device XR$leg sg13g2::rppd [expr {$cx - 0.5}] $res_y w 1 l 38 bar 0 guard 0
    device XM$leg $nmos [expr {$cx - 0.84}] [expr {$mirror_y - 1.275}] \
        w 2 l 1 nf 1 guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 100
    if {$gate eq "-"} {
        continue
    }

    # switch wiring
    rect m1 [expr {$cx - 0.385}] -0.3 [expr {$cx - 0.125}] [expr {$switch_y - 1.025}]
    rect m1 [expr {$cx + 0.125}] [expr {$switch_y - 1.025}] [expr {$cx + 1.0}] [expr {$switch_y + 0.835}]
    rect m1 [expr {$cx + 0.7}] [expr {$switch_y - 1.025}] [expr {$cx + 1.0}] [expr {$res_y + 0.335}]
    rect m1 [expr {$cx - 0.48}] [expr {$res_y + 0.045}] [expr {$cx + 1.0}] [expr {$res_y + 0.335}]
    set ty [dict get $track_y $gate]
    rect m1 [expr {$cx - 0.13}] [expr {$switch_y + 1.045}] [expr {$cx + 0.13}] $ty
    via via1 $cx $ty
    tag D$leg m1 [expr {$cx + 0.85}] [expr {$switch_y + 2.0}]

    # VTR copy wiring
    rect m1 [expr {$cx - 0.48}] [expr {$res_top - 0.335}] [expr {$cx + 0.82}] [expr {$res_top - 0.045}]
    rect m1 [expr {$cx + 0.56}] [expr {$res_top - 0.335}] [expr {$cx + 0.82}] [expr {$mirror_y - 1.025}]
    rect m2 [expr {$cx - 0.79}] [expr {$mirror_y + 0.8}] [expr {$cx - 0.59}] [expr {$tap_y + 0.15}]
    rect m1 [expr {$cx - 0.13}] [expr {$mirror_y + 1.045}] [expr {$cx + 0.13}] [expr {$vtr_y + 0.15}]
    via via1 $cx $vtr_y
    tag S$leg m1 [expr {$cx + 0.69}] [expr {$res_top + 0.6}]
}

# DUMMY LEGS
# Every terminal of a dummy goes to VSS through a bar beside it, so LVS drops them.
foreach {column bar_left bar_right} [list 0 -0.3 [expr {[column_x 0] - 0.9}] \
        6 [expr {[column_x 6] + 0.9}] [expr {[column_x 6] + 1.5}]] {
    set cx [column_x $column]
    dummy_leg $cx $bar_left $bar_right $ring_top $switch_y $res_y $res_top $mirror_y
}

# SHIFT RESISTOR
# Its top is level with the R_tune tops, so TAP reaches it straight down from the track.
set shift_x [expr {[column_x 6] + 2.6}]
set shift_bottom [expr {$res_top - 20.86}]
device XRSH sg13g2::rppd [expr {$shift_x - 0.5}] $shift_bottom w 1 l 20 bar 0 guard 0
rect m2 [expr {$shift_x - 0.15}] [expr {$res_top - 0.3}] [expr {$shift_x + 0.15}] [expr {$tap_y + 0.15}]
rect m2 [expr {$shift_x - 0.43}] [expr {$shift_bottom + 0.005}] [expr {$shift_x + 0.43}] [expr {$shift_bottom + 0.375}]
tag XCM m2 $shift_x [expr {$shift_bottom + 0.19}]

# TRACKS
set track_left [expr {[column_x 1] - 0.5}]
set track_right [expr {[column_x 5] + 0.5}]
foreach {net y} $track_y {
    rect m2 $track_left [expr {$y - 0.15}] $track_right [expr {$y + 0.15}]
}
tag VDD m2 [expr {$track_left + 0.3}] 3.9
tag TRIM0 m2 [expr {$track_left + 0.3}] 4.5
tag TRIM1 m2 [expr {$track_left + 0.3}] 5.1
rect m2 [expr {[column_x 1] - 0.9}] [expr {$tap_y - 0.15}] [expr {$shift_x + 0.15}] [expr {$tap_y + 0.15}]
tag TAP m2 [expr {$track_left + 0.3}] $tap_y
rect m2 $track_left [expr {$vtr_y - 0.15}] $track_right [expr {$vtr_y + 0.15}]
tag VTR m2 [expr {$track_left + 0.3}] $vtr_y

# SUBSTRATE RING
ring psc 0 0 [expr {$shift_x + 1.2}] $ring_top
tag VSS m1 0.3 [expr {$ring_top / 2.0}]

# OUTPUT
select top cell
puts "fd_trim bounding box [box values]"
file mkdir build/layout
gds write build/layout/fd_trim.gds
quit -noprompt
