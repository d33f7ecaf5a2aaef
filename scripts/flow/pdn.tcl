# Power grid for a small block: Metal1 rails, Metal4 straps and a Metal4 and Metal5 ring.
# The stock grid puts TopMetal straps 75.6 um apart, which do not fit in a
# core this small, and the top metals belong to the analog macro above.
# The rails stop at the core and reach the ring through the straps only, so
# no via stack sits under the ring where the pins cross it.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_ring -grid {grid} -layers {Metal4 Metal5} -widths {1.8} -spacings {0.6} \
  -core_offsets {1.2}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.2} -pitch {15.36} -offset {7.2} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
