# HELPERS
# Coordinates are in microns, with the axis of symmetry at x = 0.
source [file join [file dirname [info script]] draw.tcl]

# A generator cell placed with its own origin, the centre of the gate, at (x, y).
proc place {name generator x y args} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$args doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    box values $x $y $x $y
    getcell $cell child 0 0
}

# NMOS have their gate contact on top and PMOS below, both facing the gate channel between them.
proc mos {name type x w l nf} {
    global devices row
    set common [list w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
    set generator sg13g2::sg13_lv_[expr {$type eq "n" ? "nmos" : "pmos"}]
    set side [expr {$type eq "n" ? -1 : 1}]
    set edge [expr {$type eq "n" ? $row(n) : $row(p)}]
    if {$w < 0.3} {
        # The generator's gate contact on a dogbone device lies 0.145 um from the source and
        # drain metal (M1.b), so these get their own contact in the middle of the gate.
        set y [expr {$edge + $side * 0.6}]
        place $name $generator $x $y {*}$common topc 0 botc 0
        rect poly [expr {$x - 0.3}] [expr {min($y - $side * 0.2, $edge + $side * 0.07)}] \
            [expr {$x + 0.3}] [expr {max($y - $side * 0.2, $edge + $side * 0.07)}]
        box values [expr {$x - 0.15}] [expr {min($edge + $side * 0.07, $edge + $side * 0.37)}] \
            [expr {$x + 0.15}] [expr {max($edge + $side * 0.07, $edge + $side * 0.37)}]
        paint pc
        set offset 0
        set pitch [expr {$l + 0.44}]
    } else {
        set y [expr {$edge + $side * ($w / 2.0 + 0.275)}]
        place $name $generator $x $y {*}$common topc [expr {$type eq "n"}] botc [expr {$type eq "p"}]
        set offset 0.095
        set pitch [expr {$l + 0.38}]
    }
    dict set devices $name [list $type $x $y $nf $pitch [expr {$side * $offset}]]
}

proc strip {name k} {
    global devices
    lassign [dict get $devices $name] type x y nf pitch offset
    set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
    set ys [expr {$y + $offset}]
    return [list $xs $ys]
}

# Source or drain strip k run out of the device to a Metal2 landing at y.
proc land {name k y} {
    lassign [strip $name $k] xs ys
    rect m1 [expr {$xs - 0.13}] [expr {min($y, $ys)}] [expr {$xs + 0.13}] [expr {max($y, $ys)}]
    via via1 $xs $y
    return $xs
}

proc supply {name k} {
    global devices row
    lassign [strip $name $k] xs ys
    set yr [expr {[lindex [dict get $devices $name] 0] eq "n" ? $row(vss) : $row(vdd)}]
    rect m1 [expr {$xs - 0.13}] [expr {min($yr, $ys)}] [expr {$xs + 0.13}] [expr {max($yr, $ys)}]
}

proc strap {y args} {
    set xs [lsort -real $args]
    rect m2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
}

# GATE CHANNEL
# Each net has one Metal3 track, reached by Metal2 stubs.
proc to_track {net x y} {
    global row track_x
    set yt $row(track,$net)
    rect m2 [expr {$x - 0.15}] [expr {min($y, $yt)}] [expr {$x + 0.15}] [expr {max($y, $yt)}]
    via via2 $x $yt
    lappend track_x($net) $x
}

proc gate {name net} {
    global devices row
    lassign [dict get $devices $name] type x
    if {$type eq "n"} {
        rect m1 [expr {$x - 0.15}] [expr {$row(n) - 0.2}] [expr {$x + 0.15}] [expr {$row(jn) + 0.15}]
        via via1 $x $row(jn)
        to_track $net $x $row(jn)
    } else {
        rect m1 [expr {$x - 0.15}] [expr {$row(jp) - 0.15}] [expr {$x + 0.15}] [expr {$row(p) + 0.2}]
        via via1 $x $row(jp)
        to_track $net $x $row(jp)
    }
}

# One gate line through the channel for an NMOS and the PMOS above it, jogged to the
# source side for its stub, because the drain stubs run beside the line.
proc gate_pair {name net} {
    global devices row
    set x [lindex [dict get $devices $name] 1]
    rect m1 [expr {$x - 0.15}] [expr {$row(n) - 0.2}] [expr {$x + 0.15}] [expr {$row(p) + 0.2}]
    rect m1 [expr {$x - 0.75}] [expr {$row(jn) - 0.15}] [expr {$x + 0.15}] [expr {$row(jn) + 0.15}]
    via via1 [expr {$x - 0.6}] $row(jn)
    to_track $net [expr {$x - 0.6}] $row(jn)
}

proc start_row {y0 tracks wide_pmos levels} {
    global row track_x track_labels
    set track_labels {}
    array unset row
    array unset track_x
    set row(vss) [expr {$y0 + 0.15}]
    set row(l3) [expr {$y0 + 1.0}]
    set row(l2) [expr {$y0 + 1.6}]
    set row(l1) [expr {$y0 + 2.2}]
    set row(n) [expr {$y0 + 6.9}]
    set row(jn) [expr {$row(n) + 0.35}]
    set index 0
    foreach net $tracks {
        foreach name [split $net |] {
            set row(track,$name) [expr {$row(n) + 0.9 + 0.6 * $index}]
        }
        incr index
    }
    set row(p) [expr {$row(n) + 1.2 + 0.6 * $index}]
    set row(jp) [expr {$row(p) - 0.35}]
    set row(t1) [expr {$row(p) + $wide_pmos + 0.8}]
    set row(t2) [expr {$row(t1) + 0.6}]
    set row(t3) [expr {$row(t2) + 0.6}]
    set row(vdd) [expr {$row(t$levels) + 0.65}]
}

# A track named in the top cell at x, clear of its vias.
proc track_label {net x} {
    global track_x track_labels
    lappend track_x($net) $x
    lappend track_labels $net $x
}

proc end_row {} {
    global row track_x track_labels
    foreach net [array names track_x] {
        set xs [lsort -real $track_x($net)]
        set yt $row(track,$net)
        rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$yt - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$yt + 0.15}]
    }
    foreach {net x} $track_labels {
        tag $net m3 $x $row(track,$net)
    }
    set track_labels {}
}

