# Power grid of the compressor block
#
# The platform's grid puts its ring and its 75.6 um straps on TopMetal1 and TopMetal2, which do not
# fit this die (PDN-0351 for the ring, PDN-0185 for the straps), so we stop at Metal5. Metal4
# straps cross the Metal1 rails and Metal5 straps over them carry the supply pins.

# Global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Core grid
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.84} -pitch {19.2} -offset {4.8}
add_pdn_stripe -grid {grid} -layer {Metal5} -width {0.84} -pitch {15.12} -offset {3.78}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
