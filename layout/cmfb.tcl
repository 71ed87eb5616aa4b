# Layers: the generators put Metal1, a Via1 and a Metal2 stripe on every diffusion
# contact and a Metal2 pad on every gate contact, on one side of the row only. Metal2
# runs up and down (columns between rows, gate joins), Metal3 runs across (straps and
# the lines out of the rows), Metal4 runs up and down (gate trunks, outp risers), and
# Metal5 and TopMetal1 carry the capacitors, the cmfb spine and botp. The cell is
# mirror-symmetric about x = 0: the p half on the left, the n half its image on the
# right, with the four switch rows centred on the axis and shared by both halves.

drc off
crashbackups stop
if {[info exists env(OUT)]} {set OUT $env(OUT)} else {set OUT build/layout/cmfb.gds}
source [file join [file dirname [info script]] common shapes.tcl]

namespace eval cmfb {
    namespace path {::tcl::mathop ::tcl::mathfunc ::shapes}
}

# PRIMITIVES
# Metal3 up to Metal5 on one point, with a Metal4 pad large enough for its minimum area
proc cmfb::stack35 {x y} {
    via 3 $x $y
    rect m4 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    via 4 $x $y
}
# Metal5 up to TopMetal1 on one point
proc cmfb::stack56 {x y} {
    rect m5 [- $x 0.5] [- $y 0.5] [+ $x 0.5] [+ $y 0.5]
    via 5 $x $y
}
# the ring's Metal1 is only 0.16 um wide, so labels are small
proc cmfb::label_on {net layer x y} { shapes::label_on $net $layer $x $y 0.05 }
# a Metal3 line across at Y, 0.3 um wide, from X0 to X1
proc cmfb::line {y x0 x1} { rect m3 $x0 [- $y 0.15] $x1 [+ $y 0.15] }

# DEVICES
# row NAME KIND CY NETS GATES SIDE
# One call of the kit's generator, 0.5/0.45 um fingers, centred on the axis at CY, gate
# contacts on the top (t) or bottom (b) side only, so that the diffusion stripes can
# leave on the other side. NETS names each diffusion contact from left to right,
# GATES each finger.
proc cmfb::row {name kind cy nets gates side} {
    variable D
    set w 0.5 ; set l 0.45
    set nf [llength $gates]
    if {[llength $nets] != $nf + 1} { error "$name: [llength $nets] nets for $nf fingers" }
    set p [+ $l 0.38]
    set x0 [- [* -0.5 $nf $p] 0.15]
    set top [expr {$side eq "t"}]
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$kind w $w l $l nf $nf guard 0 \
        topc $top botc [- 1 $top]]
    # the generator centres its cell on the poly, which reaches 0.19 um further on
    # the contact side
    set yc [expr {$top ? $cy + 0.095 : $cy - 0.095}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u 0] [u $yc]
    catch {identify $name}
    select clear
    set yg [expr {$top ? $cy + $w / 2.0 + 0.22 : $cy - $w / 2.0 - 0.22}]
    set D($name) [dict create cy $cy w $w l $l nf $nf p $p x0 $x0 yg $yg nets $nets gates $gates]
}
proc cmfb::cxof {name j} {
    variable D
    return [+ [dict get $D($name) x0] 0.15 [* $j [dict get $D($name) p]]]
}
proc cmfb::gxof {name k} {
    variable D
    set d $D($name)
    return [+ [dict get $d x0] 0.34 [/ [dict get $d l] 2.0] [* $k [dict get $d p]]]
}
proc cmfb::ygof {name} { variable D; return [dict get $D($name) yg] }
proc cmfb::cyof {name} { variable D; return [dict get $D($name) cy] }
# xs of the stripes (nets) or gates of NET in a row
proc cmfb::xs_of {name net {what nets}} {
    variable D
    set r {}
    set i 0
    foreach n [dict get $D($name) $what] {
        if {$n eq $net} { lappend r [expr {$what eq "nets" ? [cxof $name $i] : [gxof $name $i]}] }
        incr i
    }
    return $r
}