# GATING CELLS
# NAND of TEST_EN and the sense input, its stack joined under the devices on Metal1.
proc nand {prefix x sense out size} {
    global row
    set x1 [expr {$x + 1.4}]
    mos ${prefix}N2 n $x {*}$size 1
    mos ${prefix}P2 p $x {*}$size 1
    mos ${prefix}N1 n $x1 {*}$size 1
    mos ${prefix}P1 p $x1 {*}$size 1
    gate_pair ${prefix}N2 $sense
    gate_pair ${prefix}N1 TEST_EN
    supply ${prefix}N2 0
    supply ${prefix}P2 0
    supply ${prefix}P1 0
    set xa [lindex [strip ${prefix}N2 1] 0]
    set xb [lindex [strip ${prefix}N1 0] 0]
    foreach {name k} [list ${prefix}N2 1 ${prefix}N1 0] {
        lassign [strip $name $k] xs ys
        rect m1 [expr {$xs - 0.13}] [expr {$row(l2) - 0.15}] [expr {$xs + 0.13}] $ys
    }
    rect m1 [expr {$xa - 0.13}] [expr {$row(l2) - 0.15}] [expr {$xb + 0.13}] [expr {$row(l2) + 0.15}]
    to_track $out [land ${prefix}N1 1 $row(l2)] $row(l2)
    to_track $out [land ${prefix}P1 1 $row(t1)] $row(t1)
    to_track $out [land ${prefix}P2 1 $row(t1)] $row(t1)
}

proc inverter {nname pname x nsize psize in out} {
    global row
    mos $nname n $x {*}$nsize 1
    mos $pname p $x {*}$psize 1
    gate_pair $nname $in
    supply $nname 0
    supply $pname 0
    to_track $out [land $nname 1 $row(l2)] $row(l2)
    to_track $out [land $pname 1 $row(t1)] $row(t1)
}

