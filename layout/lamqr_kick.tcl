load lamqr_kick -force
snap internal

source [file join [file dirname [file normalize [info script]]] primitives.tcl]

set sizes [schematic_sizes lamqr_kick]
# folded to 6 um fingers: the kick rows stay low
foreach {name nf} {XMPO 4 XMNA 2 XMNB 2} {
    lassign [dict get $sizes $name] w l n
    dict set sizes $name [list [format %g [g [expr {$w * $n / $nf}]]] $l $nf]
}

# m1 riser from y1 to a via1 on the met2 track at y2
proc riser {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
    via1 $x $y2
}

# transistors: three stacks of P row and N row between channels
# stack 1, the kick gate and driver: gates face the middle channel, drains the outer ones; the
# driver turned over, so KO lies in the middle channel beside Cc and nK on the outer ones
# stack 2: the QG clamp, tie and hold under Cc; stack 3: the VPB replica and follower
set tp 0.7
set stacks {
    1 {
        inv 1
        T {VDD3 p1 nK}
        M {VDD3 ARM3 KO RSTR3B KIN VSS}
        B {nK n1 n2 VSS}
        pdev {
            XMPB  ARM3   {VDD3 p1}
            XMPE  RSTR3B {p1 nK}
            XMPC  KO     {p1 nK}
            XMPA  KIN    {nK VDD3}
            XMPO  nK     {VDD3 KO VDD3 KO VDD3}
        }
        ndev {
            XMNB  ARM3   {VSS n1 VSS}
            XMND  RSTR3B {VSS n2}
            XMNC  KO     {n2 n1}
            XMNA  KIN    {n1 nK n1}
            XMNO  nK     {KO VSS}
        }
    }
    2 {
        inv 0
        T {RSTR3}
        P {VDD3 RSTR3B}
        N {QG RSTR3B QX VSS VPB}
        B {VDD3 RSTR3B RSTR3 HOLD3}
        pdev {
            XMIP  RSTR3  {RSTR3B VDD3}
        }
        ndev {
            XMIN  RSTR3  {RSTR3B VSS}
            XMH   HOLD3  {QX VSS}
            XMCL  RSTR3  {VPB QG}
            XMDM  RSTR3B {QG QG}
            XMWK  VDD3   {QG VPB}
        }
    }
    3 {
        inv 0
        T {EN3 EN3B PD VREP VPBS}
        P {VDD3 EN3B TU TL PD VREP D1 VPB}
        N {EN3B PD VREP D1 VPB VSS}
        B {EN3 NB VREP D1}
        pdev {
            XMEP  EN3    {EN3B VDD3}
            XMPTE EN3B   {TL TU}
            XMPU  PD     {VDD3 TU VDD3 TU VDD3}
            XMPT  PD     {TL VDD3}
            XMPD  PD     {PD VDD3}
            XMPR  PD     {VREP VDD3}
            XMP1  VREP   {D1 TL}
            XMP2  VPBS   {VPB TL}
        }
        ndev {
            XMEN  EN3    {EN3B VSS}
            XMNB1 NB     {PD VSS}
            XMNR  VREP   {VSS VREP VSS}
            XMN3  D1     {D1 VSS}
            XMN4  D1     {VPB VSS}
        }
    }
}
set flipped {XMPO XMNO}
set ytrack [dict create]
proc lanes {key nets ytop} {
    global ytrack tp
    set i 0
    foreach net $nets {
        dict set ytrack $key,$net [expr {$ytop - $i * $tp}]
        incr i
    }
    return [expr {$ytop - ($i - 1) * $tp}]
}
# stack 1's gates face the middle
set inverted {XMPB XMPE XMPC XMPA XMPO XMND XMNC XMNB XMNA XMNO}
proc cellof {type name} {
    global sizes flipped inverted
    lassign [dict get $sizes $name] w l nf
    set flip [expr {$name in $flipped}]
    set top [expr {(($type eq "pfet") != $flip) != ($name in $inverted)}]
    return [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 \
        w $w l $l nf $nf topc $top botc [expr {!$top}] viagl 100]
}
proc bw {type name} {
    set fb [cellname list property [cellof $type $name] FIXED_BBOX]
    return [expr {([lindex $fb 2] - [lindex $fb 0]) * 0.005}]
}
proc bh {type name} {
    set fb [cellname list property [cellof $type $name] FIXED_BBOX]
    return [expr {([lindex $fb 3] - [lindex $fb 1]) * 0.005}]
}

