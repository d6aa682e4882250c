# HELPERS
# Coordinates are in microns, with the axis of symmetry at x = 0.
source [file join [file dirname [info script]] draw.tcl]

# Poly bar over fingers xleft to xright below the device bottom ypoly, with its contact
# and an M1 stub down to an M2 track.
proc gate_group {xleft xright ypoly ytrack} {
    set xc [expr {($xleft + $xright) / 2.0}]
    rect poly [expr {min($xleft, $xc - 0.15)}] [expr {$ypoly - 0.4}] [expr {max($xright, $xc + 0.15)}] $ypoly
    set yc [expr {$ypoly - 0.22}]
    via pc $xc $yc
    rect m1 [expr {$xc - 0.15}] $ytrack [expr {$xc + 0.15}] $yc
    via via1 $xc $ytrack
}

drc off
load fd_ifbuf
set nmos sg13g2::sg13_lv_nmos

# FOLLOWERS
# XMFP (A) and XMFN (B), 10 fingers each, by single fingers: D A BB AA BB AA BB AA BB AA BB A D.
# The drain strips on VDD are shared by A and B and every source strip serves one device, so IFP
# takes both end strips. The dummies are separate devices tied wholly to VSS.
set fol_y 2.85
set fol_mid [expr {$fol_y + 5.18}]
set fol_pitch 0.51
device XFOL $nmos -5.25 $fol_y w 10 l 0.13 nf 20 guard 0 topc 0 botc 0
proc finger_x {finger} {
    global fol_pitch
    return [expr {-4.845 + $fol_pitch * $finger}]
}
proc fol_strip_x {strip} {
    global fol_pitch
    return [expr {-5.1 + $fol_pitch * $strip}]
}

# gate tracks below, GP leaves to the left and GN to the right
# The tracks are 1 um apart because their coupling loads each gate with twice its value.
set gp_y [expr {$fol_y - 0.9}]
set gn_y [expr {$fol_y - 2.2}]
foreach {first last track} [list 0 0 $gp_y 1 2 $gn_y 3 4 $gp_y 5 6 $gn_y 7 8 $gp_y 9 10 $gn_y \
        11 12 $gp_y 13 14 $gn_y 15 16 $gp_y 17 18 $gn_y 19 19 $gp_y] {
    gate_group [expr {[finger_x $first] - 0.065}] [expr {[finger_x $last] + 0.065}] $fol_y $track
}

# source and drain straps over the upper half
set ifp_y [expr {$fol_mid + 1.3}]
set ifn_y [expr {$fol_mid + 2.8}]
set vdd_y [expr {$fol_mid + 4.2}]
for {set strip 0} {$strip <= 20} {incr strip} {
    set x [fol_strip_x $strip]
    if {$strip % 2} {
        via via2 $x $vdd_y 0.2 0.6
    } elseif {$strip % 4 == 0} {
        via via2 $x $ifp_y 0.2 0.8
    } else {
        via via2 $x $ifn_y 0.2 0.8
    }
}
set riser_x 7.0
rect m3 [expr {-$riser_x - 0.5}] [expr {$ifp_y - 0.5}] [expr {[fol_strip_x 20] + 0.1}] [expr {$ifp_y + 0.5}]
rect m3 [expr {[fol_strip_x 2] - 0.1}] [expr {$ifn_y - 0.5}] [expr {$riser_x + 0.5}] [expr {$ifn_y + 0.5}]
rect m3 [expr {[fol_strip_x 1] - 0.1}] [expr {$vdd_y - 0.4}] [expr {[fol_strip_x 19] + 0.1}] [expr {$vdd_y + 0.4}]
tag VDD m3 0 $vdd_y

# dummies, gates contacted above and everything strapped up to the VSS bar
set bar_y [expr {$fol_y + 11.1}]
foreach xd {-6.36 5.55} {                 ;# 0.3 um of field from the array
    device XFOLDUMMY[expr {$xd < 0 ? 0 : 1}] $nmos $xd $fol_y w 10 l 0.13 nf 1 guard 0 topc 0 botc 0
    set xc [expr {$xd + 0.405}]
    set top [expr {$fol_y + 10.36}]
    rect poly [expr {$xc - 0.15}] $top [expr {$xc + 0.15}] [expr {$top + 0.4}]
    via pc $xc [expr {$top + 0.22}]
    rect m1 [expr {$xd + 0.02}] [expr {$fol_y + 0.25}] [expr {$xd + 0.79}] [expr {$bar_y + 0.3}]
}

