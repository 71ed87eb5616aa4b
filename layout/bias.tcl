# Layers: as in the core, the generators put Metal1 and a Metal2 stripe on every
# diffusion contact and a Metal2 pad on every gate contact. Metal3 runs across the rows
# (buses, gate straps and the runs to the trunks), Metal4 carries one vertical trunk for
# each net in the channel between the devices and the capacitors, and Metal5 brings the
# capacitor plates onto the trunks. The MOS groups sit at the lower left, the rppd
# arrays above them, the cap_cmim column right of the channel.

drc off
crashbackups stop
if {[info exists env(OUT)]} {set OUT $env(OUT)} else {set OUT build/layout/bias.gds}
source [file join [file dirname [info script]] common shapes.tcl]

namespace eval bias {
    namespace path {::tcl::mathop ::tcl::mathfunc ::shapes}
}

# PRIMITIVES
proc bias::place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    catch {identify $name}
    select clear
}

# MOS ISLANDS
# island NAME KIND XC0 CY W L NETS GATES, as in the core: nf = [llength GATES] fingers
# of W/L, diffusion contact 0 at XC0, NETS the contacts from left to right, "D" a dummy
# gate tied to the contact beside it at the island's end.
proc bias::island {name kind xc0 cy w l nets gates} {
    variable D
    set nf [llength $gates]
    if {[llength $nets] != $nf + 1} { error "$name: [llength $nets] nets for $nf fingers" }
    set p [+ $l 0.38]
    set W [+ [* [- $nf 1] $p] $l 0.68]
    set x0 [- $xc0 0.15]
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$kind w $w l $l nf $nf guard 0]
    place $cell $name [+ $x0 [/ $W 2.0]] $cy
    set D($name) [dict create kind $kind x0 $x0 cy $cy w $w l $l nf $nf p $p nets $nets gates $gates]
    # short gates: the Metal2 gate pads are under the Metal2 minimum area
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
    for {set k 0} {$k < $nf} {incr k} {
        if {[lindex $gates $k] ne "D"} continue
        diode $name [expr {2 * $k < $nf ? $k : $k + 1}] $k
    }
}
# contact J joined on Metal1 to the bottom gate contact of finger K (dummies, diodes)
proc bias::diode {name j k} {
    variable D
    set d $D($name)
    set xc [cxof $name $j]
    set xg [gxof $name $k]
    set yb [- [dict get $d cy] [/ [dict get $d w] 2.0]]
    set xe [expr {$xc < $xg ? $xc - 0.02 : $xc + 0.02}]
    rect m1 $xe [- $yb 0.325] $xg [+ $yb 0.3]
}
proc bias::cxof {name j} {
    variable D
    set d $D($name)
    return [+ [dict get $d x0] 0.15 [* $j [dict get $d p]]]
}
proc bias::gxof {name k} {
    variable D
    set d $D($name)
    return [+ [dict get $d x0] 0.34 [/ [dict get $d l] 2.0] [* $k [dict get $d p]]]
}
proc bias::xs_of {name net {what nets}} {
    variable D
    set r {}
    set i 0
    foreach n [dict get $D($name) $what] {
        if {$n eq $net} { lappend r [expr {$what eq "nets" ? [cxof $name $i] : [gxof $name $i]}] }
        incr i
    }
    return $r
}