# Cc beside the driver; stack 2 set off so that the clamp's dummy sits under QG's drop
proc besides {} {
    global devs sizes stacks hc ccx xq x2 cw cl
    set xdrvr [expr {max([dict get $devs XMPO right], [dict get $devs XMNO right])}]
    lassign [dict get $sizes XCC] cw cl
    set hc [expr {$cw / 2.0}]
    set ccx [expr {$xdrvr + 2.2 + $hc + 0.93}]
    set xq [expr {$ccx + $hc - 2.2}]
    set x2 0.0
    foreach {name gate nets} [dict get $stacks 2 ndev] {
        if {$name eq "XMDM"} break
        set x2 [expr {$x2 + [bw nfet $name] + 0.9}]
    }
    set x2 [expr {$xq - $x2 - [bw nfet XMDM] / 2.0}]
    if {$x2 < 0} {
        set ccx [expr {$ccx - $x2}]
        set xq [expr {$xq - $x2}]
        set x2 0.0
    }
}

proc place {name type cx cy side k} {
    global devs flipped
    set d [mos $name [cellof $type $name] {*}[lrange [dict get $::sizes $name] 0 2] $cx $cy $side]
    dict set d flip [expr {$name in $flipped}]
    dict set d body [expr {$type eq "pfet" ? "VDD3" : "VSS"}]
    dict set d stack $k
    return $d
}

# stack 1's N devices under the P device that shares the gate (the driver: XMNO's KO under XMPO's)
set column [dict create XMNB XMPB XMNB,dx 0 XMND XMPE XMND,dx 0 XMNC XMPC XMNC,dx 0 \
    XMNA XMPA XMNA,dx 0 XMNO XMPO XMNO,dx -0.395]
set devs [dict create]
set chans [dict create]
set ytop -3.0
dict for {k st} $stacks {
    if {$k == 2} besides
    set inv [dict get $st inv]
    set ybot [lanes ${k}T [dict get $st T] $ytop]
    set pheight 0
    foreach {name gate nets} [dict get $st pdev] {
        set pheight [expr {max($pheight, [bh pfet $name] + 0.95)}]
    }
    set pbot [expr {$ybot - 1.0 - $pheight}]
    set ptop [expr {$ybot - 1.0 - 0.475}]
    set x 0.0
    foreach {name gate nets} [dict get $st pdev] {
        set cell [cellof pfet $name]
        set flip [expr {$name in $flipped}]
        set fb [cellname list property $cell FIXED_BBOX]
        set cx [expr {$x - [lindex $fb 0] * 0.005}]
        # normal rows sit on the inner channel; in stack 1 the gate's drains hang from nK
        if {$inv && !$flip} {
            set cy [expr {$ptop - [lindex $fb 3] * 0.005}]
        } else {
            set cy [expr {$pbot - [lindex $fb 1] * 0.005 + 0.475}]
        }
        set north [expr {$flip != $inv ? 0 : 1}]
        set d [place $name pfet $cx $cy [expr {$north ? "n" : "s"}] $k]
        dict set d gate $gate
        dict set d nets $nets
        dict set d gch [expr {$north ? "${k}T" : ($inv ? "${k}M" : "${k}P")}]
        dict set d sch [expr {$north ? ($inv ? "${k}M" : "${k}P") : "${k}T"}]
        dict set devs $name $d
        set x [expr {[dict get $d right] + 0.9}]
    }
    if {$inv} {
        set ybot [lanes ${k}M [dict get $st M] [expr {$pbot - 0.8}]]
    } else {
        set ybot [lanes ${k}P [dict get $st P] [expr {$pbot - 0.8}]]
        set ybot [lanes ${k}N [dict get $st N] [expr {$ybot - 1.1}]]
    }
    set ntop [expr {$ybot - 1.0}]
    set nheight 0
    foreach {name gate nets} [dict get $st ndev] {
        set nheight [expr {max($nheight, [bh nfet $name] + 0.4)}]
    }
    set x [expr {$k == 2 ? $x2 : 0.0}]
    set nbot 0
    foreach {name gate nets} [dict get $st ndev] {
        set cell [cellof nfet $name]
        set flip [expr {$name in $flipped}]
        set fb [cellname list property $cell FIXED_BBOX]
        set cx [expr {$x - [lindex $fb 0] * 0.005}]
        if {$inv && [dict exists $column $name]} {
            set cx [expr {max($cx, [dict get $devs [dict get $column $name] cx] + [dict get $column $name,dx])}]
        }
        if {$inv && !$flip} {
            set cy [expr {$ntop - $nheight - [lindex $fb 1] * 0.005 + 0.2}]
        } else {
            set cy [expr {$ntop - [lindex $fb 3] * 0.005 - 0.2}]
        }
        set south [expr {$flip != $inv ? 0 : 1}]
        set d [place $name nfet $cx $cy [expr {$south ? "s" : "n"}] $k]
        dict set d gate $gate
        dict set d nets $nets
        dict set d gch [expr {$south ? "${k}B" : ($inv ? "${k}M" : "${k}N")}]
        dict set d sch [expr {$south ? ($inv ? "${k}M" : "${k}N") : "${k}B"}]
        dict set devs $name $d
        set x [expr {[dict get $d right] + 0.9}]
        set nbot [expr {min($nbot, [dict get $d ringlo] - 0.2)}]
    }
    set ybot [lanes ${k}B [dict get $st B] [expr {$nbot - 0.8}]]
    set ytop [expr {$ybot - 1.5}]
}