# SINKS
# XMSP (A) and XMSN (B), 24 fingers each in groups of two around their drains:
# D ABBA ABBA ABBA ABBA ABBA ABBA D. The end fingers are the dummies, with all terminals on VSS.
set sink_y [expr {$bar_y + 1.22}]
set sink_mid [expr {$sink_y + 1.18}]
set sink_pitch 0.88
set sink_strips 50
set last_drain [expr {$sink_strips - 2}]
proc sink_strip_x {strip} {
    global sink_pitch sink_strips
    return [expr {$sink_pitch * ($strip - $sink_strips / 2)}]
}
proc sink_finger_x {finger} {
    return [expr {[sink_strip_x $finger] + 0.44}]
}
device XSINK $nmos [expr {[sink_strip_x 0] - 0.15}] $sink_y w 2 l 0.5 nf $sink_strips guard 0 topc 0 botc 0

# VSINK bar above the real fingers
set gate_top [expr {$sink_y + 2.36}]
rect poly [expr {[sink_finger_x 1] - 0.25}] $gate_top [expr {[sink_finger_x $last_drain] + 0.25}] [expr {$gate_top + 0.4}]
for {set strip 2} {$strip <= $last_drain} {incr strip 2} {
    via pc [sink_strip_x $strip] [expr {$gate_top + 0.2}]
}
rect m1 [expr {[sink_strip_x 2] - 0.15}] [expr {$gate_top + 0.05}] [expr {[sink_strip_x $last_drain] + 0.15}] [expr {$gate_top + 0.35}]
tag VSINK m1 0 [expr {$gate_top + 0.2}]

# dummy gates below, to their outer strips
foreach finger [list 0 [expr {$sink_strips - 1}]] {
    set xc [sink_finger_x $finger]
    rect poly [expr {$xc - 0.25}] [expr {$sink_y - 0.4}] [expr {$xc + 0.25}] $sink_y
    via pc $xc [expr {$sink_y - 0.2}]
    set xs [expr {[sink_strip_x $finger] - 0.15}]
    rect m1 $xs [expr {$sink_y - 0.35}] [expr {$xs + 1.18}] [expr {$sink_y - 0.05}]
}

# sources down to the VSS bar, drains up to the output straps
set sink_ifp_y [expr {$sink_mid + 0.45}]
set sink_ifn_y [expr {$sink_mid - 0.45}]
for {set strip 0} {$strip <= $sink_strips} {incr strip} {
    set x [sink_strip_x $strip]
    set group [expr {($strip - 2) / 2}]
    if {$strip % 2 || $strip == 0 || $strip == $sink_strips} {
        rect m1 [expr {$x - 0.15}] [expr {$bar_y + 0.1}] [expr {$x + 0.15}] [expr {$sink_mid - 0.8}]
    } elseif {$group % 4 == 0 || $group % 4 == 3} {
        via via2 $x $sink_ifp_y 0.2 0.4
    } else {
        via via2 $x $sink_ifn_y 0.2 0.4
    }
}
rect m3 [sink_strip_x 2] [expr {$sink_ifp_y - 0.3}] [sink_strip_x $last_drain] [expr {$sink_ifp_y + 0.3}]
rect m3 [sink_strip_x 2] [expr {$sink_ifn_y - 0.3}] [sink_strip_x $last_drain] [expr {$sink_ifn_y + 0.3}]

# OUTPUTS
# One riser on each side from the follower sources to the sink drains, 1 um wide for the 0.24 mA.
foreach {side net follower_y sink_strap_y} [list -1 IFP $ifp_y $sink_ifp_y 1 IFN $ifn_y $sink_ifn_y] {
    set x [expr {$side * $riser_x}]
    rect m4 [expr {$x - 0.5}] [expr {$follower_y - 0.5}] [expr {$x + 0.5}] [expr {$sink_strap_y + 0.3}]
    via via3 $x $follower_y 0.8 0.8
    via via3 $x $sink_strap_y 0.8 0.4
    tag $net m4 $x [expr {$bar_y + 0.15}]
}

# SUBSTRATE RING
# The bar between the two arrays takes the sink sources and the follower dummies.
set ring_x [expr {[sink_strip_x $sink_strips] + 0.72}]
set ring_top [expr {$gate_top + 0.85}]
ring psc [expr {-$ring_x}] 0 $ring_x $ring_top
rect psd [expr {-$ring_x}] [expr {$bar_y - 0.1}] $ring_x [expr {$bar_y + 0.4}]
rect psc [expr {-$ring_x}] $bar_y $ring_x [expr {$bar_y + 0.3}]
tag VSS m1 [sink_strip_x 1] [expr {$bar_y + 0.6}]