# STRAPS AND TRUNKS
# Every net has one Metal4 trunk in the channel at X(net). conn NET Y puts a Via3 (or
# a Via4 for Metal5) on it and records Y; trunks_draw draws each trunk over its records.
proc bias::conn {net y {v 3}} {
    variable X
    variable T
    via $v $X($net) $y
    lappend T($net) $y
}
proc bias::trunks_draw {} {
    variable X
    variable T
    foreach net [array names T] {
        set ys [lsort -real $T($net)]
        rect m4 [- $X($net) 0.25] [- [lindex $ys 0] 0.3] [+ $X($net) 0.25] [+ [lindex $ys end] 0.3]
    }
}
# bus NET Y X0 ISL: a Metal3 bus from X0 to the net's trunk, with a Via2 on every
# stripe of NET in the islands ISL
proc bias::bus {net y x0 isl {hw 0.25}} {
    variable D
    variable X
    set x1 [+ $X($net) 0.3]
    rect m3 $x0 [- $y $hw] $x1 [+ $y $hw]
    foreach name $isl {
        set d $D($name)
        if {abs($y - [dict get $d cy]) > [dict get $d w] / 2.0 - 0.3} { error "bus $net at $y misses $name" }
        foreach x [xs_of $name $net] {
            if {$x >= $x0} { via 2 $x $y }
        }
    }
    conn $net $y
}
# strap NET SIDE ISL: a Metal3 strap along the top (t) or bottom (b) gate contacts to
# the net's trunk, with a Via2 on every gate of NET in the islands ISL
proc bias::strap {net side isl} {
    variable D
    variable X
    set y {}
    set xs {}
    foreach name $isl {
        set d $D($name)
        set cy [dict get $d cy]
        set w [dict get $d w]
        set yy [expr {$side eq "t" ? $cy + $w / 2.0 + 0.22 : $cy - $w / 2.0 - 0.22}]
        if {$y eq {}} { set y $yy } elseif {abs($y - $yy) > 0.001} { error "strap $net: rows differ" }
        foreach x [xs_of $name $net gates] { via 2 $x $y; lappend xs $x }
    }
    rect m3 [- [min {*}$xs] 0.2] [- $y 0.145] [+ $X($net) 0.3] [+ $y 0.145]
    conn $net $y
    return $y
}
# up NET NAME J Y: contact J of an island onto Metal4 and up or down to Y, then a
# Metal3 run from there to the trunk
proc bias::up {net name j y0 y} {
    variable X
    set x [cxof $name $j]
    via 2 $x $y0
    rect m3 [- $x 0.2] [- $y0 0.2] [+ $x 0.2] [+ $y0 0.2]
    via 3 $x $y0
    rect m4 [- $x 0.25] [- [min $y0 $y] 0.3] [+ $x 0.25] [+ [max $y0 $y] 0.3]
    via 3 $x $y
    rect m3 [- $x 0.3] [- $y 0.2] [+ $X($net) 0.3] [+ $y 0.2]
    conn $net $y
}
# a Metal1 bar from an island's end contact to a ring side at X, over the row's middle
proc bias::tie {name j xring} {
    variable D
    set cy [dict get $D($name) cy]
    rect m1 [cxof $name $j] [- $cy 0.5] $xring [+ $cy 0.5]
}

# RESISTORS
# resarray NAME W L NX X YB: one call of the kit's rppd generator, NX straight segments
# of W/L at a pitch of W + 0.48 um, the first at X, their bodies from YB up. The
# generator's salicide and implant blocks merge across neighbouring arrays.
proc bias::resarray {name w l nx x yb} {
    variable R
    set pitch [+ $w 0.48]
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l nx $nx guard 0 bar 0]
    place $cell $name [+ $x [* [- $nx 1] $pitch 0.5]] [+ $yb [/ $l 2.0]]
    for {set i 0} {$i < $nx} {incr i} {
        lappend R(segs) [list [+ $x [* $i $pitch]] $w $yb [+ $yb $l]]
    }
}
# the end of segment S (top t or bottom b): x, half width, y of its head's centre
proc bias::head {s side} {
    variable R
    lassign [lindex $R(segs) $s] x w yb yt
    return [list $x [/ $w 2.0] [expr {$side eq "t" ? $yt + 0.24 : $yb - 0.24}]]
}
# stub S SIDE Y: a Metal2 stub from a head to a Metal3 level at Y, with its Via2
proc bias::stub {s side y} {
    lassign [head $s $side] x hw yh
    rect m2 [- $x 0.15] [min $yh $y] [+ $x 0.15] [+ [max $yh $y] 0.15]
    if {$y < $yh} { rect m2 [- $x 0.15] [- $y 0.15] [+ $x 0.15] $yh }
    via 2 $x $y
    return $x
}
# level SIDE Y S ...: a Metal3 line at Y joining the top (t) or bottom (b) heads of
# the segments S
proc bias::level {side y args} {
    set xs {}
    foreach s $args { lappend xs [stub $s $side $y] }
    rect m3 [- [min {*}$xs] 0.3] [- $y 0.15] [+ [max {*}$xs] 0.3] [+ $y 0.15]
}
# resrun NET SIDE Y S ...: the same, carried on to the net's trunk
proc bias::resrun {net side y args} {
    variable X
    set xs {}
    foreach s $args { lappend xs [stub $s $side $y] }
    rect m3 [- [min {*}$xs] 0.3] [- $y 0.2] [+ $X($net) 0.3] [+ $y 0.2]
    conn $net $y
}
# jumper S SIDE: Metal1 across the heads of segments S and S + 1
proc bias::jumper {s side} {
    lassign [head $s $side] x0 hw0 y0
    lassign [head [+ $s 1] $side] x1 hw1 y1
    rect m1 [- $x0 $hw0 -0.02] [- [min $y0 $y1] 0.145] [+ $x1 $hw1 -0.02] [+ [max $y0 $y1] 0.145]
}