# NAND, slow-fall series gate driver, slow-rise hold and shunt driver.
proc gating {prefix x sense off on hold shunt} {
    nand XM${prefix} $x $sense $off {0.5 0.13}
    inverter XM${prefix}N3 XM${prefix}P3 [expr {$x + 3.45}] {0.3 2} {1 0.13} $off $on
    inverter XM${prefix}N4 XM${prefix}P4 [expr {$x + 5.8}] {0.5 0.13} {0.15 2} $off $hold
    inverter XM${prefix}N5 XM${prefix}P5 [expr {$x + 8.15}] {0.3 0.13} {1 0.13} $hold $shunt
}

# SUPPLY RAILS
# A p-tap strip under every row, and an n-tap strip on top of the PMOS well. Magic centres
# the contact cuts in a strip with no border, so each strip is cut to a length that leaves
# 0.08 um of diffusion beyond its end cuts (Cnt.c).
proc tap_strip {type x1 x2 y} {
    set length [expr {floor(($x2 - $x1 + 0.02) / 0.34) * 0.34 - 0.02}]
    set x [expr {($x1 + $x2 - $length) / 2.0}]
    rect $type $x [expr {$y - 0.15}] [expr {$x + $length}] [expr {$y + 0.15}]
}

proc rails {y0 x_vss x_vdd well} {
    global row
    tap_strip psc -$x_vss $x_vss $row(vss)
    rect m1 -$x_vss [expr {$y0 - 0.05}] $x_vss [expr {$y0 + 0.35}]
    lassign $x_vdd left right
    lassign $well well_left well_right well_bottom
    rect nwell $well_left $well_bottom $well_right [expr {$row(vdd) + 0.65}]
    tap_strip nsc [expr {$well_left + 0.4}] [expr {$well_right - 0.4}] $row(vdd)
    rect m1 $left [expr {$row(vdd) - 0.2}] $right [expr {$row(vdd) + 0.2}]
}

