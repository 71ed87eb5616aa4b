# Layers: the generators put Metal1 and a Metal2 stripe on every diffusion contact and
# a Metal2 pad on every gate contact. Here Metal3 runs across the rows (buses and gate
# straps), Metal4 runs up and down (trunks, outside the rings), Metal5 crosses the core
# (nets shared by the left and right halves). The core is mirror-symmetric about x = 0:
# every device on the right is the image of one on the left, with its nets swapped.

drc off
crashbackups stop
if {[info exists env(OUT)]} {set OUT $env(OUT)} else {set OUT build/layout/ota.gds}
source [file join [file dirname [info script]] common shapes.tcl]

namespace eval ota {
    namespace path {::tcl::mathop ::tcl::mathfunc ::shapes}
}

# DEVICES
# island NAME KIND XC0 CY W L NETS GATES
# One call of the kit's generator: nf = [llength GATES] fingers of W/L (um), diffusion
# contact 0 centred at XC0, the row centred at CY. NETS names each diffusion contact
# from left to right, GATES each finger ("D" is a dummy whose gate is tied to the
# diffusion beside it at the island's end). The generator's cell has its origin at
# the device centre.
proc ota::island {name kind xc0 cy w l nets gates} {
    variable D
    set nf [llength $gates]
    if {[llength $nets] != $nf + 1} { error "$name: [llength $nets] nets for $nf fingers" }
    set p [+ $l 0.38]
    set W [+ [* [- $nf 1] $p] $l 0.68]
    set x0 [- $xc0 0.15]
    set cx [+ $x0 [/ $W 2.0]]
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$kind w $w l $l nf $nf guard 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $cx] [u $cy]
    catch {identify $name}
    select clear
    set D($name) [dict create kind $kind x0 $x0 cy $cy w $w l $l nf $nf p $p nets $nets gates $gates]
    lappend D(all) $name
    # short gates: the generator's Metal2 gate pads are under the Metal2 minimum area,
    # so each grows outwards
    if {$l < 0.72} {
        set hp [/ [- $l 0.22] 2.0]
        for {set k 0} {$k < $nf} {incr k} {
            set xg [gxof $name $k]
            set yt [+ $cy [/ $w 2.0] 0.22]
            set yb [- $cy [/ $w 2.0] 0.22]
            rect m2 [- $xg $hp] [- $yt 0.145] [+ $xg $hp] [+ $yt 0.46]
            rect m2 [- $xg $hp] [- $yb 0.46] [+ $xg $hp] [+ $yb 0.145]
        }
    }
    # dummies: gate contact joined on Metal1 to the end contact beside it
    for {set k 0} {$k < $nf} {incr k} {
        if {[lindex $gates $k] ne "D"} continue
        set j [expr {2 * $k < $nf ? $k : $k + 1}]
        set xc [cxof $name $j]
        set xg [gxof $name $k]
        set yb [- $cy [/ $w 2.0]]
        set xe [expr {$j == $k ? $xc - 0.02 : $xc + 0.02}]
        rect m1 $xe [- $yb 0.325] $xg [+ $yb 0.3]
    }
}
proc ota::cxof {name j} {
    variable D
    set d $D($name)
    return [+ [dict get $d x0] 0.15 [* $j [dict get $d p]]]
}
proc ota::gxof {name k} {
    variable D
    set d $D($name)
    return [+ [dict get $d x0] 0.34 [/ [dict get $d l] 2.0] [* $k [dict get $d p]]]
}
proc ota::lastx {name} { variable D; return [cxof $name [dict get $D($name) nf]] }
# the mirror image of a net name and of an island's lists
proc ota::swap {net} {
    set map {xl xr xr xl outn outp outp outn inp inn inn inp gnl gnr gnr gnl
             yl yr yr yl gpl gpr gpr gpl A B B A}
    if {[dict exists $map $net]} { return [dict get $map $net] }
    return $net
}
proc ota::mirrorlist {l} { set r {}; foreach n [lreverse $l] { lappend r [swap $n] }; return $r }
# island on the left at XC0 and its image on the right
proc ota::pair_of {lname rname kind xc0 cy w l nets gates {rnets {}} {rgates {}}} {
    island $lname $kind $xc0 $cy $w $l $nets $gates
    set nf [llength $gates]
    set xr0 [- 0 [+ $xc0 [* $nf [+ $l 0.38]]]]
    if {$rnets eq {}} { set rnets [mirrorlist $nets] }
    if {$rgates eq {}} { set rgates [mirrorlist $gates] }
    island $rname $kind $xr0 $cy $w $l $rnets $rgates
}

