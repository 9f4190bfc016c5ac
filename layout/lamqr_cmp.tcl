load lamqr_cmp -force
snap internal

source [file join [file dirname [file normalize [info script]]] primitives.tcl]

set sizes [schematic_sizes lamqr_cmp]
# M5 in two fingers round one KX strip; INV B's PMOS in four: a low R1
dict set sizes XM5 {2.25 0.5 2}
dict set sizes XIBP {2 0.5 4}
# dummies: the pair's unit
foreach d {XDA1 XDA2 XDB1 XDB2} { dict set sizes $d [dict get $sizes XM1A] }

# m1 riser from y1 to a via1 on the met2 track at y2
proc riser {x y1 y2 {net ""}} {
    global risers
    lappend risers [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
    via1 $x $y2
}

# rows, top to bottom: each between its gate channel and its strip channel
# a channel is a list of lanes; nets in one lane share its height, apart in x
# R1: stage-2 PMOS and output inverters; R2: their NMOS, then the stage-2 pair, cascodes and tail.
# R1 and R2 face one channel; stage 2 sits in one column so DA, DB, D8, KX, Y stay local
# R3, R4: the input pair, ABBA over BAAB between dummies; R5: stage-1 tail and enable
set rows {
    R1 {
        type pfet gates up x0 -5.4 align bottom
        above {EN3 VDD3 {OUT DA DB}}
        below {}
        devs {
            XEDP  EN3 {ENBD VDD3}
            XIBP  Y   {VDD3 OUT VDD3 OUT VDD3}
            XIAP  KX  {Y VDD3}
            XM5   DA  {VDD3 KX VDD3}
            XMDA  DA  {VDD3 DA}
            XMDU  EN3 {DA VDD3}
            XM7   DB  {D8 VDD3}
            XMDB  DB  {DB VDD3}
            XEIP  EN3 {VDD3 ENB}
        }
    }
    R2 {
        type nfet gates down x0 0
        above {{VDD3 EN3} {ENBD Y DA DB ENB} {OUT KX D8 NB} T2 VSS}
        below {{ENBD OP C1N NB} VSS {ON T2S} {C1P T2}}
        devs {
            XIBN  Y    {OUT VSS}
            XIAN  KX   {Y VSS}
            XMXD  ENBD {KX VSS}
            XM6   D8   {KX VSS}
            XM8   D8   {D8 VSS}
            XMA   OP   {DA T2}
            XMB   ON   {T2 DB}
            XMC1  VDD3 {C1P OP C1P}
            XMC2  VDD3 {C1N ON C1N}
            XME2  EN3  {T2 T2S}
            XMT2  NB   {T2S VSS T2S VSS}
            XMB0  NB   {NB VSS}
        }
    }
    R3 {
        type nfet gates down x0 8.8
        above {VSS T1 C1P C1N}
        below {INP INN VSS}
        devs {
            XDA1  VSS {VSS VSS VSS}
            XM1A  INP {T1 C1P T1}
            XM2A  INN {T1 C1N T1}
            XM2B  INN {T1 C1N T1}
            XM1B  INP {T1 C1P T1}
            XDA2  VSS {VSS VSS VSS}
        }
    }
    R4 {
        type nfet gates up x0 8.8
        above {INP INN VSS}
        below {VSS T1 C1P C1N}
        devs {
            XDB1  VSS {VSS VSS VSS}
            XM2C  INN {T1 C1N T1}
            XM1C  INP {T1 C1P T1}
            XM1D  INP {T1 C1P T1}
            XM2D  INN {T1 C1N T1}
            XDB2  VSS {VSS VSS VSS}
        }
    }
    R5 {
        type nfet gates down x0 4.0
        above {T1 T1S VSS ENB ENBD}
        below {EN3 NB}
        devs {
            XEDN  EN3 {ENBD VSS}
            XME1  EN3 {T1 T1S}
            XMT1  NB  {VSS T1S VSS T1S VSS}
            XEIN  EN3 {ENB VSS}
        }
    }
}
# gates on the row's other side: the inverters keep KX and Y in the middle channel, and
# the cascodes and stage-2 tail keep theirs out of it
set flip {XIBP XIAN XMC1 XMC2 XME2 XMT2 XMB0}
# R1's strips land in R2's channel
set alias {R1b R2a}
# KX from XIAP's gate: a short stub over the device, no gate channel; the stage-2 mirrors'
# gates on short bars of their own, so DA and DB need no gate channel or drop
set stub {XIAP R1s XM5 R1m XMDA R1m XM7 R1n XMDB R1n}
# diode drains tied to their own gate straps, so DA, DB and D8 need no drop
set diode {XMDA DA XMDB DB XM8 D8}
# Y, D8 and INV A's VSS under the short stage-2 NMOS, above R2's gate channel
set sub {XIBN g XIAN s XM6 g XM8 g}
# gate risers off centre, towards their net's other end
set goff {XIBP 1.2 XM5 0.5}

proc cellof {type name up} {
    global sizes
    lassign [dict get $sizes $name] w l nf
    return [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 \
        w $w l $l nf $nf topc $up botc [expr {!$up}] viagl 100]
}

set tp 0.7
set risers {}
array set mt {p 0.45 n 0.45}
array set mb {p 0.45 n 0.45}
set ytrack [dict create]
set devs [dict create]
set y -3.0
set chans {}
dict for {r row} $rows {
    set type [dict get $row type]
    set rowup [expr {[dict get $row gates] eq "up"}]
    set isp [expr {$type eq "pfet"}]
    # channel above
    set i 0
    foreach lane [dict get $row above] {
        foreach net $lane { dict set ytrack ${r}a,$net [expr {$y - $i * $tp}] }
        incr i
    }
    lappend chans ${r}a
    set last [expr {$y - ($i - 1) * $tp}]
    set top [expr {$last - ($isp ? $mt(p) : $mt(n))}]
    set x [dict get $row x0]
    set bot 0
    # bottom-aligned rows: small devices sit by the strip channel
    set cells [dict create]
    set hmax 0
    foreach {name gate nets} [dict get $row devs] {
        set up [expr {$name in $flip ? !$rowup : $rowup}]
        set cell [cellof $type $name $up]
        set fb [cellname list property $cell FIXED_BBOX]
        dict set cells $name [list $up $cell $fb]
        set hmax [expr {max($hmax, ([lindex $fb 3] - [lindex $fb 1]) * 0.005)}]
    }
    set bottom [expr {[dict exists $row align] ? $top - $hmax : ""}]
    foreach {name gate nets} [dict get $row devs] {
        lassign [dict get $cells $name] up cell fb
        lassign [dict get $sizes $name] w l nf
        set cx [expr {$x - [lindex $fb 0] * 0.005}]
        if {$bottom ne ""} {
            set cy [expr {$bottom - [lindex $fb 1] * 0.005}]
        } else {
            set cy [expr {$top - [lindex $fb 3] * 0.005}]
        }
        set d [mos $name $cell $w $l $nf $cx $cy [expr {$up ? "n" : "s"}]]
        dict set d gate $gate
        dict set d nets $nets
        dict set d row $r
        dict set d isp $isp
        set gch [expr {$up ? "${r}a" : "${r}b"}]
        set sch [expr {$up ? "${r}b" : "${r}a"}]
        if {[dict exists $alias $gch]} { set gch [dict get $alias $gch] }
        if {[dict exists $alias $sch]} { set sch [dict get $alias $sch] }
        if {[dict exists $sub $name]} {
            if {[dict get $sub $name] eq "g"} { set gch R2s } else { set sch R2s }
        }
        if {[dict exists $stub $name]} {
            set gch [dict get $stub $name]
            set ty [expr {[dict get $d gy] + ($up ? 0.6 : -0.6)}]
            if {[dict exists $ytrack $gch,$gate]} {
                set ty [expr {$up ? max($ty, [dict get $ytrack $gch,$gate]) : min($ty, [dict get $ytrack $gch,$gate])}]
            }
            dict set ytrack $gch,$gate $ty
            if {$gch ni $chans} { lappend chans $gch }
        }
        dict set d gch $gch
        dict set d sch $sch
        dict set devs $name $d
        set x [expr {$cx + [lindex $fb 2] * 0.005 + 0.9}]
        set bot [expr {min($bot, [dict get $d ringlo])}]
    }
    dict set rowend $r $x
    # channel below
    set y [expr {$bot - ($isp ? $mb(p) : $mb(n))}]
    set i 0
    foreach lane [dict get $row below] {
        foreach net $lane { dict set ytrack ${r}b,$net [expr {$y - $i * $tp}] }
        incr i
    }
    lappend chans ${r}b
    if {$i > 0} { set y [expr {$y - ($i - 1) * $tp - 1.1}] }
}
set ybottom [expr {$y + 1.1}]
set ys [tcl::mathfunc::min {*}[lmap n [dict keys $sub] {dict get $devs $n ringlo}]]
dict set ytrack R2s,Y [expr {$ys - 0.6}]
dict set ytrack R2s,D8 [expr {$ys - 0.6}]
dict set ytrack R2s,VSS [expr {$ys - 0.6 - $tp}]
lappend chans R2s

# risers from every terminal to its track; each track spans its terminals
set span [dict create]
dict for {name d} $devs {
    set gch [dict get $d gch]
    set sch [dict get $d sch]
    set x [dict get $d cx]
    set xg [expr {[dict exists $goff $name] ? $x + [dict get $goff $name] : $x}]
    riser $xg [dict get $d gy] [dict get $ytrack $gch,[dict get $d gate]] [dict get $d gate]
    reach $gch,[dict get $d gate] $xg
    foreach sx [dict get $d strips] net [dict get $d nets] {
        riser $sx [dict get $d send] [dict get $ytrack $sch,$net] $net
        reach $sch,$net $sx
    }
    set body [expr {[dict get $d isp] ? "VDD3" : "VSS"}]
    set rx [dict get $d ringx]
    set ty [dict get $ytrack $sch,$body]
    if {$ty > [dict get $d ringhi]} {
        riser $rx [expr {[dict get $d ringhi] - 0.4}] $ty $body
    } else {
        riser $rx [expr {[dict get $d ringlo] + 0.4}] $ty $body
    }
    reach $sch,$body $rx
}
# diode jumpers
dict for {name net} $diode {
    set d [dict get $devs $name]
    lassign [dict get $sizes $name] w l nf
    set sx [lindex [dict get $d strips] [lsearch [dict get $d nets] $net]]
    set cx [dict get $d cx]
    set half [expr {(($nf - 1) * ($l + 0.29) + $l) / 2.0}]
    set gy [dict get $d gy]
    set up [expr {$gy > [dict get $d send]}]
    set cy [expr {[dict get $d send] + ($up ? $w : -$w) / 2.0}]
    set inner [expr {$gy + ($up ? -0.33 : 0.33)}]
    set outer [expr {$gy + ($up ? 0.12 : -0.12)}]
    rect metal1 [expr {min($sx - 0.115, $cx - $half)}] [expr {min($inner, $outer)}] \
        [expr {max($sx + 0.115, $cx + $half)}] [expr {max($inner, $outer)}]
    rect metal1 [expr {$sx - 0.115}] [expr {min($cy, $gy)}] [expr {$sx + 0.115}] [expr {max($cy, $gy)}]
}
proc at {dev {off 0}} {
    global devs
    return [expr {[dict get $devs $dev cx] + $off}]
}
proc ring {dev {off 0}} {
    global devs
    return [expr {[dict get $devs $dev ringx] + $off}]
}

# resistors and capacitors above the rows
# loads side by side, same orientation: VDD3 at the top, OP and ON at the bottom
lassign [dict get $sizes XR1] rw rl
set rcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w $rw l $rl wmax $rw]
set rfb [cellname list property $rcell FIXED_BBOX]
set rhh [expr {[lindex $rfb 3] * 0.005}]
set rhw [expr {[lindex $rfb 2] * 0.005}]
set rx1 [at XMA -1.0]
set rx2 [expr {$rx1 + 2 * $rhw + 0.9}]
set ry [expr {2.2 + $rhh}]
# taps: a met3 drop from a plate or a resistor end down to the net's first track
set taps {}
foreach {name x net} [list XR1 $rx1 OP XR2 $rx2 ON] {
    box 0 0 0 0
    getcell $rcell child 0 0 parent [g $x]um [g $ry]um
    identify $name
    rect metal1 [expr {$x - 0.15}] 1.14 [expr {$x + 0.15}] [expr {$ry - $rhh + 0.8}]
    via1 $x 1.3
    via2 $x 1.3
    lappend taps [list $net $x 1.3]
    rect metal1 [expr {$x - 0.15}] [expr {$ry + $rhh - 0.8}] [expr {$x + 0.15}] [expr {$ry + $rhh + 0.86}]
    via1 $x [expr {$ry + $rhh + 0.7}]
}
set xv [expr {$rx1 - $rhw - 0.9}]
set yv [expr {$ry + $rhh + 0.7}]
rect metal2 [expr {$xv - 0.185}] [expr {$yv - 0.16}] [expr {$rx2 + 0.16}] [expr {$yv + 0.16}]
via2 $xv $yv
lappend taps [list VDD3 $xv $yv]

