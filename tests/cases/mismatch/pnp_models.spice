* PNP subcircuits for the mismatch tests, written in the layout of the kit's continuous models_bjt.spice.
* test_pnp is whole, and each other subcircuit differs from it in the one place that its name gives.
.subckt  test_pnp c b e mult=1

+
.param  dkis = 1.0050e+00
+ dknf = 1.0020e+00
+ dkise = 0.800
+ mm_bf = {0.5*sw_mm_test_pnp_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.2*sw_mm_test_pnp_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}

Qtest_pnp c b e c test_pnp_model

.model test_pnp_model pnp level = 1
**************************************************************
*               GENERAL PARAMETERS
**************************************************************
+ tref = 25
**************************************************************
*               DC PARAMETERS
**************************************************************
+ bf = '15.0*(1+mm_bf)'
+ ise = '1.0e-015*dkise*(1-mm_bf)'
+ is = '7.0e-018*dkis*(1+mm_is)'
+ vaf = '100.0*(1-mm_bf)'
+ nf = '1.000*dknf'
+ ne = 1.60 rb = 70 re = 5
**************************************************************
*               TEMPERATURE PARAMETERS
**************************************************************
+ xti = '4.0*( 1+mm_is)'
+ xtb = 1.700
+ eg = 1.120
.ends test_pnp

.subckt  test_pnp_no_nf c b e mult=1

+
.param  dkis = 1.0050e+00
+ dknf = 1.0020e+00
+ dkise = 0.800
+ mm_bf = {0.5*sw_mm_test_pnp_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.2*sw_mm_test_pnp_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}

Qtest_pnp_no_nf c b e c test_pnp_no_nf_model

.model test_pnp_no_nf_model pnp level = 1
**************************************************************
*               GENERAL PARAMETERS
**************************************************************
+ tref = 25
**************************************************************
*               DC PARAMETERS
**************************************************************
+ bf = '15.0*(1+mm_bf)'
+ ise = '1.0e-015*dkise*(1-mm_bf)'
+ is = '7.0e-018*dkis*(1+mm_is)'
+ vaf = '100.0*(1-mm_bf)'
+ nr = 1
+ ne = 1.60 rb = 70 re = 5
**************************************************************
*               TEMPERATURE PARAMETERS
**************************************************************
+ xti = '4.0*( 1+mm_is)'
+ xtb = 1.700
+ eg = 1.120
.ends test_pnp_no_nf

.subckt  test_pnp_garbled_xti c b e mult=1

+
.param  dkis = 1.0050e+00
+ dknf = 1.0020e+00
+ dkise = 0.800
+ mm_bf = {0.5*sw_mm_test_pnp_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.2*sw_mm_test_pnp_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}

Qtest_pnp_garbled_xti c b e c test_pnp_garbled_xti_model

.model test_pnp_garbled_xti_model pnp level = 1
**************************************************************
*               GENERAL PARAMETERS
**************************************************************
+ tref = 25
**************************************************************
*               DC PARAMETERS
**************************************************************
+ bf = '15.0*(1+mm_bf)'
+ ise = '1.0e-015*dkise*(1-mm_bf)'
+ is = '7.0e-018*dkis*(1+mm_is)'
+ vaf = '100.0*(1-mm_bf)'
+ nf = '1.000*dknf'
+ ne = 1.60 rb = 70 re = 5
**************************************************************
*               TEMPERATURE PARAMETERS
**************************************************************
+ xti = '4.0x*( 1+mm_is)'
+ xtb = 1.700
+ eg = 1.120
.ends test_pnp_garbled_xti

.subckt  test_pnp_twice_tref c b e mult=1

+
.param  dkis = 1.0050e+00
+ dknf = 1.0020e+00
+ dkise = 0.800
+ mm_bf = {0.5*sw_mm_test_pnp_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.2*sw_mm_test_pnp_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}

Qtest_pnp_twice_tref c b e c test_pnp_twice_tref_model