# STRAPS
# bus NET Y X0 X1 [HW]: a Metal3 bus, with a Via2 on every stripe of NET that it crosses
# in the islands of the list ISL.
proc ota::bus {net y x0 x1 isl {hw 0.5}} {
    variable D
    rect m3 $x0 [- $y $hw] $x1 [+ $y $hw]
    foreach name $isl {
        set d $D($name)
        set cy [dict get $d cy]
        set w [dict get $d w]
        if {abs($y - $cy) > $w / 2.0 - 0.3} { error "bus $net at $y misses $name" }
        set j 0
        foreach n [dict get $d nets] {
            if {$n eq $net} {
                set x [cxof $name $j]
                if {$x >= [min $x0 $x1] && $x <= [max $x0 $x1]} { via 2 $x $y }
            }
            incr j
        }
    }
}
# strap NET SIDE X0 X1: a Metal3 strap along the top (t) or bottom (b) gate contacts,
# with a Via2 on every gate of NET in the islands of ISL.
proc ota::strap {net side x0 x1 isl} {
    variable D
    set y {}
    foreach name $isl {
        set d $D($name)
        set cy [dict get $d cy]
        set w [dict get $d w]
        set yy [expr {$side eq "t" ? $cy + $w / 2.0 + 0.22 : $cy - $w / 2.0 - 0.22}]
        if {$y eq {}} { set y $yy } elseif {abs($y - $yy) > 0.001} { error "strap $net: rows differ" }
        set k 0
        foreach g [dict get $d gates] {
            if {$g eq $net} {
                set x [gxof $name $k]
                if {$x >= [min $x0 $x1] && $x <= [max $x0 $x1]} { via 2 $x $y }
            }
            incr k
        }
    }
    rect m3 $x0 [- $y 0.145] $x1 [+ $y 0.145]
    return $y
}
# trunk NET X Y0 Y1: a Metal4 trunk; drop X Y: a Via3 onto it
proc ota::trunk {net x y0 y1 {hw 0.25}} { rect m4 [- $x $hw] $y0 [+ $x $hw] $y1 }
proc ota::drop {x y} { via 3 $x $y }
# a Metal1 bar from an island's end stripe to a ring side at X, over the row's middle
proc ota::tie {name j xring} {
    variable D
    set cy [dict get $D($name) cy]
    set x [cxof $name $j]
    rect m1 $x [- $cy 0.5] $xring [+ $cy 0.5]
}
# trunks: conn NET X Y puts a Via3 at (X, Y) and records it; trunks_draw draws each
# net's Metal4 trunk from its lowest to its highest Via3.
proc ota::conn {net x y {v 3}} {
    variable T
    if {$v ne ""} { via $v $x $y }
    lappend T($net,$x) $y
}
# xconn NET X Y: a Metal5 line across the core from the trunk at -X to the one at X
proc ota::xconn {net x y} {
    rect m5 [- 0 $x 0.3] [- $y 0.25] [+ $x 0.3] [+ $y 0.25]
    conn $net [- 0 $x] $y 4
    conn $net $x $y 4
}
# the label of a net on its trunk
proc ota::label_trunk {net x} {
    variable T
    set ys [lsort -unique -real $T($net,$x)]
    label_on $net m4 $x [/ [+ [lindex $ys 0] [lindex $ys 1]] 2.0]
}
proc ota::trunks_draw {} {
    variable T
    foreach key [array names T] {
        lassign [split $key ,] net x
        set ys [lsort -real $T($key)]
        trunk $net $x [- [lindex $ys 0] 0.3] [+ [lindex $ys end] 0.3]
    }
}
# the x of a net's stripes or gates in an island
proc ota::xs_of {name net {what nets}} {
    variable D
    set r {}
    set i 0
    foreach n [dict get $D($name) $what] {
        if {$n eq $net} { lappend r [expr {$what eq "nets" ? [cxof $name $i] : [gxof $name $i]}] }
        incr i
    }
    return $r
}
# a bus from a trunk at XT to the farthest stripe of NET in the islands ISL, or a strap
proc ota::tobus {net y xt isl {hw 0.5}} {
    set xs {}
    foreach name $isl { lappend xs {*}[xs_of $name $net] }
    lassign [span $xs $xt 0.3] xn xf
    bus $net $y $xn $xf $isl $hw
    conn $net $xt $y
}
proc ota::tostrap {net side xt isl} {
    set xs {}
    foreach name $isl { lappend xs {*}[xs_of $name $net gates] }
    lassign [span $xs $xt 0.2] xn xf
    set y [strap $net $side $xn $xf $isl]
    conn $net $xt $y
    return $y
}
# the same onto a local Metal4 wire at XM (no trunk record)
proc ota::localbus {net y xm isl {hw 0.5}} {
    set xs {}
    foreach name $isl { lappend xs {*}[xs_of $name $net] }
    lassign [span $xs $xm 0.3] xn xf
    bus $net $y $xn $xf $isl $hw
    via 3 $xm $y
}
proc ota::localstrap {net side xm isl} {
    set xs {}
    foreach name $isl { lappend xs {*}[xs_of $name $net gates] }
    lassign [span $xs $xm 0.2] xn xf
    set y [strap $net $side $xn $xf $isl]
    via 3 $xm $y
    return $y
}
# from a trunk at XT, past it by 0.3 um, to the farthest of XS, past it by E
proc ota::span {xs xt e} {
    set xs [lsort -real $xs]
    if {$xt <= [lindex $xs 0]} { return [list [- $xt 0.3] [+ [lindex $xs end] $e]] }
    if {$xt >= [lindex $xs end]} { return [list [+ $xt 0.3] [- [lindex $xs 0] $e]] }
    error "trunk at $xt lies among $xs"
}
# ring contact centres around islands: 1.35 um beyond their end contacts in x, DY
# beyond their centre in y
proc ota::ringbox {isl dy} {
    variable D
    set xs {}
    foreach name $isl { lappend xs [cxof $name 0] [lastx $name] }
    set xs [lsort -real $xs]
    set cy [dict get $D([lindex $isl 0]) cy]
    return [list [- [lindex $xs 0] 1.35] [- $cy $dy] [+ [lindex $xs end] 1.35] [+ $cy $dy]]
}

