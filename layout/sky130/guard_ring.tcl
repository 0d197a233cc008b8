# Guard ring cell

namespace eval guard_ring {}

# Draw a closed substrate tap ring of the given width around the box
# x0 y0 x1 y1, with local interconnect and metal1 over its whole width
proc guard_ring::draw {x0 y0 x1 y1 width} {
    foreach layer {psubdiff locali metal1} {
        paint::ring $layer [expr {$x0 - $width}] [expr {$y0 - $width}] \
            [expr {$x1 + $width}] [expr {$y1 + $width}] $width
    }

    # Contact the tap to local interconnect and metal1 along the middle
    set outer [expr {($width + 0.17) / 2.0}]
    foreach layer {psc viali} {
        paint::ring $layer [expr {$x0 - $outer}] [expr {$y0 - $outer}] \
            [expr {$x1 + $outer}] [expr {$y1 + $outer}] 0.17
    }
}
