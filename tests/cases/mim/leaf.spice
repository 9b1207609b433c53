* riglume.mim test case: the leaf, 2 x (30 um x 40 um) and 5 um x 5 um in SPICE suffixes,
* one written over a continuation line; an MOS and an HBT that add nothing.
.subckt LEAF a b vss
XC1 a b cap_cmim w=30e-6 l=40e-6
+ m=2
XC2 b vss CAP_CMIM w=5u l=5u m=1
XM1 a b vss vss sg13_hv_nmos w=4u l=1u ng=2 m=1
XQ1 a b vss npn13G2 Nx=1
.ends LEAF