# STRAPS
# columns A B: a Metal2 column on every stripe from row A to row B; the rows have the
# same nets in the same places
proc cmfb::columns {a b} {
    variable D
    if {[dict get $D($a) nets] ne [dict get $D($b) nets]} { error "columns $a $b: nets differ" }
    set ya [cyof $a] ; set yb [cyof $b]
    for {set j 0} {$j <= [dict get $D($a) nf]} {incr j} {
        set x [cxof $a $j]
        rect m2 [- $x 0.1] $ya [+ $x 0.1] $yb
    }
}
# tap NET Y X0 X1 ROW: a Metal3 line at Y from X0 to X1 with a Via2 on every column of
# NET in ROW
proc cmfb::tap {net y x0 x1 row} {
    line $y $x0 $x1
    foreach x [xs_of $row $net] { via 2 $x $y }
}
# gate pads of a row with its gate contacts on the side away from the row: each pad is
# grown outwards by EXT for the Metal2 minimum area, or out to a strap
proc cmfb::grow {name k ext} {
    set xg [gxof $name $k]
    set yg [ygof $name]
    set s [expr {$yg > [cyof $name] ? 1 : -1}]
    rect m2 [- $xg 0.115] [- $yg [* $s 0.145]] [+ $xg 0.115] [+ $yg [* $s $ext]]
}
# strap NET Y X0 X1 ROW: a Metal3 strap at Y with a Via2 on every gate of NET in ROW
proc cmfb::strap {net y x0 x1 row} {
    rect m3 $x0 [- $y 0.145] $x1 [+ $y 0.145]
    foreach x [xs_of $row $net gates] { via 2 $x $y }
}
# a cap_cmim of W um square centred on (X, Y)
proc cmfb::cap {name w x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    catch {identify $name}
    select clear
}

# THE CELL
cellname create cmfb
load cmfb
namespace eval cmfb {
    # SWITCH ROWS
    # Every transmission gate has its NMOS and PMOS in rows of the same nets, one
    # above the other, so that one Metal2 column joins their stripes. Rows from the
    # top: NA and PA switch the sensing side (outp, topp, cmref and the images), PB
    # and NB the capacitor side (cmfb, botp, vbcm). The switches need no matching
    # beyond the mirror, so they have no dummies.
    set yNA 0.0 ; set yPA -3.95 ; set yPB -6.69 ; set yNB -10.64
    row NA nmos $yNA {outp topp cmref topn outn} {ph2 ph1 ph1 ph2} t
    row PA pmos $yPA {outp topp cmref topn outn} {ph2b ph1b ph1b ph2b} b
    row PB pmos $yPB {cmfb botp vbcm botn cmfb} {ph2b ph1b ph1b ph2b} t
    row NB nmos $yNB {cmfb botp vbcm botn cmfb} {ph2 ph1 ph1 ph2} b
    columns NA PA
    columns PB NB

    # one p+ ring round all four rows on vssa, n-well of both PMOS rows on vdda
    # The kit's ring procedure paints pwell over the whole box of a p ring, which
    # takes away any n-well inside, so the p ring is drawn first.
    set rP [list -5.0 2.6 5.0 [- $yNB 2.6]]
    ring p {*}$rP
    set rW [list -3.01 -2.4 3.01 -8.24]
    ring n {*}$rW

    # GATES
    # A clock that couples into botp while it floats moves the output common mode by
    # about 3.3 V times the difference to its complement over Cs. Every row is
    # therefore strapped alike, the inner gates (ph1, ph1b) 0.6 um beyond their pads
    # and the outer ones (ph2, ph2b) 1.2 um, so that each clock and its complement
    # couple equally into botp and botn.
    foreach name {NA PB NB} {
        set yg [ygof $name]
        set s [expr {$yg > [cyof $name] ? 1 : -1}]
        foreach k {0 1 2 3} {
            set net [lindex [dict get $D($name) gates] $k]
            set near [expr {$k == 1 || $k == 2}]
            set Y($name,$net) [+ $yg [* $s [expr {$near ? 0.6 : 1.2}]]]
            if {$name ne "PB"} { grow $name $k [expr {$near ? 0.8 : 1.4}] }
        }
    }
    # NMOS rows: each strap reaches a trunk on either side
    set X(ph1) 3.9 ; set X(ph2) 4.5
    foreach name {NA NB} {
        foreach net {ph1 ph2} {
            strap $net $Y($name,$net) [- -$X($net) 0.3] [+ $X($net) 0.3] $name
            foreach s {-1 1} { via 3 [* $s $X($net)] $Y($name,$net) }
        }
    }
    foreach s {-1 1} {
        foreach net {ph1 ph2} {
            rect m4 [- [* $s $X($net)] 0.15] [- $Y(NB,$net) 0.3] [+ [* $s $X($net)] 0.15] [+ $Y(NA,$net) 0.3]
        }
    }
    # PMOS rows face each other: each gate pad of PA is joined on Metal2 to the one of
    # PB below it, and both straps run between the rows, 0.6 um from PA's pads too.
    for {set k 0} {$k < 4} {incr k} {
        set xg [gxof PA $k]
        rect m2 [- $xg 0.115] [- [ygof PB] 0.145] [+ $xg 0.115] [+ [ygof PA] 0.145]
    }
    foreach net {ph1b ph2b} { strap $net $Y(PB,$net) -2.0 2.0 PB }