# COUPLING CAPS
# XCP and XCN stand mirrored beside the ring, top plates on GP and GN and bottom plates on IFMP
# and IFMN. Each top plate is also the gate wire between the follower track below and the bias
# resistor above, both of which climb to TopMetal1 and land on it.
set cap_x [expr {$ring_x + 0.5}]
set cap_y -0.3
set cap_size 37.7
foreach {side plate cap} {-1 IFMP XCP 1 IFMN XCN} {
    set xc [expr {$side < 0 ? -$cap_x - $cap_size : $cap_x}]
    device $cap sg13g2::cap_cmim $xc $cap_y w 36.5 l 36.5 wmax 36.5 lmax 36.5
    set xo [expr {$side * ($cap_x + $cap_size - 0.3)}]
    set yo [expr {$cap_y + $cap_size / 2.0}]
    rect m5 [expr {$xo - 0.3}] [expr {$yo - 1.0}] [expr {$xo + 0.3}] [expr {$yo + 1.0}]
    tag $plate m5 $xo $yo
}

# Metal2 to TopMetal1 at x, y, stepping outward, with a TopMetal1 bar into the top plate.
proc plate_drop {side x y} {
    global cap_x
    set xt [stack 2 6 $x $y [expr {$side * 0.5}]]
    set xp [expr {$side * ($cap_x + 2.6)}]
    rect m6 [expr {min($xt, $xp) - 0.82}] [expr {$y - 0.82}] [expr {max($xt, $xp) + 0.82}] [expr {$y + 0.82}]
}

# GATE TRACKS
# GP runs straight out along its track and GN jogs up from its lower one, so both drop to the
# plates at the same height.
set drop_x [expr {$ring_x - 2.5}]
rect m2 [expr {-$drop_x - 0.15}] [expr {$gp_y - 0.15}] [expr {[finger_x 19] + 0.15}] [expr {$gp_y + 0.15}]
rect m2 [expr {[fol_strip_x 2] - 0.15}] [expr {$gn_y - 0.15}] [expr {$drop_x + 0.15}] [expr {$gn_y + 0.15}]
rect m2 [expr {$drop_x - 0.15}] [expr {$gn_y - 0.15}] [expr {$drop_x + 0.15}] [expr {$gp_y + 0.15}]
plate_drop -1 [expr {-$drop_x}] $gp_y
plate_drop 1 $drop_x $gp_y
tag GP m2 [expr {-$drop_x + 1.0}] $gp_y
tag GN m2 [expr {$drop_x - 1.0}] $gn_y

# GATE BIAS
# XRP and XRN lie in two rows above the ring with their gate ends outward, XRP's to the left in
# the lower row and XRN's to the right in the upper. VBUF loops from the right end of the lower row
# to the left end of the upper.
set res_length 39
set res_half [expr {($res_length + 0.86) / 2.0}]
set head_x [expr {$res_half - 0.19}]
set row_y [expr {$ring_top + 1.43}]
set row_pitch 1.5
set vbuf_y [expr {$row_y + $row_pitch + 1.0}]
foreach {side resistor y} [list -1 XRP $row_y 1 XRN [expr {$row_y + $row_pitch}]] {
    device $resistor sg13g2::rhigh [expr {-$res_half}] [expr {$y - 0.25}] w 0.5 l $res_length bar 0 guard 0
    select cell $resistor
    rotate 90                                       ;# the generator draws it upright
    set xh [expr {$side * $head_x}]
    rect m2 [expr {$xh - 0.2}] [expr {$y - 0.2}] [expr {$xh + 0.2}] [expr {$y + 0.2}]   ;# head alone is under M2.d
    plate_drop $side $xh $y
}
set loop_x [expr {$head_x + 1.26}]
rect m2 [expr {$head_x - 0.18}] [expr {$row_y - 0.15}] [expr {$loop_x + 0.15}] [expr {$row_y + 0.15}]
rect m2 [expr {$loop_x - 0.15}] [expr {$row_y - 0.15}] [expr {$loop_x + 0.15}] [expr {$vbuf_y + 0.15}]
rect m2 [expr {-$loop_x - 0.15}] [expr {$vbuf_y - 0.15}] [expr {$loop_x + 0.15}] [expr {$vbuf_y + 0.15}]
rect m2 [expr {-$loop_x - 0.15}] [expr {$row_y + $row_pitch - 0.15}] [expr {-$loop_x + 0.15}] [expr {$vbuf_y + 0.15}]
rect m2 [expr {-$loop_x - 0.15}] [expr {$row_y + $row_pitch - 0.15}] [expr {-$head_x + 0.18}] [expr {$row_y + $row_pitch + 0.15}]
tag VBUF m2 0 $vbuf_y

# OUTPUT
select top cell
puts "fd_ifbuf bounding box [box values]"
file mkdir build/layout
gds write build/layout/fd_ifbuf.gds
quit -noprompt
