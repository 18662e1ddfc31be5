# GLOBAL CONNECTIONS
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VNW} -pin_pattern {^VNW$} -power
add_global_connection -net {VPW} -pin_pattern {^VPW$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VNW VPW}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}

# RAILS
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -nets {VDD VSS}

# BIAS STRIPS
# A row at R0 has VPW 1.68 um and VNW 5.04 um above its bottom edge, a mirrored row the reverse,
# so each net takes two sets of stripes with the pitch of a pair of rows, each offset to its centre.
set pair 13.44
foreach {net offsets} {VPW {1.68 11.76} VNW {5.04 8.40}} {
  foreach offset $offsets {
    add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.20} -pitch $pair -offset $offset -nets $net
  }
}

# STRIPES AND PINS
# Metal4 ties the rails and the strips of all rows, and each of the four nets ends in a block pin.
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.60} -spacing {0.60} -pitch {19.20} -offset {3.00} \
  -nets {VDD VSS VPW VNW} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal3 Metal4}
