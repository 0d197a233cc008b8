# Ring past the limit on the top side

# Place one unit
getcell pnp_unit child 0 0 parent [um 0] [um 0]

# Draw the ring 2.000 um from it, 2.005 um above it
guard_ring::draw -2.0 -2.0 9.2 9.205 0.6