# THE CORE
cellname create ota
load ota
namespace eval ota {
    # Trunk places (x of each Metal4 trunk); the right half's are the images.
    set X(xl) -18.0 ; set X(tail) -19.0 ; set X(inp) -20.0 ; set X(vbtail) -21.0
    set X(outn) -22.0 ; set X(gnl) -23.0 ; set X(yl) -24.0 ; set X(gpl) -25.0
    set X(cmfb) -26.0
    foreach n {xl inp vbtail outn gnl yl gpl} { set X([swap $n],r) [- 0 $X($n)] }
    set X(vbtail,r) [- 0 $X(vbtail)]

    # INPUT PAIR AND TAIL
    # Each row is D A B B A | B A A B D (A = M1 on inp, B = M2 on inn, one dummy at
    # each end), the second row with A and B swapped, so that the pair is common
    # centroid in both directions and the mirror maps M1 onto M2. The tail M0 is split
    # in halves left and right of the pair on its axis; each half shares its inner
    # source with the dummy's outer diffusion.
    set yP1 0.0 ; set yP2 12.4
    foreach {row y first} [list P1 $yP1 A P2 $yP2 B] {
        if {$first eq "A"} {
            set nets {vssa xl tail xr tail xl} ; set gates {D inp inn inn inp}
        } else {
            set nets {vssa xr tail xl tail xr} ; set gates {D inn inp inp inn}
        }
        pair_of ${row}l ${row}r nmos -7.5 $y 10 1 $nets $gates
        pair_of ${row}t0l ${row}t0r nmos -12.26 $y 10 2 {vssa tail vssa} {vbtail vbtail}
    }
    # NMOS CASCODES
    # Units of two fingers on one drain: D A | B B | A || B | A A | B D, where A = M3
    # (outn, source xl, gate gnl) and B = M4; the mirror maps M3 onto M4.
    set yC 24.8
    pair_of Cal Car nmos -15.42 $yC 10 1 {vssa xl outn xl} {D gnl gnl}
    pair_of Cbl Cbr nmos -10.08 $yC 10 1 {xr outp xr outp xr} {gnr gnr gnr gnr}
    pair_of Ccl Ccr nmos -3.36 $yC 10 1 {xl outn xl} {gnl gnl}

