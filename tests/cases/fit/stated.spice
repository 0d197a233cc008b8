* Resistor models in the layout of the kit's continuous file
.subckt  res_other r0 r1 sub
rbody r0 r1 resbody r = 1k
.model resbody r tc1 = 1e-3 tc2 = 0 tnom = 25
.ends res_other

.subckt  res_case r0 r1 sub mult=1
+ w=1 l=1
rbody r0 r1 resbody r = {1k*l/w}
.model resbody r tc1 = {-1.47e-3-5e-7*sheet} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends res_case

.subckt  res_no_tnom r0 r1 sub
rbody r0 r1 resbody r = 1k
.model resbody r tc1 = -1e-3 tc2 = 1e-6
.ends res_no_tnom
