* a subcircuit cut short
.subckt cut a b
X0 a b a b sg13_hv_nmos w=1u l=1u
X1 a b a b sg13_hv_nmos w=1u l=1u