# CAPACITORS
# cap NAME L YC TOP BOTTOM: an L x L cap_cmim with its Metal5 plate's left edge at
# XC; the top plate (TopMetal1) reaches a TopVia1 left of the plate, 3 um above the
# centre, and the bottom plate a Metal5 run 3 um below it; both run left to the trunks.
proc bias::cap {name l yc top bottom} {
    variable X
    variable XC
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $l l $l]
    set xc [+ $XC 0.6 [/ $l 2.0]]
    place $cell $name $xc $yc
    set xv [- $XC 1.4]
    set yt [+ $yc 3.0]
    rect m6 [+ $XC 3.0] [- $yt 1.0] [- $xv 0.7] [+ $yt 1.0]
    box4 [- $xv 0.31] [- $yt 0.31] [+ $xv 0.31] [+ $yt 0.31]
    units internal
    sg13g2::via5_draw
    units microns
    rect m5 [- $xv 0.5] [- $yt 0.5] [+ $xv 0.5] [+ $yt 0.5]
    rect m5 [- $X($top) 0.3] [- $yt 0.25] $xv [+ $yt 0.25]
    conn $top $yt 4
    set yb [- $yc 3.0]
    rect m5 [- $X($bottom) 0.3] [- $yb 0.25] [+ $XC 1.0] [+ $yb 0.25]
    conn $bottom $yb 4
}

# THE CELL
cellname create bias
load bias
namespace eval bias {
    # Trunks, left to right in the channel
    set i 0
    foreach net {vssa vdda iref vbtail vbbn vbbp vbdac vbcm vcm_in vrefn vrefp vocm
                 cascode pairtail vcmhigh tail mirror} {
        set X($net) [+ 60.0 $i]
        incr i
    }

    # NMOS MIRROR BANK
    # All l = 2 um on vbtail, bottom-aligned so that one strap takes every gate. MB0 is
    # drawn in halves at both ends around MN1, MN2 and MN3, so that its centroid is the
    # bank's, with a dummy outside each half on its drain (interdigitated, end dummies).
    set yNB 0.0
    foreach {name xc0 w nets gates} {
        NB0 1.35  5   {vssa iref vssa}     {D vbtail}
        NB1 7.91  2   {vssa vbbp}          {vbtail}
        NB2 12.09 4.3 {vssa cascode}       {vbtail}
        NB3 16.27 5   {vssa pairtail}      {vbtail}
        NB4 20.45 5   {vssa iref vssa}     {vbtail D}
    } {
        island $name nmos $xc0 [+ $yNB [/ $w 2.0]] $w 2 $nets $gates
    }
    set isl {NB0 NB1 NB2 NB3 NB4}
    strap vbtail b $isl
    bus vssa [+ $yNB 0.5] 0.0 $isl 0.2
    bus vbbp [+ $yNB 1.3] 9.99 NB1 0.2
    bus cascode [+ $yNB 2.0] 14.17 NB2 0.2
    bus pairtail [+ $yNB 2.7] 18.35 NB3 0.2
    bus iref [+ $yNB 3.4] 3.43 {NB0 NB4} 0.2
    tie NB0 0 0.0

    # NMOS PAIR, MR1 AND MN4
    # MA and MB as D A B B A D, 10/4 um fingers, common centroid; MR1 (the replica of
    # one input finger, gate and drain on vcm_in) and the vbbn diode MN4 beside them.
    set yNP 12.5
    island NP nmos 1.35 $yNP 10 4 {vssa vbdac pairtail mirror pairtail vbdac vssa} \
        {D vcmhigh vcm_in vcm_in vcmhigh D}
    island NR1 nmos 29.63 $yNP 10 1 {tail vcm_in} {vcm_in}
    diode NR1 1 0
    island NN4 nmos 33.01 $yNP 2 2 {vbbn vssa} {vbbn}
    diode NN4 0 0
    strap vcm_in b {NP NR1}
    strap vcmhigh t {NP}
    bus vssa [- $yNP 3.75] 0.0 {NP}
    bus tail [- $yNP 2.5] 29.33 {NR1}
    bus mirror [- $yNP 1.25] 14.19 {NP}
    bus vbbn $yNP 32.71 {NN4} 0.2
    bus pairtail [+ $yNP 1.25] 9.81 {NP}
    bus vbdac [+ $yNP 3.75] 5.43 {NP}
    tie NN4 1 36.74

