* riglume.mim test case: top calls a subcircuit that no file defines.
.subckt top a vss
XL1 a vss nowhere
XC0 a vss cap_cmim w=10u l=20u
.ends top