# risers from every terminal to its track; each track spans its terminals
set span [dict create]
dict for {name d} $devs {
    set gch [dict get $d gch]
    set sch [dict get $d sch]
    set gate [dict get $d gate]
    set x [dict get $d cx]
    if {[dict exists $column $name] && ![dict get $d flip]} {
        set px [dict get $devs [dict get $column $name] cx]
        lassign [dict get $sizes $name] w l nf
        set half [expr {(($nf - 1) * ($l + 0.29) + $l) / 2.0 - 0.115}]
        set x [expr {min(max($px, $x - $half), $x + $half)}]
    }
    riser $x [dict get $d gy] [dict get $ytrack $gch,$gate]
    reach $gch,$gate $x
    foreach sx [dict get $d strips] net [dict get $d nets] {
        riser $sx [dict get $d send] [dict get $ytrack $sch,$net]
        reach $sch,$net $sx
    }
    # body to the rail among its own strips
    set body [dict get $d body]
    set rx [dict get $d ringx]
    set yb [dict get $ytrack $sch,$body]
    if {$yb > [dict get $d send]} {
        riser $rx [expr {[dict get $d ringhi] - 0.4}] $yb
    } else {
        riser $rx [expr {[dict get $d ringlo] + 0.4}] $yb
    }
    reach $sch,$body $rx
}

# capacitors
# Cc beside the driver, centred on KO's track; nothing else on met3 or met4 near it
set yko [dict get $ytrack 1M,KO]
set ccy $yko
set cc [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cw l $cl]
box 0 0 0 0
getcell $cc child 0 0 parent [g $ccx]um [g $ccy]um
identify XCC
# KO: the middle track onto the bottom plate's edge
set ccl [expr {$ccx - $hc - 0.93}]
set xkv [expr {$ccl - 0.6}]
reach 1M,KO $xkv
via2 $xkv $yko
rect metal3 [expr {$xkv - 0.185}] [expr {$yko - 0.4}] [expr {$ccl + 0.1}] [expr {$yko + 0.4}]
# QG: top plate straight down to the clamp's track
set yqg [dict get $ytrack 2N,QG]
rect metal4 [expr {$xq - 0.25}] [expr {$yqg + 0.3}] [expr {$xq + 0.25}] [expr {$ccy - $hc + 0.6}]
via3 $xq [expr {$yqg + 0.5}]
rect metal3 [expr {$xq - 0.185}] [expr {$yqg - 0.185}] [expr {$xq + 0.185}] [expr {$yqg + 0.69}]
via2 $xq $yqg
reach 2N,QG $xq
# the VPB capacitor under stack 3, far from Cc
lassign [dict get $sizes XCV] cw cl
set hv [expr {$cw / 2.0}]
set cv [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cw l $cl]
set xcv [expr {$hv + 0.93}]
set ycv [expr {$ytop - $hv - 1.2}]
box 0 0 0 0
getcell $cv child 0 0 parent [g $xcv]um [g $ycv]um
identify XCV
# met3 of other nets 1.34 um off the plates
set ycvt [expr {$ycv + $hv + 1.8}]
set capy [dict create]
foreach {net x top half} [list VPB [expr {$xcv + $hv - 4.0}] [expr {$ycv + $hv - 0.6}] 0.5 \
                            VSS [expr {$xcv + $hv + 0.67}] [expr {$ycv + $hv}] 0.24] {
    rect metal4 [expr {$x - $half}] [expr {$top - 0.3}] [expr {$x + $half}] [expr {$ycvt + 0.3}]
    via3 $x $ycvt
    dict set capy $net $ycvt
}

