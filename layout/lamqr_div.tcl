load lamqr_div -force
snap internal

source [file join [file dirname [file normalize [info script]]] primitives.tcl]

set sizes [schematic_sizes lamqr_div]

proc via4 {x y} { via $x $y 1.18 metal4 via4 metal5 0.12 }

# m1 riser from y1 to a via1 on the met2 track at y2
proc riser {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
    via1 $x $y2
}

# capacitors: 5 x 5 unit array, the inner 3 x 3 active
# C2 on two opposite corners of the centre block, C1 on its other six, a dummy at the centre:
# both centroids at the centre
set px 5.4
set py 4.0
lassign [dict get $sizes XC1A] cw cl
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cw l $cl]
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        set x [expr {$c * $px}]
        set y [expr {$r * $py}]
        box 0 0 0 0
        getcell $unit child 0 0 parent [g $x]um [g $y]um
        if {$r == 0 || $r == 4 || $c == 0 || $c == 4 || ($r == 2 && $c == 2)} {
            identify XCD${r}${c}
            set net VSS
            # dummy (the ring and the centre): top plate tied to its own bottom plate
            rect metal4 [expr {$x + 0.12}] [expr {$y - 0.3}] [expr {$x + 1.475}] [expr {$y + 0.3}]
        } elseif {$r == $c} {
            identify XC2${r}${c}
            set net VSS
        } else {
            identify XC1${r}${c}
            set net CAT
        }
        # bottom plate (met4 strip at the right) up or down to its row-gap track
        set up [expr {($r == 0) || ($r == 4) || ($net eq "CAT" && $r != 2) || ($net eq "VSS" && $r == 2)}]
        if {$up} {
            rect metal4 [expr {$x + 1.475}] [expr {$y}] [expr {$x + 1.955}] [expr {$y + 2.3}]
        } else {
            rect metal4 [expr {$x + 1.475}] [expr {$y - 2.3}] [expr {$x + 1.955}] [expr {$y}]
        }
        # top plate of an active unit to SENSE on met5, through a via beside its contact
        if {!($r == 0 || $r == 4 || $c == 0 || $c == 4 || ($r == 2 && $c == 2))} {
            rect metal4 [expr {$x - 2.83}] [expr {$y - 0.62}] [expr {$x - 1.58}] [expr {$y + 0.62}]
            via4 [expr {$x - 2.21}] $y
        }
    }
}

# row-gap tracks on met4: VSS to the left spine, CAT to the right one
set xl -3.0
set xr [expr {4 * $px + 2.4}]
foreach {gap net} {0 VSS 1 CAT 2 VSS 3 CAT 4 VSS} {
    set y [expr {$gap * $py + 2.0}]
    if {$net eq "VSS"} {
        rect metal4 $xl [expr {$y - 0.3}] [expr {4 * $px + 1.955}] [expr {$y + 0.3}]
    } else {
        rect metal4 [expr {$px + 1.475}] [expr {$y - 0.3}] [expr {$xr + 0.6}] [expr {$y + 0.3}]
    }
}
rect metal4 $xl -3.4 [expr {$xl + 0.6}] [expr {4 * $py + 2.3}]
pin CAT metal4 $xr [expr {$py + 1.7}] [expr {$xr + 0.6}] [expr {3 * $py + 2.3}]

# SENSE: one met5 strip a row, joined at the left
for {set r 1} {$r <= 3} {incr r} {
    rect metal5 -5.6 [expr {$r * $py - 0.8}] [expr {3 * $px - 1.5}] [expr {$r * $py + 0.8}]
}
rect metal5 -5.6 -4.3 -4.0 [expr {3 * $py + 0.8}]
via4 -4.8 -3.5

# transistors
# P row: gate contacts up to channel T, strips down to channel M_P
set ytrack [dict create]
set tp 0.7
set yT0 -5.0
foreach net {RSTR3 RBB RB WG} i {0 1 2 3} { dict set ytrack T,$net [expr {$yT0 - $i * $tp}] }
set ptop [expr {$yT0 - 3 * $tp - 1.2}]

set pdev {
    XMD   RBB {SENSE SENSE SENSE SENSE SENSE}
    XMR   RB  {VRST SENSE VRST SENSE VRST}
    XMW   WG  {SENSE VRST}
    XMWB  WG  {WG VRST}
    XMJP  RB  {RBB VDD3}
    XMIP  RSTR3 {RB VDD3}
}
set x -3.0
set devs {}
set pbot 0
foreach {name gate nets} $pdev {
    lassign [dict get $sizes $name] w l nf
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
        w $w l $l nf $nf topc 1 botc 0 viagl 100]
    set fb [cellname list property $cell FIXED_BBOX]
    set cx [expr {$x - [lindex $fb 0] * 0.005 + 0.475}]
    set cy [expr {$ptop - [lindex $fb 3] * 0.005 - 0.475}]
    set d [mos $name $cell $w $l $nf $cx $cy n]
    dict set d gate $gate
    dict set d nets $nets
    dict set d name $name
    dict set d body VDD3
    lappend devs $d
    set x [expr {[dict get $d right] + 0.475 + 2.1}]
    set pbot [expr {min($pbot, [dict get $d ringlo] - 0.475)}]
}
set xend $x

