# drawing primitives shared by the cell scripts (sourced, not a cell)

proc g {v} { return [expr {round($v * 200) / 200.0}] }

# device sizes from the schematic: name -> {finger width, l, fingers (nf times m)}
proc schematic_sizes {cell} {
    set schematic [open [file join [file dirname [file normalize [info script]]] .. cells $cell.sp]]
    set sizes [dict create]
    foreach line [split [read $schematic] "\n"] {
        if {![regexp {^X(\S+)\s} $line -> name]} continue
        set nf 1
        set m 1
        regexp {\snf=([0-9.]+)} $line -> nf
        regexp {\sm=([0-9]+)} $line -> m
        if {[regexp {\sw=([0-9.]+)\s+l=([0-9.]+)} $line -> w l]} {
            dict set sizes X$name [list [format %g [g [expr {$w / $nf}]]] [format %g $l] [expr {$nf * $m}]]
        }
    }
    close $schematic
    return $sizes
}

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# square contact of side s centred at x y, with its two metals
proc via {x y s lower cut upper {pad 0}} {
    set h [expr {$s / 2.0}]
    set p [expr {$h + $pad}]
    rect $lower [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $upper [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc via1 {x y} { via $x $y 0.26 metal1 via1 metal2 0.03 }
proc via2 {x y} { via $x $y 0.28 metal2 via2 metal3 0.045 }
proc via3 {x y} { via $x $y 0.32 metal3 via3 metal4 0.03 }

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make
}

# kit device centred at cx cy; gate contacts on side (n or s), strips run the other way
proc mos {name cell w l nf cx cy side} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [g $cx]um [g $cy]um
    identify $name
    set fb [cellname list property $cell FIXED_BBOX]
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    }
    # gate strap over every finger's contact
    set half [expr {(($nf - 1) * $pitch + $l) / 2.0}]
    if {$side eq "n"} {
        set y1 [expr {$cy + $w / 2.0 + 0.21}]; set y2 [expr {$cy + $w / 2.0 + 0.45}]
        set send [expr {$cy - $w / 2.0}]
    } else {
        set y1 [expr {$cy - $w / 2.0 - 0.45}]; set y2 [expr {$cy - $w / 2.0 - 0.21}]
        set send [expr {$cy + $w / 2.0}]
    }
    rect metal1 [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2
    set gy [expr {($y1 + $y2) / 2.0}]
    set ringx [expr {$cx + [lindex $fb 0] * 0.005}]
    set ringlo [expr {$cy + [lindex $fb 1] * 0.005}]
    set ringhi [expr {$cy + [lindex $fb 3] * 0.005}]
    set right [expr {$cx + [lindex $fb 2] * 0.005}]
    return [dict create cx $cx gy $gy strips $strips send $send ringx $ringx \
        ringlo $ringlo ringhi $ringhi right $right fb $fb]
}

# widen the extent of track key (in the global dict span) to take in x
proc reach {key x} {
    global span
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] a b
        dict set span $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}