# met3 joins: net, x, the channels it joins (all that hold the net when none are named)
set joins [list \
    nK    [expr {[dict get $devs XMPA ringx] - 0.45}] {1T 1B} \
    VDD3  [expr {[dict get $devs XMPO right] + 0.5}] {1T 1M} \
    VSS   [expr {[dict get $devs XMNO right] + 0.5}] {1M 1B} \
    VDD3  -1.5 {1T 2P 2B 3P} \
    VSS   -2.5 {1B 2N 3N} \
    VSS   [expr {$xcv + $hv + 0.67}] {3N} \
    VPB   [expr {$xcv + $hv - 4.0}] {2N 3P 3N} \
    RSTR3B [expr {[dict get $devs XMIP ringx] - 0.45}] {1M 2P 2N 2B} \
    RSTR3 [expr {[dict get $devs XMIP cx] + 0.5}] {2T 2B} \
    KO    [expr {[dict get $devs XMPC cx] + 0.5}] {} \
    ARM3  [expr {[dict get $devs XMPB cx] + 0.5}] {} \
    KIN   [expr {[dict get $devs XMPA cx] + 0.5}] {} \
    EN3   [expr {[dict get $devs XMEP cx] + 0.5}] {} \
    EN3B  [expr {[dict get $devs XMPTE cx] + 0.5}] {} \
    PD    [expr {[dict get $devs XMPD cx] + 0.5}] {} \
    VREP  [expr {[dict get $devs XMPR cx] + 0.5}] {} \
    D1    [expr {[dict get $devs XMP1 cx] + 0.5}] {} \
]
set allch {1T 1M 1B 2T 2P 2N 2B 3T 3P 3N 3B}
set drops {}
foreach {net x chs} $joins {
    if {$chs eq ""} { set chs $allch }
    set ys {}
    set at {}
    foreach ch $chs {
        if {[dict exists $ytrack $ch,$net]} {
            lappend at $ch
            lappend ys [dict get $ytrack $ch,$net]
        }
    }
    if {[dict exists $capy $net] && $x > $xcv} { lappend ys [dict get $capy $net] }
    if {[llength $ys] < 2} continue
    foreach ch $at {
        reach $ch,$net $x
        via2 $x [dict get $ytrack $ch,$net]
    }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - 0.15}] [expr {$lo - 0.185}] [expr {$x + 0.15}] [expr {$hi + 0.185}]
    lappend drops [list $net $x $lo $hi]
}
# drops closer than 0.8 um must not share a stretch of height
foreach a $drops {
    foreach b $drops {
        lassign $a na xa la ha; lassign $b nb xb lb hb
        if {$a ne $b && abs($xa - $xb) < 0.8 && $la < $hb + 0.5 && $lb < $ha + 0.5} {
            error "drops $na and $nb overlap at x [format %.2f $xa] and [format %.2f $xb]"
        }
    }
}
dict for {key ext} $span {
    lassign $ext a b
    set y [dict get $ytrack $key]
    rect metal2 [expr {$a - 0.16}] [expr {$y - 0.16}] [expr {$b + 0.16}] [expr {$y + 0.16}]
}

# ports on their tracks; QG on its drop, on Cc's open side
foreach {net key} {KIN 1M,KIN ARM3 1M,ARM3 HOLD3 2B,HOLD3 RSTR3 2B,RSTR3 EN3 3B,EN3 NB 3B,NB
                   QX 2N,QX VPB 3N,VPB VPBS 3T,VPBS VDD3 1T,VDD3 VSS 1B,VSS} {
    lassign [dict get $span $key] a b
    set y [dict get $ytrack $key]
    pin $net metal2 [expr {$a - 0.16}] [expr {$y - 0.16}] [expr {$a + 0.5}] [expr {$y + 0.16}]
}
pin QG metal4 [expr {$xq - 0.25}] [expr {$ccy - $hc - 1.2}] [expr {$xq + 0.25}] [expr {$ccy - $hc - 0.6}]

select top cell
gds write lamqr_kick.gds
quit -noprompt
