# Ring with a gap in the tap

# Place one unit
getcell pnp_unit child 0 0 parent [um 0] [um 0]

# Draw the ring 1.0 um from it
guard_ring::draw -1.0 -1.0 8.2 8.2 0.6

# Cut one grid step out of the bottom tap
# The tap contact is cut as well, because Magic writes tap under it, and
# local interconnect and metal1 are painted back over the cut.
box values [um 3.6] [um -1.6] [um 3.605] [um -1.0]
erase psubdiff
erase psc
paint locali
paint metal1
