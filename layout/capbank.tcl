# Layers: each unit is the kit's cap_cmim, a Metal5 bottom plate under a TopMetal1 top
# plate. Metal5 is one vssa sheet over the whole cell, with a hole round each active
# plate, and TopMetal1 is a vssa grid between all units. Top plates leave on TopMetal2
# above that shield, bottom plates on Metal4 and Metal3 below it. The cell is symmetric
# under a half turn about its centre: each unit, route and label of one half maps onto
# one of the other half, with the two sides' nets swapped. A mirror would not do: inp
# and inn each cross from one half to the other, and a mirror puts both crossings on
# the same spot of its axis.

drc off
crashbackups stop
if {[info exists env(OUT)]} {set OUT $env(OUT)} else {set OUT build/layout/capbank.gds}
source [file join [file dirname [info script]] common shapes.tcl]

namespace eval capbank {
    namespace path {::tcl::mathop ::tcl::mathfunc ::shapes}
}

# PRIMITIVES
# TopMetal1 to TopMetal2 on one point, one 0.9 um cut, with a TopMetal2 pad of the
# layer's minimum width
proc capbank::via6 {x y} {
    box4 [- $x 0.95] [- $y 0.95] [+ $x 0.95] [+ $y 0.95]
    units internal
    sg13g2::via6_draw
    units microns
    rect m7 [- $x 1.0] [- $y 1.0] [+ $x 1.0] [+ $y 1.0]
}
# one cap_cmim unit centred on (X, Y)
proc capbank::unit {name x y} {
    variable CELL
    box values 0 0 0 0
    getcell $CELL child 0 0 parent [u $x] [u $y]
    catch {identify $name}
    select clear
}

# HALF TURN
# The routes of one half are drawn twice, with S = 1 and S = -1. The second copy is
# the first turned about the origin, with the nets of the two sides exchanged.
proc capbank::R {layer x0 y0 x1 y1} {
    variable S
    rect $layer [* $S $x0] [* $S $y0] [* $S $x1] [* $S $y1]
}
proc capbank::V {n x y} {
    variable S
    if {$n == 6} { via6 [* $S $x] [* $S $y] } else { via $n [* $S $x] [* $S $y] }
}
proc capbank::L {net layer x y} {
    variable S
    variable NET
    label_on $NET($S,$net) $layer [* $S $x] [* $S $y]
}
# a line of WIDTH on LAYER from (X0, Y0) to (X1, Y1), straight across or up
proc capbank::line {layer width x0 y0 x1 y1} {
    set h [/ $width 2.0]
    if {$y0 == $y1} {
        R $layer [- [min $x0 $x1] $h] [- $y0 $h] [+ [max $x0 $x1] $h] [+ $y0 $h]
    } else {
        R $layer [- $x0 $h] [min $y0 $y1] [+ $x0 $h] [max $y0 $y1]
    }
}

# THE CELL
cellname create capbank
load capbank
namespace eval capbank {
    # GRID
    # Unit pitch: the 14.05 um Metal5 plate, 0.7 um to the sheet on each side (the
    # wide-metal rule asks 0.6 um), and a 1.95 um sheet strip between two plates, under
    # a 1.64 um TopMetal1 shield that keeps 1.655 um from the 12.45 um top plates.
    set P 17.4
    set GAP 0.7
    set EXIT 1.5
    set CELL [magic::gencell_makecell sg13g2::cap_cmim w 12.85 l 12.85]
    set hM5 7.025 ; set hTM1 6.225