    # p+ ring on vssa round both rows
    ring p 0.0 -1.3 36.74 [+ $yNP 6.3]
    foreach y [list [+ $yNB 0.5] [- $yNP 3.75]] { stack13 0.0 $y; stack13 36.74 $y }
}
namespace eval bias {
    # PMOS MIRRORS ON VBBP
    # One finger each, bottom-aligned under one strap; MP1 (the diode) in the middle,
    # a dummy at each end on the drain beside it. MP2's drain leaves upwards on Metal4,
    # since both 2 um rows already carry vdda and MP4's drain.
    set yPB 23.1
    foreach {name xc0 w nets gates} {
        PB0 1.35  2 {vdda vbbn vdda}    {D vbbp}
        PB1 7.91  2 {vdda vbbp}         {vbbp}
        PB2 12.09 2 {vdda vrefn}        {vbbp}
        PB3 16.27 5 {vdda vcmhigh vdda} {vbbp D}
    } {
        island $name pmos $xc0 [+ $yPB [/ $w 2.0]] $w 2 $nets $gates
    }
    diode PB1 1 0
    set isl {PB0 PB1 PB2 PB3}
    strap vbbp b $isl
    bus vdda [+ $yPB 0.5] 0.0 $isl 0.2
    bus vrefn [+ $yPB 1.3] 14.17 PB2 0.2
    bus vcmhigh [+ $yPB 2.0] 18.35 PB3 0.2
    up vbbn PB0 1 [+ $yPB 1.3] 29.3

    # MPA AND MPB, MR7
    # MPA and MPB are 10/10 um, side by side on a shared source with a dummy at each
    # end (a matched pair); MPB is the diode. MR7 is one finger of the load M7.
    set yPM 35.6
    island PM pmos 1.35 $yPM 10 10 {vdda vbdac vdda mirror vdda} {D mirror mirror D}
    diode PM 3 2
    island PR7 pmos 44.87 $yPM 10 1 {vdda vrefp} {vbcm}
    strap mirror t {PM}
    strap vbcm b {PR7}
    bus vdda [- $yPM 3.75] 0.0 {PM PR7}
    bus vrefp [- $yPM 1.25] 45.95 {PR7}
    bus vbdac [+ $yPM 1.25] 11.43 {PM}

    # MPD
    # Ten 1/20 um units, diodes on vbdac, two to a row on a shared drain.
    for {set k 0} {$k < 5} {incr k} {
        set y [+ 43.4 [* $k 3.0]]
        island PD$k pmos 1.35 $y 1 20 {vdda vbdac vdda} {vbdac vbdac}
        diode PD$k 1 0
        strap vbdac t PD$k
        tie PD$k 0 0.0
        tie PD$k 2 47.6
    }

    # n+ ring on vdda round the PMOS rows
    ring n 0.0 21.8 47.6 57.3
    foreach y [list [+ $yPB 0.5] [- $yPM 3.75]] { stack13 0.0 $y; stack13 47.6 $y }

