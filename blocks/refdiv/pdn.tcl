# The block is five cells, too small for the platform's ring on TopMetal1 and TopMetal2, so the
# rails on Metal1 meet two Metal4 stripes that end in the block's VDD and VSS pins.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}

add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.80} -spacing {0.80} -pitch {12.0} -offset {2.0} \
  -nets {VDD VSS} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
