# Two groups in two rings

# Place two units 4.0 um apart, which makes two groups
getcell pnp_unit child 0 0 parent [um 0] [um 0]
getcell pnp_unit child 0 0 parent [um 11.2] [um 0]

# Draw a ring around each unit
guard_ring::draw -0.6 -0.6 7.8 7.8 0.6
guard_ring::draw 10.6 -0.6 19.0 7.8 0.6
