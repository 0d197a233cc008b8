# Ring with a gap in metal1

# Place one unit
getcell pnp_unit child 0 0 parent [um 0] [um 0]

# Draw the ring 1.0 um from it
guard_ring::draw -1.0 -1.0 8.2 8.2 0.6

# Cut one grid step out of the bottom metal1
# The via is cut as well, because Magic writes metal1 over it, and local
# interconnect is painted back over the cut.
box values [um 3.6] [um -1.6] [um 3.605] [um -1.0]
erase metal1
erase viali
paint locali
