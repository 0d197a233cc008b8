# Ring without a unit

# Draw the ring alone
guard_ring::draw -1.0 -1.0 8.2 8.2 0.6
