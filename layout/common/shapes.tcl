namespace eval shapes {
    namespace path {::tcl::mathop ::tcl::mathfunc}
}

# BOXES
# Coordinates are in um, snapped to the 5 nm grid.
proc shapes::snap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc shapes::u {v} { return "[format %.3f [snap $v]]um" }
proc shapes::box4 {x0 y0 x1 y1} {
    box values [u [min $x0 $x1]] [u [min $y0 $y1]] [u [max $x0 $x1]] [u [max $y0 $y1]]
}
proc shapes::rect {layer x0 y0 x1 y1} { box4 $x0 $y0 $x1 $y1; paint $layer }
proc shapes::label_on {net layer x y {half 0.1}} {
    box4 [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    label $net c $layer
}

# VIAS
# A via of the kit's own procedure centred on (x, y): a 0.2 um cut box, and for
# 5 (TopVia1) a 0.62 um one.
proc shapes::via {n x y} {
    set half [expr {$n == 5 ? 0.31 : 0.1}]
    box4 [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
    # the kit's procedures read the box in internal units
    units internal
    switch $n {
        1 { sg13g2::via1_draw }
        2 { sg13g2::via2_draw }
        3 { sg13g2::via3_draw }
        4 { sg13g2::via4_draw }
        5 { sg13g2::via5_draw }
    }
    units microns
}
# Metal1 up to Metal3 on one point, with Metal2 large enough for its minimum area
proc shapes::stack13 {x y} {
    via 1 $x $y
    rect m2 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    via 2 $x $y
}

# RINGS
# A guard ring of the kit's procedure, contact centres on the box X0 Y0 X1 Y1.
proc shapes::ring {type x0 y0 x1 y1} {
    lassign [list [min $x0 $x1] [min $y0 $y1] [max $x0 $x1] [max $y0 $y1]] x0 y0 x1 y1
    if {$type eq "p"} {
        set par [dict merge $sg13g2::ruleset [dict create plus_diff_type hvpsd \
            plus_contact_type hvpsc sub_type psub guard_sub_type psub guard_sub_surround 0 \
            diff_width 0.4]]
    } else {
        set par [dict merge $sg13g2::ruleset [dict create plus_diff_type hvnsd \
            plus_contact_type hvnsc sub_type nwell guard_sub_type nwell guard_sub_surround 0.62 \
            diff_width 0.4]]
    }
    box4 [/ [+ $x0 $x1] 2.0] [/ [+ $y0 $y1] 2.0] [/ [+ $x0 $x1] 2.0] [/ [+ $y0 $y1] 2.0]
    sg13g2::guard_ring [- $x1 $x0] [- $y1 $y0] $par
    if {$type eq "n"} { rect nwell [- $x0 0.77] [- $y0 0.77] [+ $x1 0.77] [+ $y1 0.77] }
}
