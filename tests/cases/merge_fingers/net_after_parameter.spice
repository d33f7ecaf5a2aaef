* a net written after a parameter
.subckt late a b
X0 a b w=1u a b sg13_hv_nmos l=1u
.ends late
