# Guard ring cell

namespace eval guard_ring {}

# Draw a closed substrate tap ring of the given width around the box
# x0 y0 x1 y1, with local interconnect and metal1 over its whole width
proc guard_ring::draw {x0 y0 x1 y1 width} {
    foreach layer {psubdiff locali metal1} {
        guard_ring::ring $x0 $y0 $x1 $y1 $width $layer
    }

    # Contact the tap to local interconnect and metal1 along the middle
    set inset [expr {($width - 0.17) / 2.0}]
    foreach layer {psc viali} {
        guard_ring::ring [expr {$x0 - $inset}] [expr {$y0 - $inset}] \
            [expr {$x1 + $inset}] [expr {$y1 + $inset}] 0.17 $layer
    }
}

# Paint a ring of the given width outside the box x0 y0 x1 y1
proc guard_ring::ring {x0 y0 x1 y1 width layer} {
    set left [expr {$x0 - $width}]
    set bottom [expr {$y0 - $width}]
    set right [expr {$x1 + $width}]
    set top [expr {$y1 + $width}]
    foreach {a b c d} [list \
            $left $bottom $right $y0 \
            $left $y1 $right $top \
            $left $y0 $x0 $y1 \
            $x1 $y0 $right $y1] {
        box values [um $a] [um $b] [um $c] [um $d]
        paint $layer
    }
}
