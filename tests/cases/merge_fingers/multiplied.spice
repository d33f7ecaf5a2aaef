* fingers that already carry m, and a line continued with +
.subckt multiplied a b gnd
X0 a b gnd gnd sg13_lv_nmos w=1u l=0.13u m=2
X1 a b gnd gnd sg13_lv_nmos
+ w=1u l=0.13u
X2 a b gnd gnd sg13_lv_nmos l=0.13u w=1u m=0.5
.ends multiplied