    # p+ ring around the NMOS groups, on vssa
    set rN [list -16.72 -6.52 16.72 31.32]
    ring p {*}$rN

    # PAIR AND TAIL STRAPS
    foreach row {P1 P2} {
        set y [expr {$row eq "P1" ? $yP1 : $yP2}]
        set isl [list ${row}t0l ${row}l ${row}r ${row}t0r]
        # vssa: the bus joins the tail's sources and the dummies to the ring
        bus vssa [- $y 3.75] -16.72 16.72 $isl
        stack13 -16.72 [- $y 3.75] ; stack13 16.72 [- $y 3.75]
        tie ${row}t0l 0 -16.72 ; tie ${row}t0r 2 16.72
        tobus tail [+ $y 3.75] $X(tail) $isl
        # xl and xr both cross the axis on Metal3, so they run 2.5 um apart in y and
        # are images of each other in length only; likewise inp and inn, outp and outn
        tobus xl [+ $y 1.25] $X(xl) $isl
        tobus xr [- $y 1.25] $X(xr,r) $isl
        tostrap inp t $X(inp) [list ${row}l ${row}r]
        tostrap inn b $X(inn,r) [list ${row}l ${row}r]
        tostrap vbtail b $X(vbtail) [list ${row}t0l]
        tostrap vbtail t $X(vbtail,r) [list ${row}t0r]
    }
    # CASCODE STRAPS
    set isl {Cal Cbl Ccl Ccr Cbr Car}
    tobus outn [+ $yC 3.75] $X(outn) $isl
    tobus xl [+ $yC 1.25] $X(xl) $isl
    tobus xr [- $yC 1.25] $X(xr,r) $isl
    tobus outp [- $yC 3.75] $X(outp,r) $isl
    tostrap gnl t $X(gnl) $isl
    tostrap gnr b $X(gnr,r) $isl
    tie Cal 0 -16.72 ; tie Car 3 16.72
}
namespace eval ota {
    # PMOS CASCODES
    # M5 and M6 have their bodies on their own sources, so each is split in two halves
    # of four fingers, each half in its own n-well tied by its n+ ring to its source.
    # The halves form a cross-quad: M5 M6 over M6 M5 (rows Q2 over Q1), common
    # centroid, and the mirror maps M5 onto M6.
    set yQ1 40.0 ; set yQ2 56.4
    pair_of Q1l Q1r pmos -6.64 $yQ1 10 0.5 {yl outn yl outn yl} {gpl gpl gpl gpl}
    pair_of Q2l Q2r pmos -6.64 $yQ2 10 0.5 {yr outp yr outp yr} {gpr gpr gpr gpr}
    foreach name {Q1l Q1r Q2l Q2r} {
        set d $D($name)
        set xa [- [cxof $name 0] 1.35] ; set xb [+ [lastx $name] 1.35]
        set cy [dict get $d cy]
        ring n $xa [- $cy 6.3] $xb [+ $cy 6.3]
        tie $name 0 $xa ; tie $name 4 $xb
    }
    # Q1: each half's buses run outwards to its own side's trunks.
    tobus yl [+ $yQ1 3.0] $X(yl) {Q1l}
    tobus outn [- $yQ1 1.0] $X(outn) {Q1l}
    tostrap gpl t $X(gpl) {Q1l}
    tobus yr [+ $yQ1 3.0] $X(yr,r) {Q1r}
    tobus outp [- $yQ1 1.0] $X(outp,r) {Q1r}
    tostrap gpr t $X(gpr,r) {Q1r}
    # Q2: each half's buses cross the other half to reach their side's trunks.
    tobus yr [+ $yQ2 3.0] $X(yr,r) {Q2l}
    tobus outp [+ $yQ2 1.0] $X(outp,r) {Q2l}
    tostrap gpr t $X(gpr,r) {Q2l}
    tobus yl [- $yQ2 1.0] $X(yl) {Q2r}
    tobus outn [- $yQ2 3.0] $X(outn) {Q2r}
    tostrap gpl b $X(gpl) {Q2r}

