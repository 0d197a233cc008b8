# One group in two rings

# Place two units 3.995 um apart, which makes one group
getcell pnp_unit child 0 0 parent [um 0] [um 0]
getcell pnp_unit child 0 0 parent [um 11.195] [um 0]

# Draw a ring around each unit
guard_ring::draw -0.6 -0.6 7.8 7.8 0.6
guard_ring::draw 10.595 -0.6 18.995 7.8 0.6