.model test_pnp_twice_tref_model pnp level = 1
**************************************************************
*               GENERAL PARAMETERS
**************************************************************
+ tref = 25 tref = 27
**************************************************************
*               DC PARAMETERS
**************************************************************
+ bf = '15.0*(1+mm_bf)'
+ ise = '1.0e-015*dkise*(1-mm_bf)'
+ is = '7.0e-018*dkis*(1+mm_is)'
+ vaf = '100.0*(1-mm_bf)'
+ nf = '1.000*dknf'
+ ne = 1.60 rb = 70 re = 5
**************************************************************
*               TEMPERATURE PARAMETERS
**************************************************************
+ xti = '4.0*( 1+mm_is)'
+ xtb = 1.700
+ eg = 1.120
.ends test_pnp_twice_tref

.subckt  test_pnp_absent_constant c b e mult=1

+
.param  dkis = 1.0050e+00
+ dknf = 1.0020e+00
+ dkise = 0.800
+ mm_bf = {0.5*sw_mm_test_pnp_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.2*sw_mm_test_pnp_absent_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}

Qtest_pnp_absent_constant c b e c test_pnp_absent_constant_model

.model test_pnp_absent_constant_model pnp level = 1
**************************************************************
*               GENERAL PARAMETERS
**************************************************************
+ tref = 25
**************************************************************
*               DC PARAMETERS
**************************************************************
+ bf = '15.0*(1+mm_bf)'
+ ise = '1.0e-015*dkise*(1-mm_bf)'
+ is = '7.0e-018*dkis*(1+mm_is)'
+ vaf = '100.0*(1-mm_bf)'
+ nf = '1.000*dknf'
+ ne = 1.60 rb = 70 re = 5
**************************************************************
*               TEMPERATURE PARAMETERS
**************************************************************
+ xti = '4.0*( 1+mm_is)'
+ xtb = 1.700
+ eg = 1.120
.ends test_pnp_absent_constant

.subckt  test_pnp_twice_constant c b e mult=1

+
.param  dkis = 1.0050e+00
+ dknf = 1.0020e+00
+ dkise = 0.800
+ mm_bf = {0.5*sw_mm_test_pnp_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.2*sw_mm_test_pnp_twice_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}

Qtest_pnp_twice_constant c b e c test_pnp_twice_constant_model

.model test_pnp_twice_constant_model pnp level = 1
**************************************************************
*               GENERAL PARAMETERS
**************************************************************
+ tref = 25
**************************************************************
*               DC PARAMETERS
**************************************************************
+ bf = '15.0*(1+mm_bf)'
+ ise = '1.0e-015*dkise*(1-mm_bf)'
+ is = '7.0e-018*dkis*(1+mm_is)'
+ vaf = '100.0*(1-mm_bf)'
+ nf = '1.000*dknf'
+ ne = 1.60 rb = 70 re = 5
**************************************************************
*               TEMPERATURE PARAMETERS
**************************************************************
+ xti = '4.0*( 1+mm_is)'
+ xtb = 1.700
+ eg = 1.120
.ends test_pnp_twice_constant

.subckt  test_pnp_garbled_constant c b e mult=1

+
.param  dkis = 1.0050e+00
+ dknf = 1.0020e+00
+ dkise = 0.800
+ mm_bf = {0.5*sw_mm_test_pnp_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.2*sw_mm_test_pnp_garbled_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}

Qtest_pnp_garbled_constant c b e c test_pnp_garbled_constant_model

.model test_pnp_garbled_constant_model pnp level = 1
**************************************************************
*               GENERAL PARAMETERS
**************************************************************
+ tref = 25
**************************************************************
*               DC PARAMETERS
**************************************************************
+ bf = '15.0*(1+mm_bf)'
+ ise = '1.0e-015*dkise*(1-mm_bf)'
+ is = '7.0e-018*dkis*(1+mm_is)'
+ vaf = '100.0*(1-mm_bf)'
+ nf = '1.000*dknf'
+ ne = 1.60 rb = 70 re = 5
**************************************************************
*               TEMPERATURE PARAMETERS
**************************************************************
+ xti = '4.0*( 1+mm_is)'
+ xtb = 1.700
+ eg = 1.120
.ends test_pnp_garbled_constant

.subckt  test_pnp_garbled_variable c b e mult=1

+
.param  dkis = 1.0050e+00
+ dknf = 1.0020e+00
+ dkise = 0.800
+ mm_bf = {0.5*sw_mm_test_pnp_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.2*sw_mm_test_pnp_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,3)/sqrt(mult)}

Qtest_pnp_garbled_variable c b e c test_pnp_garbled_variable_model

