* PNP array of the rotation study tests: Q1, three Q2 units, Q3 and two dummies
.subckt pnp_array e1 e2 e3 vss
xdummy_1 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xdummy_2 vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_array
