* riglume.mim test case: a two-level hierarchy with a known MIM area.
* top: two instances of leaf (one with m=3), one cap at the top, a device that is not a cap.
.include leaf.spice
.subckt top a b vss
XL1 a b vss leaf
XL2 a b vss leaf m=3
XC0 a vss cap_cmim w=10u l=20u
XR0 a b vss rppd w=1e-6 l=10e-6 m=1 b=0
XW a vss cparasitic C=20f
.ends top
