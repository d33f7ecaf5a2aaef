* mirror, written for the merge tests in the form Magic writes
.subckt mirror vcc gnd ref out
X0 ref ref vcc vcc sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X1 out ref vcc vcc sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X2 ref ref vcc vcc sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X3 out ref vcc vcc sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X4 ref ref vcc vcc sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X5 out ref vcc vcc sg13_hv_pmos ad=2.72p pd=16.68u as=0 ps=0 w=8u l=1u pre_layout=0
X6 vcc ref out vcc sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X7 vcc vcc vcc vcc sg13_hv_pmos ad=2.72p pd=16.68u as=0 ps=0 w=8u l=1u pre_layout=0
X8 vcc vcc vcc vcc sg13_hv_pmos ad=2.72p pd=16.68u as=0 ps=0 w=8u l=1u pre_layout=0
X9 gnd gnd gnd gnd npn13g2 nx=1
X10 gnd gnd gnd gnd npn13g2 nx=1
X11 ref gnd gnd rppd l=5.8u w=2u b=0
C0 ref gnd 12.5f
C1 out gnd 3.1f
Rfloat0 net_14_n17 0 1e15
.ends mirror