    # MR5
    # Its body is its source (vrefp), so it has its own n-well and n+ ring on vrefp.
    set yR5 69.3
    island PR5 pmos 1.35 $yR5 10 0.5 {vrefp vbcm} {cascode}
    ring n 0.0 [- $yR5 6.3] 3.58 [+ $yR5 6.3]
    tie PR5 0 0.0
    strap cascode t {PR5}
    bus vbcm [+ $yR5 1.25] 1.93 {PR5}
    stack13 3.58 [- $yR5 3.75]
    rect m3 3.28 [- $yR5 3.95] [+ $X(vrefp) 0.3] [- $yR5 3.55]
    conn vrefp [- $yR5 3.75]
}
namespace eval bias {
    # VOCM DIVIDER
    # RV1 to RV7, each four 0.5 um segments: 2 x 113.39 + 2 x 113.40 um = 453.58 um.
    # The 28 segments are interdigitated as ABCDEFG GFEDCBA ABCDEFG GFEDCBA, so all
    # seven share one centroid, with a dummy segment at each end. Segments -1 to 13
    # are 113.39 um, 14 to 28 are 113.40 um; segment n is R(segs) entry n + 1.
    set yR 84.0
    resarray RVL 0.5 113.39 15 2.0 $yR
    resarray RVR 0.5 113.40 15 [+ 2.0 [* 15 0.98]] $yR
    proc rv {n} { return [+ $n 1] }
    # bottom joins a-b and c-d of RV(k+1), the outermost lowest
    for {set k 0} {$k < 7} {incr k} {
        set y [- 82.8 [* 0.7 [- 6 $k]]]
        level b $y [rv $k] [rv [- 13 $k]]
        level b $y [rv [+ 14 $k]] [rv [- 27 $k]]
    }
    # top joins b-c of each, then d of RV(k+1) to a of RV(k+2), nested outwards
    set y 198.6
    for {set k 0} {$k < 7} {incr k} {
        level t $y [rv [- 13 $k]] [rv [+ 14 $k]]
        set y [+ $y 0.7]
    }
    foreach k {5 4 3 1 0} {
        level t $y [rv [- 27 $k]] [rv [+ $k 1]]
        set y [+ $y 0.7]
    }

    # RTOP, RBOT, RC
    # 1 um segments in one row: dummy, RTOP (3 x 99.95 + 2 x 99.94 um), RBOT
    # (3 x 104.27 um), RC (2 x 112.94 um), dummy; RTOP and RBOT in one meander.
    set s0 [llength $R(segs)]
    resarray RWA 1 99.95 4 33.5 $yR
    resarray RWB 1 99.94 2 [+ 33.5 [* 4 1.48]] $yR
    resarray RWC 1 104.27 3 [+ 33.5 [* 6 1.48]] $yR
    resarray RWD 1 112.94 3 [+ 33.5 [* 9 1.48]] $yR
    proc rw {n} { variable s0; return [+ $s0 $n] }
    foreach {j side} {1 b 2 t 3 b 4 t 5 b 6 t 7 b 9 b} { jumper [rw $j] $side }
    resrun vrefn t 198.6 [rw 1]
    resrun vbcm t 199.3 [rw 9]
    resrun cascode t 200.0 [rw 10]
    resrun tail b 82.8 [rw 5]

    # RD AND RB0
    set s1 [llength $R(segs)]
    resarray RD 2 50.73 1 53.0 $yR
    resarray RB0 2 1.27 1 56.5 $yR
    resrun vcmhigh t 135.9 $s1
    resrun vcm_in b 82.1 $s1
    resrun iref t 86.6 [+ $s1 1]
    resrun vbtail b 81.4 [+ $s1 1]

    # ENDS OF THE DIVIDER
    # vdda on segment 0, vssa on 21 and on RBOT's end, the vocm tap on d of RV3 (25)
    # and a of RV4 (3), the dummies at both ends of both rows on vssa
    resrun vssa t 207.8 [rv -1] [rv 21] [rv 28] [rw 0] [rw 8] [rw 11]
    resrun vdda t 208.6 [rv 0]
    resrun vocm t 209.4 [rv 3] [rv 25]
    resrun vssa b 77.9 [rv -1] [rv 28] [rw 0] [rw 11]

    # Magic writes no EXTBlock for rppd; it is drawn over the resistors as a mask hint
    # (Rppd.d: 0.18 um round the poly).
    property MASKHINTS_EXTBLOCK 1.4 83.0 58.0 198.3
}
namespace eval bias {
    # DECOUPLING
    # Plates stacked right of the channel, 3 um apart; the top plate comes first.
    set XC 80.0
    cap CI 51.6 26.4 vcm_in vssa
    cap CV1 36.5 74.65 vdda vocm
    cap CV2 31.6 112.9 vocm vssa
    cap CN 18.3 142.05 vrefn vssa
    cap CP 18.3 164.55 vdda vrefp
    cap CB 18.3 187.05 vdda vbcm

    trunks_draw
    # LABELS
    foreach net {iref vbtail vbbn vbbp vbdac vbcm vcm_in vrefn vrefp vocm vdda vssa} {
        set ys [lsort -real $T($net)]
        label_on $net m4 $X($net) [/ [+ [lindex $ys 0] [lindex $ys 1]] 2.0]
    }
}

select top cell
gds write $OUT
puts "WROTE $OUT"
quit -noprompt
