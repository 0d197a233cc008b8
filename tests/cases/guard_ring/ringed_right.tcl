# Two groups, the right one ringed

# Place two units 12.8 um apart
getcell pnp_unit child 0 0 parent [um 0] [um 0]
getcell pnp_unit child 0 0 parent [um 20.0] [um 0]

# Draw a ring around the right unit only
guard_ring::draw 19.0 -1.0 28.2 8.2 0.6