    # SENSING CAPACITORS
    # CCp and CCn side by side above the rows, so that outp and outn see the same
    # capacitance into cmfb; their top plates are joined by a TopMetal1 bridge on the
    # axis, which takes cmfb down on a Metal5 spine.
    set xCC 5.5 ; set yCC 8.0
    cap CCp 8.1 -$xCC $yCC
    cap CCn 8.1 $xCC $yCC
    rect m6 -2.0 [- $yCC 1.0] 2.0 [+ $yCC 1.0]
    stack56 0 $yCC
    # SWITCHED CAPACITORS
    # CSp and CSn beside the well, top plate on botp, bottom plate on topp
    set xCS 9.25 ; set yCS -3.88
    cap CSp 5.7 -$xCS $yCS
    cap CSn 5.7 $xCS $yCS

    # SENSING SIDE, between NA and PA
    set yOut -1.0 ; set yTop -1.7 ; set xRiser 2.4 ; set xTab 5.5
    foreach s {-1 1} {
        set out [expr {$s < 0 ? "outp" : "outn"}]
        set top [expr {$s < 0 ? "topp" : "topn"}]
        # outp up to the bottom plate of CCp on a Metal4 riser and a Metal5 tab
        set xo [lindex [xs_of NA $out] 0]
        tap $out $yOut [- $xo [* $s 0.15]] [* $s [+ $xRiser 0.3]] NA
        via 3 [* $s $xRiser] $yOut
        set yb [- $yCC 4.65]
        rect m5 [* $s [- $xRiser 0.25]] [- $yb 0.8] [* $s [+ $xRiser 0.25]] [+ $yb 0.3]
        via 4 [* $s $xRiser] [- $yb 0.5]
        rect m4 [* $s [- $xRiser 0.15]] [- $yOut 0.3] [* $s [+ $xRiser 0.15]] [- $yb 0.3]
        set X($out) [* $s $xRiser]
        # topp out to the bottom plate of CSp on a Metal5 tab beside the plate
        set xt [lindex [xs_of NA $top] 0]
        tap $top $yTop [- $xt [* $s 0.15]] [* $s [+ $xTab 0.3]] NA
        stack35 [* $s $xTab] $yTop
        rect m5 [* $s [- $xTab 0.25]] [- $yTop 0.25] [* $s [- $xCS 3.0]] [+ $yTop 0.25]
    }

    # CAPACITOR SIDE, between PB and NB
    # cmfb: the outer columns joined across, then up the spine to the bridge. The
    # spine is on Metal5 to keep it off the ph1 pads of NA, and the joiner runs just
    # below PB, where it couples as much into ph1b as into ph1 (0.151 and 0.154 fF
    # extracted); near NB the two differed by 0.13 fF and the output common mode
    # rippled more in reset.
    set yFb [+ $yNB 3.3] ; set yBot [+ $yNB 2.6]
    tap cmfb $yFb [- [cxof NB 0] 0.15] [+ [cxof NB 4] 0.15] NB
    stack35 0 $yFb
    rect m5 -0.25 [- $yFb 0.25] 0.25 $yCC
    foreach s {-1 1} {
        set bot [expr {$s < 0 ? "botp" : "botn"}]
        # botp out below CSp on Metal5, clear of the gate straps, up to TopMetal1
        # and onto its top plate
        set xb [lindex [xs_of NB $bot] 0]
        via 2 $xb $yBot
        rect m3 [- $xb 0.2] [- $yBot 0.2] [+ $xb 0.2] [+ $yBot 0.2]
        stack35 $xb $yBot
        rect m5 $xb [- $yBot 0.2] [* $s $xCS] [+ $yBot 0.2]
        stack56 [* $s $xCS] $yBot
        rect m6 [* $s [- $xCS 1.0]] [- $yBot 1.0] [* $s [+ $xCS 1.0]] [- $yCS 2.0]
    }

    # LABELS
    label_on outp m4 $X(outp) 0.5
    label_on outn m4 $X(outn) 0.5
    label_on cmfb m5 0 [/ [+ $yCC [lindex $rP 1]] 2.0]
    label_on cmref m2 0 [- $yNA 0.6]
    label_on vbcm m2 0 [+ $yNB 0.7]
    label_on ph1 m4 -$X(ph1) $yPA
    label_on ph2 m4 -$X(ph2) $yPA
    label_on ph1b m3 -1.8 $Y(PB,ph1b)
    label_on ph2b m3 -1.8 $Y(PB,ph2b)
    label_on vdda m1 [lindex $rW 0] $yPA
    label_on vssa m1 [lindex $rP 0] $yPA
}

select top cell
gds write $OUT
puts "WROTE $OUT"
quit -noprompt
