load lamqr_sw -force
snap internal

source [file join [file dirname [file normalize [info script]]] primitives.tcl]

# via rows: cut area inside, both metals 0.03 or 0.045 um beyond it
proc v1 {x1 y1 x2 y2} {
    foreach m {metal1 metal2} { rect $m [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}] }
    rect via1 $x1 $y1 $x2 $y2
}
proc v2 {x1 y1 x2 y2} {
    foreach m {metal2 metal3} { rect $m [expr {$x1 - 0.045}] [expr {$y1 - 0.045}] [expr {$x2 + 0.045}] [expr {$y2 + 0.045}] }
    rect via2 $x1 $y1 $x2 $y2
}
proc v1at {x y} { v1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }

# kit device with its diffusion's lower left corner at x0 y0; gate contacts on side t or b
proc dev {name type w l nf x0 y0 side} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 \
        w $w l $l nf $nf guard 0 topc [expr {$side eq "t"}] botc [expr {$side eq "b"}]]
    load $cell
    select top cell
    select clear
    select area mv[string index $type 0]diff
    set d [select bbox]
    select top cell
    select clear
    select area poly
    set p [select bbox]
    select clear
    load lamqr_sw
    set dx [expr {$x0 - [lindex $d 0] * 0.005}]
    set dy [expr {$y0 - [lindex $d 1] * 0.005}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [g $dx]um [g $dy]um
    identify $name
    set pitch [expr {$l + 0.29}]
    set strips {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x0 + 0.145 + $i * $pitch}]
        if {$i < $nf} { lappend gates [expr {$x0 + 0.29 + $l / 2.0 + $i * $pitch}] }
    }
    if {$side eq "t"} {
        set gy [expr {$dy + [lindex $p 3] * 0.005 - 0.165}]
    } else {
        set gy [expr {$dy + [lindex $p 1] * 0.005 + 0.165}]
    }
    return [dict create strips $strips gates $gates y0 $y0 y1 [expr {$y0 + $w}] gy $gy \
        x1 [expr {$x0 + 0.29 + $nf * $pitch}]]
}

