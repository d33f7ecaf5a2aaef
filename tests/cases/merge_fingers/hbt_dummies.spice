* npn13g2 dummies beside working HBTs, written for the dummy tests in the form Magic writes
.subckt dummies vcc gnd in out
X0 gnd gnd gnd gnd npn13g2 nx=1
X1 out in gnd gnd npn13g2 nx=8
X2 out gnd gnd gnd npn13g2 nx=1
X3 vcc vcc vcc vcc NPN13G2
+ nx=2
X4 gnd gnd gnd gnd npn13g2 nx=1 selft=1
X5 in in gnd gnd npn13g2 nx=1 selft=1
X6 gnd gnd gnd gnd sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X7 gnd gnd gnd gnd npn13g2 nx=1 SELFT=1 dtemp=0
X8 in gnd gnd rppd l=5u w=1u b=0
.ends dummies