# channel M_P, then M_N
set yM [expr {$pbot - 0.8}]
foreach net {VDD3 VRST SENSE RBB RB WG} i {0 1 2 3 4 5} { dict set ytrack P,$net [expr {$yM - $i * $tp}] }
set yN [expr {$yM - 6 * $tp - 0.4}]
foreach net {RB RBB WG VSS} i {0 1 2 3} { dict set ytrack N,$net [expr {$yN - $i * $tp}] }
set ntop [expr {$yN - 3 * $tp - 1.2}]

set ndev {
    XMWN  WG    {WG VSS}
    XMJN  RB    {RBB VSS}
    XMIN  RSTR3 {RB VSS}
}
set x -3.0
set nbot 0
foreach {name gate nets} $ndev {
    lassign [dict get $sizes $name] w l nf
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
        w $w l $l nf $nf topc 0 botc 1 viagl 100]
    set fb [cellname list property $cell FIXED_BBOX]
    set cx [expr {$x - [lindex $fb 0] * 0.005 + 0.2}]
    set cy [expr {$ntop - [lindex $fb 3] * 0.005 - 0.2}]
    set d [mos $name $cell $w $l $nf $cx $cy s]
    dict set d gate $gate
    dict set d nets $nets
    dict set d name $name
    dict set d body VSS
    lappend devs $d
    set x [expr {[dict get $d right] + 0.2 + 1.0}]
    set nbot [expr {min($nbot, [dict get $d ringlo] - 0.2)}]
}
set xend [expr {max($xend, $x)}]
set yB [expr {$nbot - 0.8}]
foreach net {RSTR3 RB WG} i {0 1 2} { dict set ytrack B,$net [expr {$yB - $i * $tp}] }

# risers from every terminal to its track; collect each track's extent
set span [dict create]
foreach d $devs {
    set isp [expr {[dict get $d body] eq "VDD3"}]
    set gch [expr {$isp ? "T" : "B"}]
    set sch [expr {$isp ? "P" : "N"}]
    set gate [dict get $d gate]
    set x [dict get $d cx]
    riser $x [dict get $d gy] [dict get $ytrack $gch,$gate]
    reach $gch,$gate $x
    foreach sx [dict get $d strips] net [dict get $d nets] {
        riser $sx [dict get $d send] [dict get $ytrack $sch,$net]
        reach $sch,$net $sx
    }
    set body [dict get $d body]
    set rx [dict get $d ringx]
    if {$isp} {
        riser $rx [expr {[dict get $d ringlo] + 0.4}] [dict get $ytrack P,VDD3]
    } else {
        riser $rx [expr {[dict get $d ringhi] - 0.4}] [dict get $ytrack N,VSS]
    }
    reach $sch,$body $rx
}

# met3 jumpers join each net's tracks (and the capacitors' SENSE and VSS)
set jx [dict create SENSE -4.8 VSS [expr {$xl + 0.3}]]
foreach {net dev off} {RB XMIP 0.5 RSTR3 XMIP -0.5 RBB XMJP 0.5 WG XMWB 0.5} {
    foreach d $devs {
        if {[dict get $d name] eq $dev} { dict set jx $net [expr {[dict get $d cx] + $off}] }
    }
}
dict for {net x} $jx {
    set ys {}
    foreach ch {T P N B} {
        if {[dict exists $ytrack $ch,$net]} {
            set y [dict get $ytrack $ch,$net]
            reach $ch,$net $x
            via2 $x $y
            lappend ys $y
        }
    }
    if {$net eq "SENSE"} { lappend ys -3.5; via3 $x -3.5 }
    if {$net eq "VSS"} { lappend ys -3.2; via3 $x -3.2 }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - 0.15}] [expr {$lo - 0.165}] [expr {$x + 0.15}] [expr {$hi + 0.165}]
}
dict for {key ext} $span {
    lassign $ext a b
    set y [dict get $ytrack $key]
    rect metal2 [expr {$a - 0.16}] [expr {$y - 0.16}] [expr {$b + 0.16}] [expr {$y + 0.16}]
}

# ports on the tracks
foreach {net key} {VRST P,VRST VDD3 P,VDD3 RSTR3 T,RSTR3 VSS N,VSS} {
    lassign [dict get $span $key] a b
    set y [dict get $ytrack $key]
    pin $net metal2 [expr {$a - 0.16}] [expr {$y - 0.16}] [expr {$a + 0.5}] [expr {$y + 0.16}]
}
pin SENSE metal5 -5.6 [expr {$py - 0.8}] -4.0 [expr {$py + 0.8}]

select top cell
gds write lamqr_div.gds
quit -noprompt
