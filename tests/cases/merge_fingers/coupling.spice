* wiring capacitors, written for the coupling tests in the form Magic writes
.subckt wires in out gnd
Cw0 in out 3.3e-17
Cw1 in out 2.5e-16
Cw2 in gnd 2e-17
Cw3 out gnd 5.1e-15
Cw4 in out 50a
Cw5 in out 0.2f
X0 out in gnd gnd sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.45u
.ends wires
