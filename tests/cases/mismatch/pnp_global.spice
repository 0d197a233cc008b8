* PNP matching constants for the mismatch tests, written in the layout of the kit's global parameter file
.param
+ sw_mm_test_pnp_bf = 4.000e-02 ;  PNP BF
+ sw_mm_test_pnp_is = 1.000e-02 ;  PNP IS
+ sw_mm_test_pnp_twice_is = 1.000e-02
+ sw_mm_test_pnp_twice_is = 2.000e-02
+ sw_mm_test_pnp_garbled_is = {1.000e-02*2}
