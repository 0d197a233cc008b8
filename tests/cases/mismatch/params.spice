* Matching constants for the mismatch tests, written in the layout of the kit's global parameter file
.param
+ sw_mm_vth0_test_nfet = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_test_lvt = 5.456e-03
+ sw_mm_test_res = 4.640e-02
+ sw_mm_test_res_head = 6.300e-02
+ sw_mm_vth0_test_twice = 1.0e-03
+ sw_mm_vth0_test_twice = 2.0e-03
+ sw_mm_vth0_test_garbled = {3.356e-03*2}
