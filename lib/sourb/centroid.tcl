# Common-centroid check

namespace eval sourb::centroid {}

# Compare the centroids of Q1's and Q2's units in a tile plan. Positions are
# taken in whole grid steps, so the comparison is exact: the two centroids
# must differ by less than one grid step on each axis.
proc sourb::centroid::check {plan source} {
    set grid [dict get $plan grid]
    if {![string is double -strict $grid] || $grid <= 0} {
        error "$source: grid '$grid' is not a positive length"
    }

    # Sum the positions of each device in grid steps
    set sums {q1 {0 0 0} q2 {0 0 0}}
    foreach unit [dict get $plan units] {
        set role [dict get $unit role]
        if {$role ni {q1 q2}} continue
        lassign [dict get $sums $role] count x y
        foreach axis {x y} {
            set value [expr {[dict get $unit $axis] / $grid}]
            if {abs($value - round($value)) > 1e-6} {
                error "$source: [dict get $unit name] has $axis = [dict get $unit $axis], off the $grid um grid"
            }
            incr $axis [expr {round($value)}]
        }
        dict set sums $role [list [incr count] $x $y]
    }
    lassign [dict get $sums q1] count1 x1 y1
    lassign [dict get $sums q2] count2 x2 y2
    if {$count1 == 0 || $count2 == 0} {
        error "$source: the plan has $count1 Q1 and $count2 Q2 units, so no centroids to compare"
    }

    # Cross-multiply to compare the means without rounding
    set dx [expr {$count1 * $x2 - $count2 * $x1}]
    set dy [expr {$count1 * $y2 - $count2 * $y1}]
    set limit [expr {$count1 * $count2}]
    set report [format "Q1 (%d units) at %.4f %.4f um, Q2 (%d units) at %.4f %.4f um, apart by %.4f %.4f um" \
        $count1 [expr {$x1 * $grid / $count1}] [expr {$y1 * $grid / $count1}] \
        $count2 [expr {$x2 * $grid / $count2}] [expr {$y2 * $grid / $count2}] \
        [expr {double($dx) * $grid / $limit}] [expr {double($dy) * $grid / $limit}]]
    if {abs($dx) >= $limit || abs($dy) >= $limit} {
        error "$source: not common-centroid: $report (limit under one $grid um grid step)"
    }
    return "centroid: $report"
}