# T-SWITCH TAPS
# The P taps sit at x < 0 and the N taps are their mirror images at x > 0, so both gates of a
# pair see the same switch capacitance. The gating logic is in the middle between them.
# Bus-side NMOS nearest the bus spine, then the shunt, then the node-side switch.
# Under the NMOS: mid on level 1, the tapped node on level 2, the bus on level 3.
# Over the PMOS the same levels in mirror order.
set spine 13.5
proc tap {s p tap d_bus size_bus d_node} {
    global row spine
    set P [string toupper $p]
    set T [string toupper [string index $tap 0]]
    set xb [expr {$s * $d_bus}]
    set xsh [expr {$s * ($d_bus + ($tap eq "lo" ? 2.3 : 1.7))}]
    set xn [expr {$s * $d_node}]
    set nf_bus [lindex $size_bus 2]
    mos XS${T}${P}2N n $xb {*}$size_bus
    mos XS${T}${P}SH n $xsh 2 0.13 1
    mos XS${T}${P}1N n $xn 4 0.3 2
    gate XS${T}${P}2N ${tap}_on
    gate XS${T}${P}SH ${tap}_shunt
    gate XS${T}${P}1N ${tap}_on

    set mid {}
    set bus {}
    for {set k 0} {$k <= $nf_bus} {incr k} {
        if {$k % 2} {
            lappend mid [land XS${T}${P}2N $k $row(l1)]
        } else {
            lappend bus [land XS${T}${P}2N $k $row(l3)]
        }
    }
    set inner [expr {$s < 0 ? 1 : 0}]
    supply XS${T}${P}SH $inner
    lappend mid [land XS${T}${P}SH [expr {1 - $inner}] $row(l1)]
    lappend mid [land XS${T}${P}1N 1 $row(l1)]
    set mid [lsort -real $mid]
    set node [list [land XS${T}${P}1N 0 $row(l2)] [land XS${T}${P}1N 2 $row(l2)]]
    strap $row(l1) {*}$mid
    strap $row(l3) [expr {$s * ($spine + 0.5)}] {*}$bus
    stack 2 4 [expr {$s * ($spine + 0.5)}] $row(l3) [expr {-$s * 0.5}]
    tag ${tap}_${p}_mid m2 [expr {([lindex $mid 0] + [lindex $mid 1]) / 2.0}] $row(l1)
    if {$tap eq "lo"} {
        return $node
    }

    mos XS${T}${P}2P p $xb 3 0.13 2
    mos XS${T}${P}1P p $xn 3 0.13 2
    gate XS${T}${P}2P ${tap}_off
    gate XS${T}${P}1P ${tap}_off
    strap $row(t1) [land XS${T}${P}2P 1 $row(t1)] [land XS${T}${P}1P 1 $row(t1)]
    strap $row(t3) [expr {$s * ($spine + 0.5)}] [land XS${T}${P}2P 0 $row(t3)] [land XS${T}${P}2P 2 $row(t3)]
    stack 2 4 [expr {$s * ($spine + 0.5)}] $row(t3) [expr {-$s * 0.5}]

    # mid and the tapped node cross from the NMOS levels to the PMOS levels on Metal4
    set x_mid [expr {$s * ($d_node - 1.15)}]
    set x_node [expr {$s * ($d_node + 1.1)}]
    foreach {x level_n level_p} [list $x_mid l1 t1 $x_node l2 t2] {
        set x4 [stack 2 4 $x $row($level_n) [expr {$s * 0.5}]]
        stack 2 4 $x $row($level_p) [expr {$s * 0.5}]
        rect m4 [expr {$x4 - 0.2}] [expr {$row($level_n) - 0.15}] [expr {$x4 + 0.2}] [expr {$row($level_p) + 0.15}]
    }
    strap $row(t2) $x_node [land XS${T}${P}1P 0 $row(t2)] [land XS${T}${P}1P 2 $row(t2)]
    return [concat $node $x_node]
}

# Input resistor of an RF or IF tap, the node end on level 2 and the pin end above.
proc input_resistor {name pin x l} {
    global row
    set head [expr {$l / 2.0 + 0.24}]
    place $name sg13g2::rppd $x [expr {$row(l2) + $head}] w 0.5 l $l bar 0 guard 0
    pin $pin $x [expr {$row(l2) + 2 * $head}]
}

# A port on a resistor head, which needs its own Metal2 in the top cell.
proc pin {net x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    tag $net m2 $x $y
}

drc off
load fd_testsw
set devices [dict create]

# ROW 1, RF AND IF
# RF gating left of the axis and IF gating right of it, the taps outside both.
start_row 0 {TEST_EN SNS_RF|RD_IF rf_on if_on rf_shunt if_shunt rf_hold|if_hold rf_off if_off} 3 3
gating R -9.8 SNS_RF rf_off rf_on rf_hold rf_shunt
gating I 1.0 RD_IF if_off if_on if_hold if_shunt
foreach {s p} {-1 p 1 n} {
    set P [string toupper $p]
    foreach {tap d_bus d_node d_resistor} {rf 15.3 18.9 21.5 if 23.5 27.1 29.7} {
        set node [tap $s $p $tap $d_bus {2 0.13 2} $d_node]
        set xr [expr {$s * $d_resistor}]
        strap $row(l2) {*}$node $xr
        tag ${tap}_${p}_in m2 [expr {$s * $d_node}] $row(l2)
        input_resistor XR[string toupper [string index $tap 0]]$P \
            [expr {$tap eq "rf" ? "RFG$P" : "IFM$P"}] $xr 9.5
    }
    stack 1 5 [expr {$s * 11.0}] $row(vss) [expr {-$s * 0.5}]
}
rails 0 31.0 {-28.0 28.0} [list -28.4 28.4 [expr {$row(p) + 0.05}]]
stack 1 4 0 $row(vdd) 0.5
set vdd_low $row(vdd)

