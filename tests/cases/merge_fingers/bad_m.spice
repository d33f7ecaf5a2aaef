* an m that is no number
.subckt bad a b
X0 a b a b sg13_hv_nmos w=1u l=1u m=two
.ends bad
