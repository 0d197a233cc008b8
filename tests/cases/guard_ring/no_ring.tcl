# Unit without a ring

# Place one unit
getcell pnp_unit child 0 0 parent [um 0] [um 0]
