# Ring one grid step past the limit

# Place one unit
getcell pnp_unit child 0 0 parent [um 0] [um 0]

# Draw the ring 2.005 um from it
guard_ring::draw -2.005 -2.005 9.205 9.205 0.6
