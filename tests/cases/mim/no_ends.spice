* riglume.mim test case: a subcircuit without its .ends (a truncated file).
.subckt top a vss
XC0 a vss cap_cmim w=10u l=20u
