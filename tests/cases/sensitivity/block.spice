* Sensitivity case: the PNP array, a resistor string, a mirror stack and the input pair
.subckt block vdd vss vref
* core
XQ a e2 e3 vss pnp_array
XR1B_1 b r1b_1 vss sky130_fd_pr__res_xhigh_po w=2.85 l=10
XR1B_2 r1b_1 vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=10
* mirrors and amplifier
XMP2_1 d2 gate mp2_1 vdd sky130_fd_pr__pfet_01v8 w=48 l=16.1 nf=10 ad=6.96 as=8.352 pd=50.9 ps=61.08
XMP2_2 mp2_1 gate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=16.1 nf=10 ad=6.96 as=8.352 pd=50.9 ps=61.08
XMI1 f1 b tail vss sky130_fd_pr__nfet_01v8_lvt w=620 l=7.75 nf=124
XMI2 f2 a tail vss sky130_fd_pr__nfet_01v8_lvt w=620 l=7.75 nf=124
.ends block
