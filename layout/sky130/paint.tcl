# Painting helpers

namespace eval paint {}

# Format a length in um for Magic's box command
proc um {value} {
    format %.3fum $value
}

# Paint a rectangular ring of the given width inside the box x0 y0 x1 y1
proc paint::ring {layer x0 y0 x1 y1 width} {
    set left [expr {$x0 + $width}]
    set bottom [expr {$y0 + $width}]
    set right [expr {$x1 - $width}]
    set top [expr {$y1 - $width}]
    foreach {a b c d} [list \
            $x0 $y0 $x1 $bottom \
            $x0 $top $x1 $y1 \
            $x0 $bottom $left $top \
            $right $bottom $x1 $top] {
        box values [um $a] [um $b] [um $c] [um $d]
        paint $layer
    }
}
