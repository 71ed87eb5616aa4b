# Layers: the generators put Metal1 and a Metal2 stripe on every diffusion contact and a
# Metal2 strip along every gate's top contact (the units and switches have no bottom gate
# contact, which leaves the space below a row free). Metal1 carries vdda on the n+ taps
# between the rows, Metal3 runs along the rows (gate straps and drain tracks), Metal4
# runs up and down (trunks from the switches down over the array).

drc off
crashbackups stop
if {[info exists env(OUT)]} {set OUT $env(OUT)} else {set OUT build/layout/trim_dac.gds}
source [file join [file dirname [info script]] common shapes.tcl]

namespace eval dac {
    namespace path {::tcl::mathop ::tcl::mathfunc ::shapes}
}

# PRIMITIVES
# Metal1 up to Metal4 on one point
proc dac::stack14 {x y} {
    via 1 $x $y
    rect m2 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    via 2 $x $y
    rect m3 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    via 3 $x $y
}

# DEVICES
# island NAME XC0 CY W L NETS GATES
# One sg13_hv_pmos of the kit's generator with no bottom gate contact: nf = [llength
# GATES] fingers of W/L (um), diffusion contact 0 centred at XC0, the active centred at
# CY. NETS names each diffusion contact from left to right, GATES each finger ("D" is a
# dummy, its gate tied to contact 0 on Metal1). Without the bottom contact the cell's
# origin sits 0.095 um above the active's centre.
proc dac::island {name xc0 cy w l nets gates} {
    variable D
    set nf [llength $gates]
    if {[llength $nets] != $nf + 1} { error "$name: [llength $nets] nets for $nf fingers" }
    set p [+ $l 0.38]
    set W [+ [* [- $nf 1] $p] $l 0.68]
    set x0 [- $xc0 0.15]
    set cx [+ $x0 [/ $W 2.0]]
    set cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l $l nf $nf guard 0 botc 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $cx] [u [+ $cy 0.095]]
    catch {identify $name}
    select clear
    set D($name) [dict create x0 $x0 cy $cy w $w l $l nf $nf p $p nets $nets gates $gates]
    # short gates: the generator's Metal2 gate pads are under the Metal2 minimum area
    if {$l < 0.72} {
        set hp [/ [- $l 0.22] 2.0]
        set yt [+ $cy [/ $w 2.0] 0.22]
        for {set k 0} {$k < $nf} {incr k} {
            set xg [gxof $name $k]
            rect m2 [- $xg $hp] [- $yt 0.145] [+ $xg $hp] [+ $yt 0.46]
        }
    }
    for {set k 0} {$k < $nf} {incr k} {
        if {[lindex $gates $k] ne "D"} continue
        set xc [cxof $name 0]
        rect m1 [- $xc 0.15] [+ $cy 0.3] [+ $xc 0.54] [+ $cy [/ $w 2.0] 0.325]
    }
}
proc dac::cxof {name j} {
    variable D
    set d $D($name)
    return [+ [dict get $d x0] 0.15 [* $j [dict get $d p]]]
}
proc dac::gxof {name k} {
    variable D
    set d $D($name)
    return [+ [dict get $d x0] 0.34 [/ [dict get $d l] 2.0] [* $k [dict get $d p]]]
}
# the x of a net's contacts (or gates) in an island
proc dac::xs_of {name net {what nets}} {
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
# conn NET X Y puts a Via3 at (X, Y) (or none, with V "") and records it; trunks_draw draws each net's
# Metal4 trunk from its lowest to its highest Via3.
proc dac::conn {net x y {v 3}} {
    variable T
    if {$v ne ""} { via $v $x $y }
    lappend T($net,$x) $y
}
proc dac::trunks_draw {} {
    variable T
    foreach key [array names T] {
        lassign [split $key ,] net x
        set ys [lsort -real $T($key)]
        rect m4 [- $x 0.15] [- [lindex $ys 0] 0.3] [+ $x 0.15] [+ [lindex $ys end] 0.3]
    }
}
# a Metal3 line at Y over XS and the trunk at XT, with a Via3 onto the trunk
proc dac::track {net y xs xt {hw 0.15}} {
    set xs [lsort -real [concat $xs $xt]]
    rect m3 [- [lindex $xs 0] 0.3] [- $y $hw] [+ [lindex $xs end] 0.3] [+ $y $hw]
    conn $net $xt $y
}
# a straight n+ tap of the ring's kind from X0 to X1 at Y, with a Metal1 bar on it
proc dac::tap {x0 x1 y} {
    set r $sg13g2::ruleset
    rect hvnsd $x0 [- $y 0.2] $x1 [+ $y 0.2]
    box4 [/ [+ $x0 $x1] 2.0] $y [/ [+ $x0 $x1] 2.0] $y
    sg13g2::draw_contact [- $x1 $x0 0.6] 0 [dict get $r diff_surround] \
        [dict get $r metal_surround] [dict get $r contact_size] hvnsd hvnsc m1 horz
    rect m1 $x0 [- $y 0.15] $x1 [+ $y 0.15]
}

# THE DAC
cellname create trim_dac
load trim_dac
namespace eval dac {
    # UNIT ARRAY
    # 65 units of 1/20 um in a 5 x 13 array inside a ring of 40 dummy units (7 x 15
    # islands, one finger each, all in one n-well on vdda). The map is common centroid
    # by bit and symmetric about both axes: MU0 sits at the centre, MU1 left and right of
    # it, and MUF and MUH, which set the offset and not the step, are each other's image.
    # Rows 7 to 12 repeat rows 5 to 0.
    set MAP {
        {5 4 5 4 5}
        {4 5 3 5 4}
        {5 3 5 3 5}
        {5 4 5 4 5}
        {5 4 3 4 5}
        {2 5 5 5 2}
        {1 f 0 h 1}
    }
    for {set r 7} {$r < 13} {incr r} { lappend MAP [lindex $MAP [- 12 $r]] }
    set PX 21.0 ; set PY 4.2

    # SWITCHES
    # One 15-finger strip of 2/0.5 um above the array: MSF, then MSR and MSL of each bit
    # round that bit's drain, then MSH and MSD, so xl and xr contacts are shared. They
    # only steer, and the units' 20 um length makes their current blind to the switch's
    # drop, so the strip has no dummies.
    set yS 63.0
    island S -6.6 $yS 2 0.5 \
        {drainf xr drain0 xl drain1 xr drain2 xl drain3 xr drain4 xl drain5 xr drainh vssa} \
        {vssa u0 ub0 ub1 u1 u2 ub2 ub3 u3 u4 ub4 ub5 u5 halfb half}
    # each drain's trunk runs down from its switch contact
    foreach n {drainf drain0 drain1 drain2 drain3 drain4 drain5 drainh vssa} {
        set X($n) [xs_of S $n]
    }
    set X(vbdac) -8.4

    # n+ ring on vdda round the array and the switches, p+ ring on vssa outside it
    set rN [list -74.54 -2.3 74.54 68.0]
    set rP [list -77.54 -5.3 77.54 71.0]
    # the p+ ring goes first, since the kit's ring takes the well out of its inside
    ring p {*}$rP
    ring n {*}$rN

    # The well needs a tie within 20 um of every p+ diffusion (LU.a), and the ring alone
    # is too far from the middle columns: an n+ tap runs below every row, 2.3 um under its
    # centre (the ring's lower side for row 0), and one more above the last row, so that
    # every unit sees the same ties. The sources and the dummies drop onto them on Metal1.
    for {set i 1} {$i < 16} {incr i} {
        tap [lindex $rN 0] [lindex $rN 2] [- [* $i $PY] 2.3]
    }

    for {set i 0} {$i < 15} {incr i} {
        set y [* $i $PY]
        set tracks {}
        set gates {}
        for {set j 0} {$j < 7} {incr j} {
            set xc [* [- $j 3] $PX]
            set xs [- $xc 10.19] ; set xd [+ $xc 10.19]
            if {$i == 0 || $i == 14 || $j == 0 || $j == 6} {
                island U$i.$j $xs $y 1 20 {vdda vdda} {D}
                rect m1 [- $xd 0.15] [- $y 2.3] [+ $xd 0.15] [- $y 0.3]
            } else {
                set bit [lindex $MAP [- $i 1] [- $j 1]]
                set net drain$bit
                island U$i.$j $xs $y 1 20 [list vdda $net] {vbdac}
                if {[lsearch $tracks $net] < 0} { lappend tracks $net }
                lappend XD($i,$net) $xd
                lappend gates $xc
            }
            rect m1 [- $xs 0.15] [- $y 2.3] [+ $xs 0.15] [- $y 0.3]
        }
        if {$gates eq {}} continue

        # gate strap on vbdac along the top contacts
        set yg [+ $y 0.72]
        foreach x $gates { via 2 $x $yg }
        track vbdac $yg $gates $X(vbdac) 0.145
        # drain tracks below the row, one a net, each fed by a Metal2 drop from the drains
        set k 0
        foreach net $tracks {
            set yt [- $y 1.0 [* 0.6 $k]]
            foreach xd $XD($i,$net) {
                rect m2 [- $xd 0.1] [- $yt 0.145] [+ $xd 0.1] [- $y 0.3]
                via 2 $xd $yt
            }
            track $net $yt $XD($i,$net) $X($net)
            incr k
        }
    }

    # SWITCH STRAPS
    # xl and xr on Metal3 over the strip, the drains and vssa up to Metal4 at its centre
    foreach {net dy} {xl 0.65 xr -0.65} {
        set xs [lsort -real [xs_of S $net]]
        rect m3 [- [lindex $xs 0] 0.3] [+ $yS $dy -0.2] [+ [lindex $xs end] 0.3] [+ $yS $dy 0.2]
        foreach x $xs { via 2 $x [+ $yS $dy] }
        label_on $net m3 [lindex $xs 0] [+ $yS $dy]
    }
    foreach n {drainf drain0 drain1 drain2 drain3 drain4 drain5 drainh vssa} {
        via 2 $X($n) $yS
        rect m3 [- $X($n) 0.2] [- $yS 0.2] [+ $X($n) 0.2] [+ $yS 0.2]
        conn $n $X($n) $yS
    }
    # gates: a Metal3 stub up from each top contact, labelled with its port; MSF's gate
    # goes on over Metal4 to vssa
    set yv [+ $yS 3.5]
    set k 0
    foreach g [dict get $D(S) gates] {
        set xg [gxof S $k]
        set yt [+ $yS 1.22]
        via 2 $xg $yt
        if {$g eq "vssa"} {
            rect m3 [- $xg 0.145] $yt [+ $xg 0.145] $yv
            via 3 $xg $yv
            rect m4 [- $xg 0.3] [- $yv 0.15] [+ $X(vssa) 0.15] [+ $yv 0.15]
        } else {
            rect m3 [- $xg 0.145] $yt [+ $xg 0.145] [+ $yS 3.0]
            label_on $g m3 $xg [+ $yS 2.5]
        }
        incr k
    }
    conn vssa $X(vssa) $yv ""
    conn vssa $X(vssa) [lindex $rP 3] ""
    stack14 $X(vssa) [lindex $rP 3]

    trunks_draw
    # LABELS
    label_on vssa m4 $X(vssa) [+ $yv 2.0]
    label_on vbdac m4 $X(vbdac) [+ [* 7 $PY] 0.72]
    label_on vdda m1 -70.0 [- [* 7 $PY] 2.3]
}

select top cell
gds write $OUT
puts "WROTE $OUT"
quit -noprompt