    # PMOS LOADS
    # One n-well on vdda; like the pair: D A B B A | B A A B D with A = M7 (drain yl),
    # B = M8 (drain yr), the second row swapped. Every gate is on cmfb.
    set yL1 73.0 ; set yL2 85.4
    pair_of L1l L1r pmos -7.5 $yL1 10 1 {vdda yl vdda yr vdda yl} {D cmfb cmfb cmfb cmfb}
    pair_of L2l L2r pmos -7.5 $yL2 10 1 {vdda yr vdda yl vdda yr} {D cmfb cmfb cmfb cmfb}
    set rL [list -8.85 [- $yL1 6.3] 8.85 [+ $yL2 6.3]]
    ring n {*}$rL
    foreach row {L1 L2} {
        set y [expr {$row eq "L1" ? $yL1 : $yL2}]
        set isl [list ${row}l ${row}r]
        bus vdda [- $y 3.75] -8.85 8.85 $isl
        stack13 -8.85 [- $y 3.75] ; stack13 8.85 [- $y 3.75]
        tie ${row}l 0 -8.85 ; tie ${row}r 5 8.85
        tobus yl [+ $y 1.25] $X(yl) $isl
        tobus yr [- $y 1.25] $X(yr,r) $isl
        tostrap cmfb t $X(cmfb) $isl
    }
}
# on the side being drawn: a net's name (its image on the right) and its trunk
proc ota::sw {n} { variable SIDE; return [expr {$SIDE eq "l" ? $n : [swap $n]}] }
proc ota::xt {n} {
    variable SIDE; variable X
    if {$SIDE eq "l"} { return $X($n) }
    if {[info exists X($n,r)]} { return $X($n,r) }
    return $X([swap $n],r)
}
namespace eval ota {
    # BOOSTERS
    # Left: boost_n x1 (senses xl, drives gnl) and boost_p x3 (senses yl, drives gpl);
    # right: their images x2 and x4. Trunks of the booster nets and of the supplies:
    set X(vssa) -27.0 ; set X(vdda) -28.0 ; set X(vrefn) -29.0 ; set X(vrefp) -30.0
    set X(vbbp) -52.0 ; set X(vbbn) -54.0
    foreach n {vssa vdda vrefn vrefp vbbp vbbn} { set X($n,r) [- 0 $X($n)] }

    # boost_n: PMOS tail MT, dummy, pair M1 (A, gate vrefn) and M2 (B, gate xl) as
    # A B B A, dummy, all 4/2 in one strip in an n-well on vdda; NMOS mirror M3 M4 below.
    set yBNp 8.0 ; set yBNn -2.0
    pair_of BNpl BNpr pmos -47.66 $yBNp 4 2 {bnt vdda bnm bnt gnl bnt bnm vdda} \
        {vbbp D vrefn xl xl vrefn D}
    pair_of BNnl BNnr nmos -40.0 $yBNn 4 2 {bnm vssa gnl} {bnm bnm}
    # boost_p: NMOS tail MT and pair M1 (A, gate vrefp) and M2 (B, gate yl) with end
    # dummies, A B B A of 10/2 fingers; PMOS mirror M3 M4 above in an n-well on vdda.
    set yBPn 44.0 ; set yBPp 55.0
    pair_of BPnl BPnr nmos -47.28 $yBPn 10 2 {vssa bpm bpt gpl bpt bpm vssa} \
        {D vrefp yl yl vrefp D}
    pair_of BPtl BPtr nmos -50.86 $yBPn 4 2 {bpt vssa} {vbbn}
    pair_of BPpl BPpr pmos -40.0 $yBPp 2 1 {bpm vdda gpl} {bpm bpm}