# IBC resistor: IBC at the top, NB at the bottom
lassign [dict get $sizes XRIB] bw bl
set bcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w $bw l $bl wmax $bw]
set bhh [expr {[lindex [cellname list property $bcell FIXED_BBOX] 3] * 0.005}]
set xb [expr {$rx2 + 2 * $rhw + 2.0}]
set yb [expr {2.2 + $bhh}]
box 0 0 0 0
getcell $bcell child 0 0 parent [g $xb]um [g $yb]um
identify XRIB
rect metal1 [expr {$xb - 0.15}] 1.14 [expr {$xb + 0.15}] [expr {$yb - $bhh + 0.8}]
via1 $xb 1.3
via2 $xb 1.3
lappend taps [list NB $xb 1.3]
rect metal1 [expr {$xb - 0.15}] [expr {$yb + $bhh - 0.8}] [expr {$xb + 0.15}] [expr {$yb + $bhh + 0.86}]
via1 $xb [expr {$yb + $bhh + 0.7}]
set yibc [expr {$yb + $bhh + 0.7}]

# MIMs: the NB filter and the enable kick canceller right of the IBC resistor, the ENBD delay
# at the left over its inverter
proc mim {name top bottom x} {
    global sizes taps
    lassign [dict get $sizes $name] cw cl
    set hc [expr {$cw / 2.0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cw l $cl]
    set cx [expr {$x + $hc + 0.93}]
    set cy [expr {0.65 + $hc}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [g $cx]um [g $cy]um
    identify $name
    # top plate: met4 from the middle of the plate; bottom plate: the contact strip at the right
    set xt [expr {$cx - 0.73}]
    set xo [expr {$cx + $hc + 0.67}]
    set ht [expr {min(0.5, $hc - 0.4)}]
    rect metal4 [expr {$xt - $ht}] -1.5 [expr {$xt + $ht}] [expr {$cy - $hc + 0.6}]
    rect metal4 [expr {$xo - 0.24}] -1.5 [expr {$xo + 0.24}] [expr {$cy - $hc}]
    via3 $xt -1.2
    via3 $xo -1.2
    lappend taps [list $top $xt -1.2] [list $bottom $xo -1.2]
    return [expr {$cx + $hc + 0.93 + 1.8}]
}
set x [mim XCNB NB VSS [expr {$xb + 2.5}]]
mim XCNK NB ENB $x
mim XCED ENBD VSS [ring XEDP -1.0]

# met3 drops: one for each net over all its channels, at a hand-picked place
set drop [dict create \
    INP  [ring XM1A -0.45] \
    INN  [ring XDA2 -0.45] \
    T1   [at XM2B 0.5] \
    T2   [at XME2 -0.4] \
    C1P  [ring XMC1 0.3] \
    C1N  [ring XME2 -0.45] \
    OP   $rx1 \
    ON   $rx2 \
    KX   [at XIAP 0.55] \
    Y    [at XIAN -1.55] \
    OUT  [at XIBP -0.4] \
    ENB  [at XEIP 2.6] \
    ENBD [ring XEDP 0.45] \
    EN3  [at XMB0 -0.65] \
    NB   [ring XMB0 -0.45] \
    VSS  [ring XDA2 3.0] \
]
# local drops: a flipped inverter's rail, from its own channel to the middle one
set local [dict create R1a,VDD3 [list [at XIBP 0.9] R2a] R2s,VSS [list [ring XIAN 0.4] R2a]]
set drops {}
dict for {key v} $local {
    lassign [split $key ,] ch net
    lassign $v x to
    set ys {}
    foreach c [list $ch $to] {
        set y [dict get $ytrack $c,$net]
        reach $c,$net $x
        via2 $x $y
        lappend ys $y
    }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - 0.15}] [expr {$lo - 0.185}] [expr {$x + 0.15}] [expr {$hi + 0.185}]
    lappend drops [list $net $x $lo $hi]
}
dict for {net x} $drop {
    set ys {}
    foreach ch $chans {
        if {[dict exists $ytrack $ch,$net] && ![dict exists $local $ch,$net]} {
            set y [dict get $ytrack $ch,$net]
            reach $ch,$net $x
            via2 $x $y
            lappend ys $y
        }
    }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - 0.15}] [expr {$lo - 0.185}] [expr {$x + 0.15}] [expr {$hi + 0.185}]
    lappend drops [list $net $x $lo $hi]
}
foreach t $taps {
    lassign $t net x ytop
    foreach ch $chans {
        if {[dict exists $ytrack $ch,$net] && ![dict exists $local $ch,$net]} break
    }
    set y [dict get $ytrack $ch,$net]
    reach $ch,$net $x
    via2 $x $y
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.185}] [expr {$x + 0.15}] [expr {$ytop + 0.185}]
    lappend drops [list $net $x $y $ytop]
}
# drops closer than 0.8 um must not share a stretch of height
foreach a $drops {
    foreach b $drops {
        lassign $a na xa la ha; lassign $b nb xo lb hb
        if {$na ne $nb && $xa < $xo && abs($xa - $xo) < 0.8 && $la < $hb + 0.5 && $lb < $ha + 0.5} {
            error "drops $na and $nb overlap at x [format %.2f $xa] and [format %.2f $xo]"
        }
    }
}
# tracks; nets sharing a lane must stay 0.8 um apart
dict for {key ext} $span {
    lassign $ext a b
    set y [dict get $ytrack $key]
    rect metal2 [expr {$a - 0.16}] [expr {$y - 0.16}] [expr {$b + 0.16}] [expr {$y + 0.16}]
}
dict for {ka ea} $span {
    dict for {kb eb} $span {
        if {$ka >= $kb} continue
        if {[dict get $ytrack $ka] != [dict get $ytrack $kb]} continue
        lassign $ea a1 a2; lassign $eb b1 b2
        if {$a1 < $b2 + 0.8 && $b1 < $a2 + 0.8} { error "tracks $ka and $kb share a lane" }
    }
}

