# PNP unit cell

namespace eval pnp_unit {}

# Draw one sky130_fd_pr__pnp_05v5_W3p40L3p40 centred in a square tile of the
# given pitch: emitter, n-tap base ring inside the base well, p-tap collector
# ring on the tile edge. Base and collector rings are joined on local
# interconnect, so the unit has two nets, the emitter and the substrate.
proc pnp_unit::draw {unit} {
    set pitch [dict get $unit pitch]
    set centre [expr {$pitch / 2.0}]
    set half 1.7

    # Draw the emitter and its contacts
    box values [um [expr {$centre - $half}]] [um [expr {$centre - $half}]] \
        [um [expr {$centre + $half}]] [um [expr {$centre + $half}]]
    paint pdiff
    lassign [dict get $unit emitter_pad] x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint locali
    paint metal1
    set inset 0.08
    box values [um [expr {$x0 + $inset}]] [um [expr {$y0 + $inset}]] \
        [um [expr {$x1 - $inset}]] [um [expr {$y1 - $inset}]]
    paint pdiffc
    paint viali

    # Draw the base well
    lassign [dict get $unit base_ring] b0 - b1 -
    set well [expr {$b0 - 0.2}]
    box values [um $well] [um $well] [um [expr {$pitch - $well}]] [um [expr {$pitch - $well}]]
    paint nbase

    # Draw the base tap ring
    set width [dict get $unit base_width]
    paint::ring nsubdiff $b0 $b0 $b1 $b1 $width
    paint::ring locali $b0 $b0 $b1 $b1 $width
    set inset [expr {($width - 0.17) / 2.0}]
    paint::ring nsc [expr {$b0 + $inset}] [expr {$b0 + $inset}] [expr {$b1 - $inset}] [expr {$b1 - $inset}] 0.17

    # Draw the collector tap ring with its metal
    set outer 0.45
    paint::ring psubdiff 0 0 $pitch $pitch $outer
    paint::ring locali 0 0 $pitch $pitch $outer
    paint::ring metal1 0 0 $pitch $pitch $outer
    set inset [expr {($outer - 0.17) / 2.0}]
    paint::ring psc $inset $inset [expr {$pitch - $inset}] [expr {$pitch - $inset}] 0.17
    paint::ring viali $inset $inset [expr {$pitch - $inset}] [expr {$pitch - $inset}] 0.17

    # Join base to collector at the middle of each side
    set strap 0.6
    set low [expr {$centre - $strap / 2.0}]
    set high [expr {$centre + $strap / 2.0}]
    foreach {x0 y0 x1 y1} [list \
            $outer $low $b0 $high \
            [expr {$pitch - $b0}] $low [expr {$pitch - $outer}] $high \
            $low $outer $high $b0 \
            $low [expr {$pitch - $b0}] $high [expr {$pitch - $outer}]] {
        box values [um $x0] [um $y0] [um $x1] [um $y1]
        paint locali
    }
}
