* a MOS with three nets
.subckt short a b
X0 a b a sg13_hv_nmos w=1u l=1u
.ends short