    # ARRANGEMENT
    # Two rows of five in a ring of 18 dummies. The sides share one centroid, the
    # array's centre: CFp sits above CFn on the axis, each side's CS units flank its
    # own CF in the same row and take the outer places of the other row, and a half
    # turn maps each unit onto its opposite of the other side.
    #     CSn CSp CFp CSp CSn
    #     CSp CSn CFn CSn CSp
    set ROW(1) {CSn CSp CFp CSp CSn}
    set ROW(-1) {CSp CSn CFn CSn CSp}
    set k(CSp) 0 ; set k(CSn) 0
    foreach s {1 -1} {
        for {set j -2} {$j <= 2} {incr j} {
            set kind [lindex $ROW($s) [+ $j 2]]
            if {$kind in {CSp CSn}} {
                incr k($kind)
                set name $kind$k($kind)
            } else {
                set name $kind
            }
            unit $name [* $j $P] [* $s $P 0.5]
        }
    }
    set d 0
    for {set i -3} {$i <= 3} {incr i} {
        foreach s {1 -1} {
            unit CD[incr d] [* $i $P] [* $s $P 1.5]
        }
    }
    foreach i {-3 3} {
        foreach s {1 -1} {
            unit CD[incr d] [* $i $P] [* $s $P 0.5]
        }
    }

    # ROUTING CHANNELS
    # Metal3 buses of the bottom plates run at yP and yR under the dummy row above the
    # array (and, turned, below it), TopMetal2 buses of the top plates at yI and yN
    # over the sheet beyond the ring. Each side's two halves meet on the left (inp,
    # pix) and right (inn, ref) edges. Magic couples a TopVia2 to Metal3 and Metal4
    # through the sheet (6 aF at 5 um), so every TopVia2 keeps more than its 8 um
    # halo from the bottom plates' routes; with the buses beside the jumpers, inp
    # and ref read 22 aF.
    set yRing [* 2.0 $P]
    set yP [- [* 1.5 $P] 1.0] ; set yR [+ [* 1.5 $P] 1.0]
    set yI [+ $yRing 8.0] ; set yN [+ $yI 7.0]
    set xB [+ [* 3.5 $P] 2.5] ; set xT [+ [* 3.5 $P] 6.0]
    set xEdge [+ $xT 2.6] ; set yEdge [+ $yN 3.0]

    # VSSA SHEET
    # Metal5 over the whole cell except a hole round each active plate. The dummies'
    # plates lie in the sheet.
    rect m5 -$xEdge -$yEdge $xEdge $yEdge
    set hHole [+ $hM5 $GAP]
    foreach s {1 -1} {
        for {set j -2} {$j <= 2} {incr j} {
            set x [* $j $P] ; set y [* $s $P 0.5]
            box4 [- $x $hHole] [- $y $hHole] [+ $x $hHole] [+ $y $hHole]
            erase m5
        }
    }

    # VSSA SHIELD GRID
    # TopMetal1 lines midway between all units, down to the sheet at the ring's outer
    # edge. Each dummy's top plate joins the outer line on its own side.
    set xOut [* 3.5 $P] ; set yOut $yRing
    for {set i -3} {$i <= 4} {incr i} {
        set x [* [- $i 0.5] $P]
        rect m6 [- $x 0.82] [- -$yOut 0.82] [+ $x 0.82] [+ $yOut 0.82]
    }
    for {set i -2} {$i <= 2} {incr i} {
        set y [* $i $P]
        rect m6 [- -$xOut 0.82] [- $y 0.82] [+ $xOut 0.82] [+ $y 0.82]
    }
    for {set i -3} {$i <= 4} {incr i} {
        foreach y [list $yOut -$yOut] { via 5 [* [- $i 0.5] $P] $y }
    }
    foreach x [list $xOut -$xOut] {
        for {set i -1} {$i <= 1} {incr i} { via 5 $x [* $i $P] }
    }
    for {set i -3} {$i <= 3} {incr i} {
        set x [* $i $P]
        rect m6 [- $x 0.82] [+ [* 1.5 $P] $hTM1 -0.2] [+ $x 0.82] $yOut
        rect m6 [- $x 0.82] -$yOut [+ $x 0.82] [- [* -1.5 $P] $hTM1 -0.2]
    }
    foreach y [list [* 0.5 $P] [* -0.5 $P]] {
        rect m6 [+ [* 3 $P] $hTM1 -0.2] [- $y 0.82] $xOut [+ $y 0.82]
        rect m6 -$xOut [- $y 0.82] [- [* -3 $P] $hTM1 -0.2] [+ $y 0.82]
    }