    foreach side {l r} {
        set s [expr {$side eq "l" ? 1 : -1}]
        variable SIDE $side
        # rings: contact centres 1.35 um beyond the outer diffusion contacts; the
        # inner side (towards the core) is listed third
        set rBNp [ringbox BNp$side 3.3]
        set rBNn [ringbox BNn$side 3.3]
        set rBPn [ringbox [list BPn$side BPt$side] 6.3]
        set rBPp [ringbox BPp$side 2.3]
        if {$side eq "r"} {
            foreach v {rBNp rBNn rBPn rBPp} {
                set r [set $v]
                set $v [list [lindex $r 2] [lindex $r 1] [lindex $r 0] [lindex $r 3]]
            }
        }
        ring n {*}$rBNp
        ring p {*}$rBNn
        ring p {*}$rBPn
        ring n {*}$rBPp
        # boost_n PMOS strip
        set isl BNp$side
        bus vdda [- $yBNp 0.45] [lindex $rBNp 0] [lindex $rBNp 2] $isl 0.25
        stack13 [lindex $rBNp 0] [- $yBNp 0.45] ; stack13 [lindex $rBNp 2] [- $yBNp 0.45]
        set xs [lsort -real [xs_of $isl bnt]]
        bus bnt [+ $yBNp 0.45] [- [lindex $xs 0] 0.3] [+ [lindex $xs end] 0.3] $isl 0.25
        set xs [lsort -real [xs_of $isl bnm]]
        bus bnm [+ $yBNp 1.35] [- [lindex $xs 0] 0.3] [+ [lindex $xs end] 0.3] $isl 0.25
        set xm [* $s -41.5]
        via 3 $xm [+ $yBNp 1.35]
        tobus [sw gnl] [- $yBNp 1.35] [xt gnl] $isl 0.25
        tostrap vrefn t [xt vrefn] $isl
        tostrap [sw xl] b [xt xl] $isl
        tostrap vbbp t [xt vbbp] $isl
        # boost_n NMOS mirror
        set isl BNn$side
        bus vssa $yBNn [lindex $rBNn 0] [lindex $rBNn 2] $isl 0.25
        stack13 [lindex $rBNn 0] $yBNn ; stack13 [lindex $rBNn 2] $yBNn
        tobus [sw gnl] [- $yBNn 1.0] [xt gnl] $isl 0.25
        localbus bnm [+ $yBNn 1.0] $xm $isl 0.25
        localstrap bnm t $xm $isl
        trunk bnm $xm [- $yBNn 1.3] [+ $yBNp 1.65]

        # boost_p NMOS pair and tail
        set isl [list BPn$side BPt$side]
        bus vssa [- $yBPn 1.25] [lindex $rBPn 0] [lindex $rBPn 2] $isl
        stack13 [lindex $rBPn 0] [- $yBPn 1.25] ; stack13 [lindex $rBPn 2] [- $yBPn 1.25]
        set xs [lsort -real [concat [xs_of BPn$side bpt] [xs_of BPt$side bpt]]]
        bus bpt [+ $yBPn 1.25] [- [lindex $xs 0] 0.3] [+ [lindex $xs end] 0.3] $isl
        set xs [lsort -real [xs_of BPn$side bpm]]
        bus bpm [+ $yBPn 3.75] [- [lindex $xs 0] 0.3] [+ [lindex $xs end] 0.3] BPn$side
        via 3 $xm [+ $yBPn 3.75]
        tobus [sw gpl] [- $yBPn 3.75] [xt gpl] BPn$side
        tostrap vrefp t [xt vrefp] BPn$side
        tostrap [sw yl] b [xt yl] BPn$side
        tostrap vbbn t [xt vbbn] BPt$side
        # boost_p PMOS mirror
        set isl BPp$side
        bus vdda $yBPp [lindex $rBPp 0] [lindex $rBPp 2] $isl 0.15
        stack13 [lindex $rBPp 0] $yBPp ; stack13 [lindex $rBPp 2] $yBPp
        tobus [sw gpl] [- $yBPp 0.6] [xt gpl] $isl 0.15
        localbus bpm [+ $yBPp 0.6] $xm $isl 0.15
        set yg [localstrap bpm t $xm $isl]
        trunk bpm $xm [+ $yBPn 3.45] [+ $yg 0.3]

        # supplies of the rings onto the supply trunks, on Metal3
        foreach {r y} [list $rBNn $yBNn $rBPn [- $yBPn 1.25]] {
            rect m3 [lindex $r 2] [- $y 0.25] [+ [xt vssa] [* $s 0.3]] [+ $y 0.25]
            conn vssa [xt vssa] $y
        }
        foreach {r y} [list $rBNp [- $yBNp 0.45] $rBPp $yBPp] {
            rect m3 [lindex $r 2] [- $y 0.15] [+ [xt vdda] [* $s 0.3]] [+ $y 0.15]
            conn vdda [xt vdda] $y
        }
    }
}
namespace eval ota {
    # COMPENSATION
    # 10 x 10 um cap_cmim (150 fF) beside the boost_p outputs: top plate (TopMetal1)
    # on gpl or gpr through a TopVia1 beside the plate, bottom plate (Metal5) on vdda.
    set yCap 73.0
    set ccell [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10]
    foreach side {l r} {
        set s [expr {$side eq "l" ? 1 : -1}]
        variable SIDE $side
        set xc [* $s -42.0]
        box values 0 0 0 0
        getcell $ccell child 0 0 parent [u $xc] [u $yCap]
        catch {identify C1$side}
        select clear
        set xv [* $s -35.0]
        rect m6 [+ $xc [* $s 4.0]] [- $yCap 1.0] [+ $xv [* $s 0.7]] [+ $yCap 1.0]
        box4 [- $xv 0.31] [- $yCap 0.31] [+ $xv 0.31] [+ $yCap 0.31]
        units internal
        sg13g2::via5_draw
        units microns
        rect m5 [- $xv 0.5] [- $yCap 0.5] [+ $xv 0.5] [+ $yCap 0.5]
        rect m5 $xv [- $yCap 0.25] [+ [xt gpl] [* $s 0.3]] [+ $yCap 0.25]
        conn [sw gpl] [xt gpl] $yCap 4
        # bottom plate: a Metal5 tab below the plate to the vdda trunk
        set yb [- $yCap 7.0]
        rect m5 [- $xc 0.25] [- $yb 0.25] [+ $xc 0.25] [- $yCap 5.5]
        rect m5 $xc [- $yb 0.25] [+ [xt vdda] [* $s 0.3]] [+ $yb 0.25]
        conn vdda [xt vdda] $yb 4

        # SUPPLIES OF THE CORE RINGS
        stack13 [* $s [lindex $rN 0]] [lindex $rN 3]
        rect m3 [* $s [lindex $rN 0]] [- [lindex $rN 3] 0.25] [- [xt vssa] [* $s 0.3]] [+ [lindex $rN 3] 0.25]
        conn vssa [xt vssa] [lindex $rN 3]
        stack13 [* $s [lindex $rL 0]] [lindex $rL 3]
        rect m3 [* $s [lindex $rL 0]] [- [lindex $rL 3] 0.25] [- [xt vdda] [* $s 0.3]] [+ [lindex $rL 3] 0.25]
        conn vdda [xt vdda] [lindex $rL 3]
    }
    # NETS OF BOTH HALVES
    xconn vbtail 21.0 -8.0
    xconn vrefn 29.0 -9.0
    xconn vbbp 52.0 -10.0
    xconn vssa 27.0 -11.0
    xconn vdda 28.0 95.0
    xconn vrefp 30.0 96.0
    xconn vbbn 54.0 97.0

    trunks_draw
    # LABELS
    # Every port, and the probes gnl, gnr, gpl, gpr, yl, yr and tail.
    foreach n {inp xl tail vbtail outn gnl yl gpl cmfb vrefn vrefp vbbp vbbn vdda vssa} {
        label_trunk $n $X($n)
    }
    foreach n {inn xr outp gnr yr gpr} { label_trunk $n $X($n,r) }
}

select top cell
gds write $OUT
puts "WROTE $OUT"
quit -noprompt
