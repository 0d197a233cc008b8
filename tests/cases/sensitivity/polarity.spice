* Sensitivity case: ideal stand-ins for the array and a MOS instance, to read the sense of each added element
.subckt pnp_array e1 e2 e3 vss
r1 e1 vss 1k
r2 e2 vss 1k
r3 e3 vss 1k
.ends pnp_array
.subckt gated d g s b w=1 l=1
rg g b 1k
.ends gated
.subckt block a g vss
XQ a e2 e3 vss pnp_array
XM1 vss g vss vss gated w=2 l=1
.ends block