    # ROUTES OF ONE HALF
    # Drawn for the top row with S = 1, then turned with S = -1. Roles: A is the top
    # plate of columns -1 to 1, B that of columns -2 and 2, and b0, b1, b2 the bottom
    # plates of columns 0, 1 and 2 (and their images).
    array set NET {
        1,A inp 1,B inn 1,b0 outn 1,b1 pix 1,b2 ref
        -1,A inn -1,B inp -1,b0 outp -1,b1 ref -1,b2 pix
    }
    foreach S {1 -1} {
        set yc [* 0.5 $P]
        for {set j -2} {$j <= 2} {incr j} {
            set xc [* $j $P]
            set top [expr {abs($j) == 2 ? "B" : "A"}]
            set bot b[expr {abs($j)}]

            # Every unit leaves alike, so that each carries the same capacitance of
            # its own routes: the top plate up on TopMetal2 left of the centre, the
            # bottom plate down to Metal4 in the plate's margin beyond the MIM and up
            # right of the centre. Both stay near the centre because Magic couples
            # an edge to layers up to 8 um away, and an exit 3 um off the centre
            # came within that of the next unit's top plate.
            set xt [- $xc $EXIT] ; set yt [+ $yc 4.5]
            V 6 $xt $yt
            if {$top eq "A"} {
                line m7 2.0 $xt [- $yt 0.95] $xt $yI
            } elseif {$j < 0} {
                # B passes under the A bus on a TopMetal1 jumper over the sheet
                line m7 2.0 $xt [- $yt 0.95] $xt [- $yI 4.0]
                V 6 $xt [- $yI 4.0]
                line m6 1.9 $xt [- $yI 4.95] $xt [+ $yI 4.95]
                V 6 $xt [+ $yI 4.0]
                line m7 2.0 $xt [+ $yI 4.0] $xt $yN
            } else {
                line m7 2.0 $xt [- $yt 0.95] $xt $yN
            }

            set xb [+ $xc $EXIT] ; set yb [+ $yc 6.725]
            V 4 $xb $yb
            set yEnd [dict get [list b0 $yEdge b1 $yP b2 $yR] $bot]
            line m4 0.6 $xb [- $yb 0.3] $xb $yEnd
            if {$bot ne "b0"} { V 3 $xb $yEnd }
        }

        # buses, and each side's halves joined at the cell's left and right edges
        line m7 2.0 -$xT $yI [- $P $EXIT] $yI
        line m7 2.0 -$xT -1.0 -$xT $yI
        line m7 2.0 [- [* -2 $P] $EXIT] $yN $xT $yN
        line m7 2.0 $xT -1.0 $xT $yN
        line m3 0.6 -$xB $yP [+ $P $EXIT] $yP
        V 3 -$xB $yP
        line m4 0.6 -$xB -1.0 -$xB $yP
        line m3 0.6 [+ [* -2 $P] $EXIT] $yR $xB $yR
        V 3 $xB $yR
        line m4 0.6 $xB -1.0 $xB $yR

        # LABELS
        L b0 m4 $EXIT [- $yEdge 1.0]
        L A m7 -$xT [/ $yI 2.0]
        L b1 m4 -$xB [/ $yP 2.0]
    }
    set S 1
    label_on vssa m5 0 [+ $yRing 1.5]

    # SUBSTRATE TIE
    # The array has no device of its own that ties the substrate, and extraction
    # couples the plates and buses to it, so a p+ ring inside the sheet's edge takes it
    # to vssa, up to the sheet at each corner.
    set xS [- $xEdge 1.2] ; set yS [- $yEdge 1.2]
    ring p -$xS -$yS $xS $yS
    foreach x [list $xS -$xS] {
        foreach y [list $yS -$yS] {
            stack13 $x $y
            rect m3 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
            via 3 $x $y
            rect m4 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
            via 4 $x $y
        }
    }
}

select top cell
gds write $OUT
puts "WROTE $OUT"
quit -noprompt