# m1 risers of different nets must not touch
foreach a $risers {
    foreach b $risers {
        lassign $a xa la ha na; lassign $b xo lb hb nb
        if {$na ne $nb && $xa <= $xo && $xo - $xa < 0.4 && $la < $hb + 0.2 && $lb < $ha + 0.2} {
            error "risers $na and $nb touch at x [format %.2f $xa] and [format %.2f $xo]"
        }
    }
}

# ports on their tracks
foreach {net key} {INP R3b,INP INN R3b,INN OUT R1a,OUT EN3 R5b,EN3 NB R5b,NB
                   VDD3 R2a,VDD3 VSS R5a,VSS} {
    lassign [dict get $span $key] a b
    set y [dict get $ytrack $key]
    pin $net metal2 [expr {$a - 0.16}] [expr {$y - 0.16}] [expr {$a + 0.5}] [expr {$y + 0.16}]
}
# KX on the top of its stub drop: the met3 column above it is free to the cell's edge
foreach dr $drops {
    lassign $dr net x lo hi
    if {$net eq "KX"} {
        pin KX metal3 [expr {$x - 0.15}] [expr {$hi - 0.2}] [expr {$x + 0.15}] [expr {$hi + 0.185}]
    }
}
pin IBC metal2 [expr {$xb - 0.16}] [expr {$yibc - 0.16}] [expr {$xb + 1.0}] [expr {$yibc + 0.16}]

select top cell
gds write lamqr_cmp.gds
quit -noprompt