# labels on the rails' bare Metal1, off the tap contacts
rect m1 -32.0 -0.05 -31.0 0.35
tag VSS m1 -31.5 0.15
track_label SNS_RF -11.1
track_label RD_IF 1.1
track_label rf_on -12.0
track_label if_on -12.0
set ten_low $row(track,TEST_EN)
end_row

# ROW 2, LO AND BIAS_OFF
start_row 21.0 {TEST_EN SNS_LO|BIAS_OFF_IN lo_on lo_shunt lo_hold|BIAS_OFF lo_off|bias_off_b} 2 1
gating L -11.0 SNS_LO lo_off lo_on lo_hold lo_shunt
nand XMB -1.0 BIAS_OFF_IN bias_off_b {0.5 0.13}
inverter XMBN3 XMBP3 1.8 {1 0.13} {2 0.13} bias_off_b BIAS_OFF

# TEST_EN pull-down, its gate straight up to VDD
mos XMPD n 7.5 0.15 8 1
supply XMPD 1
to_track TEST_EN [land XMPD 0 $row(l2)] $row(l2)
rails 21.0 22.0 {-12.2 8.0} [list -12.6 3.0 [expr {$row(p) + 0.05}]]
rect m1 7.35 [expr {$row(n) - 0.2}] 7.65 $row(vdd)

foreach {s p} {-1 p 1 n} {
    set P [string toupper $p]
    set node [tap $s $p lo 15.7 {4 0.13 4} 20.0]
    set x4 [expr {$s * 32.0}]
    strap $row(l2) {*}$node [expr {$s * 31.5}]
    tag lo_${p}_in m2 [expr {$s * 20.0}] $row(l2)
    stack 2 4 [expr {$s * 31.5}] $row(l2) [expr {$s * 0.5}]

    # LO input resistor beside both rows, node end on top
    place XRL$P sg13g2::rppd [expr {$s * 33.0}] 17.74 w 0.5 l 33.2 bar 0 guard 0
    pin LOG$P [expr {$s * 33.0}] 0.9
    rect m2 [expr {$s * 33.0 - 0.2}] 34.38 [expr {$s * 33.0 + 0.2}] 34.78
    stack 2 4 [expr {$s * 33.0}] 34.58 [expr {-$s * 1.0}]

    # LO filter MIM over the block, its bottom plate on VSS. The generator stops at 30 um a side,
    # so its limit is raised, and the top plate leaves above the bottom plate's edge.
    place XCL$P sg13g2::cap_cmim [expr {$s * 19.2}] 18.35 w 36.5 l 36.5 wmax 36.5 lmax 36.5
    set xt [stack 4 6 $x4 38.8 [expr {-$s * 1.0}]]
    rect m6 [expr {$xt - 0.82}] 35.5 [expr {$xt + 0.82}] 39.62
    rect m4 [expr {$x4 - 0.2}] [expr {$row(l2) - 0.15}] [expr {$x4 + 0.2}] 38.95
    stack 1 5 [expr {$s * 12.3}] $row(vss) [expr {-$s * 0.5}]
}
stack 1 4 0 $row(vdd) 0.5
rect m4 0.8 $vdd_low 1.2 $row(vdd)
stack 3 4 -0.6 $ten_low 0
stack 3 4 -0.6 $row(track,TEST_EN) 0
rect m4 -0.8 $ten_low -0.4 $row(track,TEST_EN)
tag VDD m1 5.0 $row(vdd)
track_label TEST_EN -3.0
track_label SNS_LO -12.3
track_label BIAS_OFF_IN -2.3
track_label BIAS_OFF 2.8
track_label lo_on -12.0
end_row

# BUS SPINES
foreach {s net} {-1 ATBP 1 ATBN} {
    rect m4 [expr {$s * $spine - 0.2}] 0.85 [expr {$s * $spine + 0.2}] 22.15
    tag $net m4 [expr {$s * $spine}] 10.0
}

# OUTPUT
select top cell
puts "fd_testsw bounding box [box values]"
file mkdir build/layout
gds write build/layout/fd_testsw.gds
quit -noprompt
