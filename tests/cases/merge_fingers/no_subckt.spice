* a netlist with no subcircuit
X0 a b c d sg13_hv_nmos w=1u l=1u