# gate strap over every finger's contact, from x1 to x2
proc strap {d x1 x2} {
    set y [dict get $d gy]
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# via rows up strips i, i+2, ... of a switch, 0.26 um wide as the contact; n um at one end
proc strips {d first {n 0}} {
    set s [dict get $d strips]
    set y0 [dict get $d y0]
    set y1 [dict get $d y1]
    if {$n > 0} { set y0 [expr {$y1 - $n}] } elseif {$n < 0} { set y1 [expr {$y0 - $n}] }
    for {set i $first} {$i < [llength $s]} {incr i 2} {
        set x [lindex $s $i]
        foreach m {metal1 metal2} { rect $m [expr {$x - 0.13}] [expr {$y0 + 0.07}] [expr {$x + 0.13}] [expr {$y1 - 0.07}] }
        rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
    }
}

# strips i, i+2, ... of d carried on m1 and m2 to y
proc strapto {d first y {layers {metal1 metal2}}} {
    set s [dict get $d strips]
    set edge [expr {$y > [dict get $d y1] ? [dict get $d y1] - 0.1 : [dict get $d y0] + 0.1}]
    for {set i $first} {$i < [llength $s]} {incr i 2} {
        set x [lindex $s $i]
        foreach m $layers { rect $m [expr {$x - 0.13}] [expr {min($y, $edge)}] [expr {$x + 0.13}] [expr {max($y, $edge)}] }
    }
}

# tap ring, 0.29 um of diffusion inside x1 y1 x2 y2, contacted all round on li and m1
proc ring {diff cont x1 y1 x2 y2} {
    set t 0.29
    set c [expr {$t / 2.0}]
    rect $diff $x1 $y1 $x2 [expr {$y1 + $t}]
    rect $diff $x1 [expr {$y2 - $t}] $x2 $y2
    rect $diff $x1 $y1 [expr {$x1 + $t}] $y2
    rect $diff [expr {$x2 - $t}] $y1 $x2 $y2
    foreach y [list [expr {$y1 + $c}] [expr {$y2 - $c}]] {
        rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        rect metal1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
        foreach l [list $cont viali] {
            rect $l [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
        }
    }
    foreach x [list [expr {$x1 + $c}] [expr {$x2 - $c}]] {
        rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
        foreach l [list $cont viali] {
            rect $l [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
        }
    }
}

# quench switch under its cascode: QX a bar between the two
set mq  [dev XMQ  nfet 10 0.5 6 -2.515 0.0  b]
set mcn [dev XMCN nfet 10 0.5 6 -2.515 11.2 t]
strips $mq 0 -2
# strips meet m2 only near their bus or plate, for less coupling to QX and RX
strips $mcn 1 2
rect metal1 -2.53 10.2 2.53 11.0
rect metal2 -2.53 10.2 2.53 11.0
v1 -2.47 10.33 2.47 10.87
strapto $mq 1 10.2 metal1
strapto $mcn 0 11.0 metal1

# keeper mirror: cascode, NB mirror, EN3 switch, stacked beside the cascode
set mkc [dev XMKC nfet 1   0.5 1 4.405 20.2 t]
set mkn [dev XMKN nfet 1.6 1   1 3.115 18.0 b]
set mke [dev XMKE nfet 2   0.5 1 3.115 15.0 b]
# KM on m1, KS on m2 past the mirror's gate
set x [lindex [dict get $mkc strips] 0]
rect metal1 [expr {$x - 0.115}] 19.5 [expr {$x + 0.115}] 20.3
set x [lindex [dict get $mke strips] 0]
v1 [expr {$x - 0.13}] 18.1 [expr {$x + 0.13}] 19.5
v1 [expr {$x - 0.13}] 15.5 [expr {$x + 0.13}] 16.9
rect metal2 [expr {$x - 0.13}] 16.9 [expr {$x + 0.13}] 18.1

# reset switch over its cascode: RX a bar between, out to the keeper
set mcp [dev XMCP pfet 12 0.5 4 -1.725 25.4 b]
set mr  [dev XMR  pfet 12 0.5 4 -1.725 38.6 t]
strips $mcp 1 -2
strips $mr 0 2
set xk [lindex [dict get [set mk [dev XMK pfet 20 0.5 1 2.525 28.0 b]] strips] 0]
set mkd [dev XMKD pfet 20 0.5 1 4.405 28.0 b]
rect metal1 -1.74 37.6 [expr {$xk + 0.16}] 38.4
rect metal2 -1.74 37.6 1.74 38.4
v1 -1.68 37.73 1.68 38.27
strapto $mcp 0 37.6 metal1
strapto $mr 1 38.4 metal1

# turn-off compensation, sizes from the schematic: MCB beside the reset switch's top,
# CM over the switch just above RX, the CB resistor outside the well
set sp [open [file join [file dirname [file normalize [info script]]] .. cells lamqr_sw.sp]]
set sizes [dict create]
foreach line [split [read $sp] "\n"] {
    if {[regexp {^(X\S+)\s.*\sw=([0-9.]+)\s+l=([0-9.]+)} $line -> name w l]} { dict set sizes $name [list $w $l] }
}
close $sp
lassign [dict get $sizes XMCB] w l
set mcb [dev XMCB pfet $w $l 1 -3.45 [expr {50.6 - $w}] t]
# CM 1.4 um clear of the RX via stack
lassign [dict get $sizes XCM] w l
set cm [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
load $cm
select top cell
select clear
select area mimcap
set c [select bbox]
select clear
load lamqr_sw
box 0 0 0 0
getcell $cm child 0 0 parent [g [expr {-2.33 - [lindex $c 0] * 0.005}]]um [g [expr {39.7 - [lindex $c 1] * 0.005}]]um
identify XCM
set ycb [expr {39.7 + $l - 0.05}]
lassign [dict get $sizes XRCB] w l
set rcb [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $l guard 0]
box 0 0 0 0
getcell $rcb child 0 0 parent -5.9um [g [expr {$ycb - $l / 2.0 - 1.0}]]um
identify XRCB
set yr [expr {$ycb - $l - 2.0}]
strips $mcb 1 2
strapto $mcb 1 51.3 metal2
strapto $mcb 0 [expr {$ycb - 0.13}] metal1
# RX: one via stack on the bar up to CM's top plate
v2 -0.45 37.73 0.45 38.27
rect via3 -0.4 37.7 0.4 38.3
rect metal3 -0.46 37.64 0.46 38.36
rect metal4 -0.46 37.64 0.46 40.2
# CB: MCB's drain and the resistor's top to a tab of CM's bottom plate
v1at -3.305 $ycb
v2 -3.445 [expr {$ycb - 0.14}] -3.165 [expr {$ycb + 0.14}]
rect metal3 -3.5 [expr {$ycb - 0.25}] -2.4 [expr {$ycb + 0.25}]
v1at -5.9 $ycb
rect metal2 -6.06 [expr {$ycb - 0.16}] -3.305 [expr {$ycb + 0.16}]

# guard rings: p+ at VSS round the NMOS, n+ at VDD6 round the PMOS in its well
ring mvpsubdiff mvpsubdiffcont -4.3 -1.3 6.6 22.29
ring mvnsubdiff mvnsubdiffcont -4.3 24.33 6.6 51.74
rect nwell -4.63 24.0 6.93 52.07

# VSS: bus on m2 and m3 over the ring's lower side
rect metal2 -4.3 -1.75 6.6 -0.6
v1 -4.0 -1.285 6.3 -1.025
v2 -4.0 -1.6 6.3 -0.75
strapto $mq 0 -0.6 metal2
# the EN3 switch's source to the ring's right side
set x [lindex [dict get $mke strips] 1]
v1 [expr {$x - 0.13}] 15.5 [expr {$x + 0.13}] 16.5
rect metal2 $x 15.5 6.455 16.5
v1 6.325 15.6 6.585 16.4

# VDD6: bus on m2 and m3 over the ring's upper side
rect metal2 -4.63 51.3 6.93 52.8
v1 -4.0 51.465 6.3 51.725
v2 -4.0 51.6 6.3 52.6
strapto $mr 0 51.3 metal2
foreach d [list $mk $mkd] i {1 0} {
    set x [lindex [dict get $d strips] $i]
    rect metal1 [expr {$x - 0.16}] 47.9 [expr {$x + 0.16}] 51.6
}

# CAT: one plate between the two cascodes
rect metal2 -2.53 21.45 2.53 25.15
strapto $mcn 1 21.45 metal2
strapto $mcp 1 25.15 metal2

# gates
# QG
strap $mq -3.46 2.2
v1at -3.3 [dict get $mq gy]
pin QG metal2 -5.4 [expr {[dict get $mq gy] - 0.16}] -3.14 [expr {[dict get $mq gy] + 0.16}]
# VDD3: both cascodes and the keeper's cascode
strap $mcn -3.46 [expr {[lindex [dict get $mkc gates] 0] + 0.23}]
strap $mcp -3.46 1.4
v1at -3.3 [dict get $mcn gy]
v1at -3.3 [dict get $mcp gy]
rect metal2 -3.46 [dict get $mcn gy] -3.14 [dict get $mcp gy]
pin VDD3 metal2 -5.4 22.9 -3.14 23.5
rect metal2 -6.06 22.9 -5.4 23.5
rect metal2 -6.06 22.9 -5.74 [expr {$yr + 0.16}]
v1at -5.9 $yr
# RSTG
strap $mr -3.46 1.4
v1at -3.3 [dict get $mr gy]
pin RSTG metal2 -5.4 [expr {[dict get $mr gy] - 0.16}] -3.14 [expr {[dict get $mr gy] + 0.16}]
# EN3 and NB, off their gate contacts to the right
foreach {d net} [list $mke EN3 $mkn NB] {
    set x [lindex [dict get $d gates] 0]
    set y [dict get $d gy]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    pin $net metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] 7.6 [expr {$y + 0.13}]
}
# KG: the diode and keeper gates, the diode's drain, down to the cascode's drain
set xg [lindex [dict get $mkd strips] 1]
strap $mk [expr {[lindex [dict get $mk gates] 0] - 0.23}] [expr {$xg + 0.16}]
rect metal1 [expr {$xg - 0.16}] [expr {[dict get $mk gy] - 0.115}] [expr {$xg + 0.16}] 28.1
v1 [expr {$xg - 0.13}] 28.1 [expr {$xg + 0.13}] 28.9
set x [lindex [dict get $mkc strips] 1]
v1 [expr {$x - 0.13}] 20.3 [expr {$x + 0.13}] 21.1
rect metal2 [expr {$x - 0.16}] 20.27 [expr {$x + 0.16}] 28.93

# the other ports on their nets
pin QX metal2 -5.4 10.2 -2.53 11.0
pin CAT metal2 -2.53 22.9 2.53 23.7
pin VDD6 metal2 1.5 51.3 6.93 52.8
pin VSS metal2 1.5 -1.75 6.6 -0.6

select top cell
gds write lamqr_sw.gds
quit -noprompt