.model test_pnp_garbled_variable_model pnp level = 1
**************************************************************
*               GENERAL PARAMETERS
**************************************************************
+ tref = 25
**************************************************************
*               DC PARAMETERS
**************************************************************
+ bf = '15.0*(1+mm_bf)'
+ ise = '1.0e-015*dkise*(1-mm_bf)'
+ is = '7.0e-018*dkis*(1+mm_is)'
+ vaf = '100.0*(1-mm_bf)'
+ nf = '1.000*dknf'
+ ne = 1.60 rb = 70 re = 5
**************************************************************
*               TEMPERATURE PARAMETERS
**************************************************************
+ xti = '4.0*( 1+mm_is)'
+ xtb = 1.700
+ eg = 1.120
.ends test_pnp_garbled_variable

.subckt  test_pnp_twice_variable c b e mult=1

+
.param  dkis = 1.0050e+00
+ dknf = 1.0020e+00
+ dkise = 0.800
+ mm_bf = {0.5*sw_mm_test_pnp_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.2*sw_mm_test_pnp_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_bf = {0.5*sw_mm_test_pnp_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
Qtest_pnp_twice_variable c b e c test_pnp_twice_variable_model

.model test_pnp_twice_variable_model pnp level = 1
**************************************************************
*               GENERAL PARAMETERS
**************************************************************
+ tref = 25
**************************************************************
*               DC PARAMETERS
**************************************************************
+ bf = '15.0*(1+mm_bf)'
+ ise = '1.0e-015*dkise*(1-mm_bf)'
+ is = '7.0e-018*dkis*(1+mm_is)'
+ vaf = '100.0*(1-mm_bf)'
+ nf = '1.000*dknf'
+ ne = 1.60 rb = 70 re = 5
**************************************************************
*               TEMPERATURE PARAMETERS
**************************************************************
+ xti = '4.0*( 1+mm_is)'
+ xtb = 1.700
+ eg = 1.120
.ends test_pnp_twice_variable

.subckt  test_pnp_fixed_xti c b e mult=1

+
.param  dkis = 1.0050e+00
+ dknf = 1.0020e+00
+ dkise = 0.800
+ mm_bf = {0.5*sw_mm_test_pnp_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.2*sw_mm_test_pnp_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}

Qtest_pnp_fixed_xti c b e c test_pnp_fixed_xti_model

.model test_pnp_fixed_xti_model pnp level = 1
**************************************************************
*               GENERAL PARAMETERS
**************************************************************
+ tref = 25
**************************************************************
*               DC PARAMETERS
**************************************************************
+ bf = '15.0*(1+mm_bf)'
+ ise = '1.0e-015*dkise*(1-mm_bf)'
+ is = '7.0e-018*dkis*(1+mm_is)'
+ vaf = '100.0*(1-mm_bf)'
+ nf = '1.000*dknf'
+ ne = 1.60 rb = 70 re = 5
**************************************************************
*               TEMPERATURE PARAMETERS
**************************************************************
+ xti = 4.0
+ xtb = 1.700
+ eg = 1.120
.ends test_pnp_fixed_xti

.subckt  test_pnp_tlev c b e mult=1

+
.param  dkis = 1.0050e+00
+ dknf = 1.0020e+00
+ dkise = 0.800
+ mm_bf = {0.5*sw_mm_test_pnp_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.2*sw_mm_test_pnp_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}

Qtest_pnp_tlev c b e c test_pnp_tlev_model

.model test_pnp_tlev_model pnp level = 1
**************************************************************
*               GENERAL PARAMETERS
**************************************************************
+ tref = 25
**************************************************************
*               DC PARAMETERS
**************************************************************
+ bf = '15.0*(1+mm_bf)'
+ ise = '1.0e-015*dkise*(1-mm_bf)'
+ is = '7.0e-018*dkis*(1+mm_is)'
+ vaf = '100.0*(1-mm_bf)'
+ nf = '1.000*dknf'
+ ne = 1.60 rb = 70 re = 5
**************************************************************
*               TEMPERATURE PARAMETERS
**************************************************************
+ xti = '4.0*( 1+mm_is)'
+ xtb = 1.700
+ eg = 1.120
+ tlev = 1
.ends test_pnp_tlev
