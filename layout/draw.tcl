# DRAWING PROCEDURES
# Shared by every block script. Coordinates are in microns.
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Paints a via box centred on (x, y) together with both metals around it.
proc via {type x y {w 0.3} {h 0.3}} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    box values [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    paint $type
}

# Magic keeps one contact type per tile, so the cuts of a stack step sideways by dx.
proc stack {from to x y dx} {
    set cuts {via1 via2 via3 via4 via5}
    set metals {m1 m2 m3 m4 m5 m6}
    for {set level $from} {$level < $to} {incr level} {
        set cut [lindex $cuts [expr {$level - 1}]]
        set lower [lindex $metals [expr {$level - 1}]]
        set upper [lindex $metals $level]
        if {$level == 5} {
            rect m5 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
            via via5 $x $y 0.62 0.62
            rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        } else {
            via $cut $x $y
        }
        if {$level < $to - 1} {
            set next [expr {$x + $dx}]
            set width [expr {$level == 4 ? 0.82 : 0.15}]
            rect $upper [expr {min($x, $next) - $width}] [expr {$y - 0.15}] \
                [expr {max($x, $next) + $width}] [expr {$y + 0.15}]
            set x $next
        }
    }
    return $x
}

proc device {name generator x y args} {
    box values $x $y $x $y
    magic::gencell $generator $name {*}$args doports 0
}

proc tag {net layer x y} {
    box values $x $y $x $y
    label $net c $layer
}

# Tap ring of contact strips, given its inner edges.
proc ring {type x1 y1 x2 y2} {
    rect $type [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] $y1
    rect $type [expr {$x1 - 0.3}] $y2 [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect $type [expr {$x1 - 0.3}] $y1 $x1 $y2
    rect $type $x2 $y1 [expr {$x2 + 0.3}] $y2
}

# Metal1 bars that tie every terminal of a dummy bleed leg (switch, R_tune, VTR copy) to a VSS bar
# from bar_left to bar_right, for the leg columns of fd_trim and of the trim reference in fd_bias.
proc dummy_leg {cx bar_left bar_right ring_top switch_y res_y res_top mirror_y} {
    set left [expr {min($bar_left, $cx - 0.84)}]
    set right [expr {max($bar_right, $cx + 0.84)}]
    rect m1 $bar_left -0.3 $bar_right [expr {$ring_top + 0.3}]
    rect m1 [expr {min($bar_left, $cx - 0.385)}] -0.3 [expr {max($bar_right, $cx + 0.385)}] [expr {$switch_y + 1.205}]
    rect m1 [expr {min($bar_left, $cx - 0.48)}] [expr {$res_y + 0.045}] [expr {max($bar_right, $cx + 0.48)}] [expr {$res_y + 0.335}]
    rect m1 [expr {min($bar_left, $cx - 0.48)}] [expr {$res_top - 0.335}] [expr {max($bar_right, $cx + 0.48)}] [expr {$res_top - 0.045}]
    rect m1 $left [expr {$mirror_y - 1.025}] $right [expr {$mirror_y + 1.205}]
}
